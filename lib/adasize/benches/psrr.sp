miller_ota supply rejection in unity feedback
* ============================================================================
* psrr.sp              supply rejection in unity feedback
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlists/miller_ota.spice

.param vdd=1.8
.param vref=0.9
.param cload=5p
.param iref=0.5u

* ----------------------------------------------------------------------------
* Supply, bias and load
* ----------------------------------------------------------------------------
* Only vsup carries an AC source. iref is fed from vdd as in the supply
* bench, and an ideal source passes no ripple into ibias.

vsup   vdd    0      dc {vdd} ac 1
vgnd   vss    0      0
iref   vdd    ibias  {iref}
vinp   vinp   0      {vref}
cl     vout   0      {cload}

xdut vinp vout vout ibias vdd vss miller_ota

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
