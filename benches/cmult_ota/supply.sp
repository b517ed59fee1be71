cmult_ota supply current in unity feedback
* ============================================================================
* cmult_ota/supply.sp  generated supply bench of cmult_ota
* ============================================================================
* Written by adasize benches from lib/adasize/benches/supply.sp and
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
* iref is fed from vsup, so the reference current is part of idd.

vsup   vdd    0      {vdd}
vgnd   vss    0      0
iref   vdd    ibias  {iref}
itune  vdd    itune  {itune}
vinp   vinp   0      {vref}
cl     vout   0      {cload}

xdut vinp vout vout ibias itune vdd vss cmult_ota

.control
set num_threads=1

op

let idd_ua = -1e6*i(vsup)
print idd_ua
.endc

.end
