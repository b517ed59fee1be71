cmult_ota supply rejection in unity feedback
* ============================================================================
* cmult_ota/psrr.sp    generated psrr bench of cmult_ota
* ============================================================================
* Written by adasize benches from lib/adasize/benches/psrr.sp and
* specs/cmult_ota.tcl. Do not edit.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlists/cmult_ota.spice

.param vdd=1.8
.param vref=0.9
.param cload=5e-12
.param iref=5e-07
.param itune=5e-07

* ----------------------------------------------------------------------------
* Supply, bias and load
* ----------------------------------------------------------------------------
* Only vsup carries an AC source. iref is fed from vdd as in the supply
* bench, and an ideal source passes no ripple into ibias.

vsup   vdd    0      dc {vdd} ac 1
vgnd   vss    0      0
iref   vdd    ibias  {iref}
itune  vdd    itune  {itune}
vinp   vinp   0      {vref}
cl     vout   0      {cload}

xdut vinp vout vout ibias itune vdd vss cmult_ota

.control
set num_threads=1

* The sweep starts at 10 Hz, so the figure is read at its first point.
ac dec 20 10 10meg

* supply to output, inverted so that rejection is positive
* The signal gain in unity feedback is 1, so this is the PSRR itself.
let supply_gain = v(vout)/v(vdd)
let psrr_db = -db(supply_gain[0])
print psrr_db
.endc

.end
