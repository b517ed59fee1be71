miller_ota step response in inverting unity gain
* ============================================================================
* step.sp              large-signal step, inverting unity gain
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

vsup   vdd    0      {vdd}
vgnd   vss    0      0
iref   vdd    ibias  {iref}
vinp   vinp   0      {vref}
cl     vout   0      {cload}

xdut vinp vinn vout ibias vdd vss miller_ota

* ----------------------------------------------------------------------------
* Inverting unity gain
* ----------------------------------------------------------------------------
* The output rises from vref - 0.5 V to vref + 0.5 V at 1 us and falls back
* at 26 us.

vstep  vin    0      pwl(0 {vref+0.5} 1u {vref+0.5} 1.001u {vref-0.5} 26u {vref-0.5} 26.001u {vref+0.5})
rin    vin    vinn   1meg
rfb    vout   vinn   1meg

.control
set num_threads=1

tran 2n 50u 0 2n

let time1 = 1u
let time2 = 26u
let vout = v(vout)
let npoints = length(time)
let index = vector(npoints)
let last = npoints - 1
let rising = (time gt time1) and (time lt time2)
let falling = time gt time2

* levels of each edge
* The levels are fractions of the input step, not of the output's own
* swing, so an output that stops short of 80 % of the step gives no slew.
let vinput = v(vin)
let stepsize = vinput[vecmax((time lt time1)*index)] - vinput[vecmax((time lt time2)*index)]
let vstart1 = vout[vecmax((time lt time1)*index)]
let vfinal1 = vout[vecmax((time lt time2)*index)]
let vfinal2 = vout[last]
let vstart2 = vfinal1
let v20rise = vstart1 + 0.2*stepsize
let v50rise = vstart1 + 0.5*stepsize
let v80rise = vstart1 + 0.8*stepsize
let v20fall = vstart2 - 0.2*stepsize
let v50fall = vstart2 - 0.5*stepsize
let v80fall = vstart2 - 0.8*stepsize

* first sample past each level
* A level that is never reached leaves the index at npoints.
let k20rise = npoints - vecmax(rising*(vout ge v20rise)*(npoints - index))
let k50rise = npoints - vecmax(rising*(vout ge v50rise)*(npoints - index))
let k80rise = npoints - vecmax(rising*(vout ge v80rise)*(npoints - index))
let k20fall = npoints - vecmax(falling*(vout le v20fall)*(npoints - index))
let k50fall = npoints - vecmax(falling*(vout le v50fall)*(npoints - index))
let k80fall = npoints - vecmax(falling*(vout le v80fall)*(npoints - index))
let reached_rise = k80rise lt npoints
let reached_fall = k80fall lt npoints
let reached = reached_rise and reached_fall

* settling to 1 mV
let settle1 = 0
let settle2 = 0
let koutside = vecmax(rising*(abs(vout - vfinal1) gt 1m)*index)
if koutside gt 0
  let settle1 = time[koutside] - time1
end
let koutside = vecmax(falling*(abs(vout - vfinal2) gt 1m)*index)
if koutside gt 0
  let settle2 = time[koutside] - time2
end

* recovery dip
* The largest pull-back from the running extreme after the 50 % point.
let dip1 = 0
let dip2 = 0
if reached
  let peak = vout[k50rise]
  let k = k50rise
  while time[k] lt time2
    if vout[k] gt peak
      let peak = vout[k]
    end
    if peak - vout[k] gt dip1
      let dip1 = peak - vout[k]
    end
    let k = k + 1
  end
  let peak = vout[k50fall]
  let k = k50fall
  while k le last
    if vout[k] lt peak
      let peak = vout[k]
    end
    if vout[k] - peak gt dip2
      let dip2 = vout[k] - peak
    end
    let k = k + 1
  end
end

* figures
* A pull-back under 1 uV is solver noise. It is reported as zero, so the
* figure is never read as a value that lost its unit prefix.
if dip1 lt 1u
  let dip1 = 0
end
if dip2 lt 1u
  let dip2 = 0
end
let settle_rise_us = 1e6*settle1
let settle_fall_us = 1e6*settle2
let settle_us = 1e6*settle1
if settle2 gt settle1
  let settle_us = 1e6*settle2
end
let dip_mv = 1e3*dip1
if dip2 gt dip1
  let dip_mv = 1e3*dip2
end
if reached_rise
  let k = k20rise
  let t20rise = time[k-1] + (v20rise - vout[k-1])*(time[k] - time[k-1])/(vout[k] - vout[k-1])
  let k = k80rise
  let t80rise = time[k-1] + (v80rise - vout[k-1])*(time[k] - time[k-1])/(vout[k] - vout[k-1])
  let slew_rise_v_per_us = 1e-6*(v80rise - v20rise)/(t80rise - t20rise)
  print slew_rise_v_per_us
else
  echo "error: the rising edge did not reach 80 % of its step"
end
if reached_fall
  let k = k20fall
  let t20fall = time[k-1] + (v20fall - vout[k-1])*(time[k] - time[k-1])/(vout[k] - vout[k-1])
  let k = k80fall
  let t80fall = time[k-1] + (v80fall - vout[k-1])*(time[k] - time[k-1])/(vout[k] - vout[k-1])
  let slew_fall_v_per_us = 1e-6*(v20fall - v80fall)/(t80fall - t20fall)
  print slew_fall_v_per_us
else
  echo "error: the falling edge did not reach 80 % of its step"
end

* An edge that stalls short of 80 % settles quickly onto the wrong level.
* Settling and dip are printed only when both edges got there, so a limit
* on either finds no figure instead of passing.
if reached
  print dip_mv
  print settle_us
  print settle_rise_us
  print settle_fall_us
end
*tuned
*tuned * node G of the multiplier
*tuned * The level of G where the output passes 90 % of each edge, against its
*tuned * level just before the edge. A shift under 1 uV is reported as zero,
*tuned * as the dip is.
*tuned let vgate = v(xdut.xmul.g)
*tuned let v90rise = vstart1 + 0.9*stepsize
*tuned let v90fall = vstart2 - 0.9*stepsize
*tuned let k90rise = npoints - vecmax(rising*(vout ge v90rise)*(npoints - index))
*tuned let k90fall = npoints - vecmax(falling*(vout le v90fall)*(npoints - index))
*tuned if k90rise lt npoints
*tuned   let gshift = vgate[k90rise] - vgate[vecmax((time lt time1)*index)]
*tuned   if abs(gshift) lt 1u
*tuned     let gshift = 0
*tuned   end
*tuned   let g_shift_rise_mv = 1e3*gshift
*tuned   print g_shift_rise_mv
*tuned else
*tuned   echo "error: the rising edge did not reach 90 % of its step"
*tuned end
*tuned if k90fall lt npoints
*tuned   let gshift = vgate[k90fall] - vgate[vecmax((time lt time2)*index)]
*tuned   if abs(gshift) lt 1u
*tuned     let gshift = 0
*tuned   end
*tuned   let g_shift_fall_mv = 1e3*gshift
*tuned   print g_shift_fall_mv
*tuned else
*tuned   echo "error: the falling edge did not reach 90 % of its step"
*tuned end
.endc

.end
