cmult_ota input offset and multiplier error in unity feedback
* ============================================================================
* cmult_ota/offset.sp  generated offset bench of cmult_ota
* ============================================================================
* Written by adasize benches from lib/adasize/benches/offset_multiplier.sp and
* specs/cmult_ota.tcl. Do not edit.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlists/cmult_ota.spice
.include ../../netlists/cap_multiplier.spice

.param vdd=1.8
.param vref=0.9
.param cload=5e-12
.param iref=5e-07
.param itune=5e-07
.param gm1=1.23e-05
.csparam transconductance={gm1}

* ----------------------------------------------------------------------------
* Supply, bias and load
* ----------------------------------------------------------------------------
* Mismatch is not part of the deck. signoff replaces the .lib line with the
* models and seed of each sample.

vsup   vdd    0      {vdd}
vgnd   vss    0      0
iref   vdd    ibias  {iref}
itune  vdd    itune  {itune}
vinp   vinp   0      {vref}
cl     vout   0      {cload}

xdut vinp vout vout ibias itune vdd vss cmult_ota

* ----------------------------------------------------------------------------
* Multiplier error at node X
* ----------------------------------------------------------------------------
* A second cap_multiplier, with a mismatch draw of its own, has out held at
* the OTA's node-X level, so vhold carries its DC output current. Its bias
* is fed as the OTA feeds its own.

ehold  xlevel 0      vol='v(xdut.x)'
vhold  xlevel xout   0
itune2 vdd    itune2 {itune}
isense2 isense2 0    {iref}

xmul vout xout itune2 isense2 vdd vss cap_multiplier

.control
set num_threads=1

op

* offset referred to vinp, positive when vout sits above it
let vos_mv = 1e3*(v(vout) - v(vinp))
print vos_mv

* G against MK2's gate
* A level under 1 uV is solver noise and is reported as zero, so the
* figure is never read as a value that lost its unit prefix.
let g_skew_mv = 1e3*abs(v(xdut.xmul.g) - v(xdut.xmul.gr))
if g_skew_mv lt 1e-3
  let g_skew_mv = 0
end
print g_skew_mv

* Current into X lowers vout in unity feedback, so the offset it causes is
* -I_X/g_m1. vhold's current flows into the multiplier's output.
let ix_offset_mv = 1e3*i(vhold)/transconductance
if abs(ix_offset_mv) lt 1e-3
  let ix_offset_mv = 0
end
print ix_offset_mv
.endc

.end
