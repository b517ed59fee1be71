miller_ota input offset in unity feedback
* ============================================================================
* miller_ota/offset.sp generated offset bench of miller_ota
* ============================================================================
* Written by adasize benches from lib/adasize/benches/offset.sp and
* specs/miller_ota.tcl. Do not edit.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlists/miller_ota.spice

.param vdd=1.8
.param vref=0.9
.param cload=5e-12
.param iref=5e-07

* ----------------------------------------------------------------------------
* Supply, bias and load
* ----------------------------------------------------------------------------
* Mismatch is not part of the deck. signoff replaces the .lib line with the
* models and seed of each sample.

vsup   vdd    0      {vdd}
vgnd   vss    0      0
iref   vdd    ibias  {iref}
vinp   vinp   0      {vref}
cl     vout   0      {cload}

xdut vinp vout vout ibias vdd vss miller_ota

.control
set num_threads=1

op

* offset referred to vinp, positive when vout sits above it
let vos_mv = 1e3*(v(vout) - v(vinp))
print vos_mv
.endc

.end
