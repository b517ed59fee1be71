cap_multiplier multiplication factor under the node-X load
* ============================================================================
* cmult_ota/kfactor.sp generated kfactor bench of cmult_ota
* ============================================================================
* Written by adasize benches from lib/adasize/benches/kfactor.sp and
* specs/cmult_ota.tcl. Do not edit.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlists/cap_multiplier.spice

.param vdd=1.8
.param vref=0.9
.param cload=5e-12
.param iref=5e-07
.param itune=5e-07
.param itune_min=4.5e-07
.param itune_max=5.5e-07
.param vx=0.657
.param rx=1.17e+07
.param cx=1.34e-13
.csparam itwice={2*itune}
.csparam itmin={itune_min}
.csparam itmax={itune_max}
.csparam rload={rx}

* ----------------------------------------------------------------------------
* Supply, bias currents and drive
* ----------------------------------------------------------------------------
* isense is drawn from the cell as the OTA's mirror of ibias draws it.

vsup   vdd    0      {vdd}
vgnd   vss    0      0
itn    vdd    itune  {itune}
isn    isense 0      {iref}
vtop   top    0      dc {vref} ac 1

xdut top out itune isense vdd vss cap_multiplier

* ----------------------------------------------------------------------------
* Node-X load
* ----------------------------------------------------------------------------
* R_X and C_X are the OTA's own at node X. In the OTA the loop holds X at
* its operating point, so lhold does the same here: it carries the
* multiplier's DC output current and is open above a few millihertz.

vmeas  out    load   0
rx     load   xbias  {rx}
cx     load   0      {cx}
lhold  load   xbias  1e9
vxb    xbias  0      {vx}
iout   0      load   dc 0 ac 0

.control
set num_threads=1

op
* A level under 1 uV is solver noise and is reported as zero, so the
* figure is never read as a value that lost its unit prefix.
let g_level_mv = 1e3*abs(v(xdut.g) - v(xdut.gr))
if g_level_mv lt 1e-3
  let g_level_mv = 0
end
print g_level_mv

* K as i_K/i_p at the nominal tuning current
ac dec 20 10 10meg
let ip = -i(vtop)
let ik = i(vmeas)
let kmag = abs(ik/ip)
let freq = real(frequency)
let band = (freq ge 10) and (freq le 100k)
let khigh = vecmax(kmag*band)
let klow = -vecmax(-kmag*band - 1e12*(1 - band))
let k_flat_db = 20*log10(khigh/klow)
let phase = cph(ik/v(top))*180/pi
meas ac phase_at find phase at=100k
meas ac k_nominal find kmag at=1k
set nominal = "$&k_nominal"
let phase_deg = phase_at
print k_flat_db
print phase_deg

* output resistance from a current into out, drive off
alter vtop acmag = 0
alter iout acmag = 1
ac dec 20 10 10meg
let gout = real(1/v(load))
meas ac gtotal find gout at=10
let rout_mohm = 1e-6/(gtotal - 1/rload)
print rout_mohm

* K at twice the tuning current
alter vtop acmag = 1
alter iout acmag = 0
alter itn dc = $&itwice
ac dec 20 10 10meg
let kdouble = abs(i(vmeas)/(-i(vtop)))
meas ac k_double find kdouble at=1k
let k_tune_ratio = k_double/$nominal
print k_tune_ratio

* least K at the low end of the tuning range
alter itn dc = $&itmin
ac dec 20 10 10meg
let kmag = abs(i(vmeas)/(-i(vtop)))
let freq = real(frequency)
let band = (freq ge 10) and (freq le 100k)
let k_min = -vecmax(-kmag*band - 1e12*(1 - band))
print k_min

* greatest K at the high end
alter itn dc = $&itmax
ac dec 20 10 10meg
let kmag = abs(i(vmeas)/(-i(vtop)))
let freq = real(frequency)
let band = (freq ge 10) and (freq le 100k)
let k_max = vecmax(kmag*band)
print k_max
.endc

.end
