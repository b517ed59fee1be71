miller_ota power-up from zero in unity feedback
* ============================================================================
* startup.sp           power-up from zero, unity feedback
* ============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlists/miller_ota.spice

.param vdd=1.8
.param vref=0.9
.param cload=5p
.param iref=0.5u
.param ramp=10u
.csparam vfull={vdd}

* ----------------------------------------------------------------------------
* Supply, bias and load
* ----------------------------------------------------------------------------
* Every source ramps from zero in ramp seconds. The operating point takes
* the dc values, the transient starts from zero at every node (uic).

vsup   vdd    0      dc {vdd} pwl(0 0 {ramp} {vdd})
vgnd   vss    0      0
iref   vdd    ibias  dc {iref} pwl(0 0 {ramp} {iref})
vinp   vinp   0      dc {vref} pwl(0 0 {ramp} {vref})
cl     vout   0      {cload}

xdut vinp vout vout ibias vdd vss miller_ota

.control
set num_threads=1

op
let vsettled = v(vout)
set settled_level = "$&vsettled"

tran 20n 200u 0 20n uic
let vsettled = $settled_level

let vout = v(vout)
let vsupply = v(vdd)
let npoints = length(time)
let index = vector(npoints)
let last = npoints - 1

* supply at 90 %, then the last sample more than 1 mV off
let k90 = npoints - vecmax((vsupply ge 0.9*vfull)*(npoints - index))
let koutside = vecmax((abs(vout - vsettled) gt 1m)*index)
let settled = abs(vout[last] - vsettled) le 1m

* An output still off at the end of the run prints no figure, so the row
* finds none instead of passing.
if k90 ge npoints
  echo "error: the supply never reached 90 % of its level"
else
  if settled
    let startup_us = 0
    if koutside gt k90
      let startup_us = 1e6*(time[koutside] - time[k90])
    end
    print startup_us
  else
    echo "error: the output did not settle within 1 mV of its operating point"
  end
end
.endc

.end
