cmult_ota loop gain in unity feedback with a Tian probe
* ============================================================================
* cmult_ota/loop.sp    generated loop bench of cmult_ota
* ============================================================================
* Written by adasize benches from lib/adasize/benches/loop.sp and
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

vsup   vdd    0      {vdd}
vgnd   vss    0      0
iref   vdd    ibias  {iref}
itune  vdd    itune  {itune}
vinp   vinp   0      {vref}
cl     vout   0      {cload}

xdut vinp vinn vout ibias itune vdd vss cmult_ota

* ----------------------------------------------------------------------------
* Tian probe between vout and vinn
* ----------------------------------------------------------------------------
* The probe node is vinn, on the load side of the break. vprobe carries the
* voltage injection and iprobe the current injection into vinn.

vprobe vinn   vout   dc 0 ac 0
iprobe 0      vinn   dc 0 ac 0

* ----------------------------------------------------------------------------
* Unity-gain buffer without the probe
* ----------------------------------------------------------------------------
* The second instance has its own bias source, so no bias node is shared
* with the probed instance.

iref2  vdd    ibias2 {iref}
itune2 vdd    itune2 {itune}
vinp2  vinp2  0      dc {vref} ac 1
cl2    vout2  0      {cload}

xbuf vinp2 vout2 vout2 ibias2 itune2 vdd vss cmult_ota

.control
set num_threads=1

* closed-loop gain of the buffer
ac dec 50 1 100meg
let closed = db(v(vout2)/v(vinp2))
let closed_freq = real(frequency)
let distance = abs(log10(closed_freq) - 1)

* greatest point and the point nearest 10 Hz
let npoints = length(closed)
let top = 0
let low = 0
let k = 1
while k < npoints
  if closed[k] gt closed[top]
    let top = k
  end
  if distance[k] lt distance[low]
    let low = k
  end
  let k = k + 1
end

* closed-loop peak
* Without a peak above the 10 Hz gain there is no peak frequency, so
* peak_hz is left out and a limit on it finds no figure.
let peaking_db = closed[top] - closed[low]
if peaking_db lt 1e-3
  let peaking_db = 0
end
print peaking_db
if peaking_db gt 0
  let peak_hz = closed_freq[top]
  print peak_hz
else
  echo "note: no closed-loop peak above the 10 Hz gain, peak_hz is not printed"
end

* voltage injection
alter vinp2 acmag = 0
alter vprobe acmag = 1
ac dec 50 1 100meg
set injection = $curplot

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 100meg
let vx1 = {$injection}.v(vinn)
let ip1 = {$injection}.i(vprobe)
let vx2 = v(vinn)
let ip2 = i(vprobe)

* loop gain
* Double-injection formula of Tian et al., "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001.
let q = 2*(ip1*vx2 - vx1*ip2) + vx1 + ip2
let tloop = -1/(1 - 1/q)
let freq = real(frequency)
let gaindb = db(tloop)
let phase = cph(tloop)*180/pi

* A loop gain that starts near +180 degrees is negative at DC, which is
* positive feedback. Its phase is moved down by 360 degrees, so the margins
* come out negative instead of above 180.
if phase[0] gt 90
  let phase = phase - 360
end

* unity crossings
let npoints = length(gaindb)
let count = 0
let ugf = 0
let pmmin = 1e9
let k = 1
while k < npoints
  let above = gaindb[k-1] ge 0
  let below = gaindb[k] ge 0
  if above ne below
    let frac = gaindb[k-1]/(gaindb[k-1] - gaindb[k])
    let logf = log10(freq[k-1]) + frac*(log10(freq[k]) - log10(freq[k-1]))
    let margin = 180 + phase[k-1] + frac*(phase[k] - phase[k-1])
    * A phase that has risen past 0 degrees at a crossing is taken as the
    * same angle less 360 degrees, so that margin fails instead of reading
    * over 180 degrees.
    if margin gt 180
      let margin = margin - 360
    end
    if count eq 0
      let ugf = 10^logf
    end
    if margin lt pmmin
      let pmmin = margin
    end
    let count = count + 1
  end
  let k = k + 1
end

* first -180 degree crossing
* Without a crossing the loss at 100 MHz is only a lower bound on the gain
* margin. It is printed under its own name, so a limit on gain_margin_db
* finds no figure instead of passing on the bound.
let gmargin = -gaindb[npoints-1]
let found = 0
let k = 1
while k < npoints
  if found eq 0
    if (phase[k-1] gt -180) and (phase[k] le -180)
      let frac = (phase[k-1] + 180)/(phase[k-1] - phase[k])
      let gmargin = -(gaindb[k-1] + frac*(gaindb[k] - gaindb[k-1]))
      let found = 1
    end
  end
  let k = k + 1
end

* figures
let dc_gain_db = gaindb[0]
let unity_crossings = count
print dc_gain_db
print unity_crossings
if count gt 0
  let ugf_hz = ugf
  let phase_margin_deg = pmmin
  print ugf_hz
  print phase_margin_deg
else
  echo "error: the loop gain has no unity crossing below 100 MHz"
end
if found eq 0
  echo "note: no -180 degree crossing below 100 MHz, the loss at 100 MHz is printed as a floor"
  let gain_margin_floor_db = gmargin
  print gain_margin_floor_db
else
  let gain_margin_db = gmargin
  print gain_margin_db
end
.endc

.end
