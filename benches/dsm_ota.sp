* Integrator OTA: open-loop gain, output range and the first integrator's settling

.param vcm=0.9 floor_db=50 sweep_step=10m servo=1e9 load_open=1.1p
.param swing=0.8 expected_step=0.2 step_tolerance=0.2
.param start=2n edge=100p window=60n check_back=10n settled_fraction=0.1 max_step=10p
.param up=1
.param sign={2*up - 1}
.csparam vdd={vdd}
.csparam vcm={vcm}
.csparam floor_db={floor_db}
.csparam sweep_step={sweep_step}
.csparam expected_step={expected_step}
.csparam step_tolerance={step_tolerance}
.csparam start={start}
.csparam edge={edge}
.csparam window={window}
.csparam check_back={check_back}
.csparam settled_fraction={settled_fraction}
.csparam max_step={max_step}

* supplies
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* open loop
* The servo holds OUT at VCM + DELTA at DC and grounds INN for AC at 10 Hz. OUT carries the
* first integrator's phase-2 load at ss (design/dsm_sizing.tcl) for the unity-gain frequency.
Ibias_open vdd ibias_open 40u
Vinp inp 0 dc {vcm} ac 1
Xopen inp inn_open out_open ibias_open vdd 0 dsm_ota
Vdelta out_open servo dc 0
Lservo servo inn_open {servo}
Cservo inn_open 0 {servo}
Cload_open out_open 0 {load_open}

* first integrator, integrating phase
* With up = 1 the source steps down and OUT rises. The 1e12 ohm resistor only sets the
* summing node's DC point.
Ibias vdd ibias 40u
Vstep step 0 pwl(0 {vcm + sign*swing/2} {start} {vcm + sign*swing/2} {start + edge} {vcm - sign*swing/2})
Xota vcm sum out ibias vdd 0 dsm_ota
Xcaps sum step sum out 0 dsm_int1_caps
Rleak out sum 1e12

.control
set num_threads=1

* results copied out of each analysis' plot
setplot const
let gain = 0
let edge_v = 0
let reached = 0
let size = 0
let tail = 0
let quiet = 0
let crossing = 0

* Open-loop gain at the quiescent point. A dead output would make log10 fail, so 1e-30 is
* added to every gain.
save v(out_open)
ac lin 1 10 10
let const.gain = mag(v(out_open))
destroy
setplot const
let dc_gain_db = 20*log10(gain + 1e-30)
echo "dc_gain_db = $&dc_gain_db"

* Unity-gain frequency and the phase margin there, interpolated in log frequency between
* the last point at or above unity and the next
let ugf = 0
let margin = 0
let crossed = 0
save v(out_open)
ac dec 50 1k 10g
let magnitude = mag(v(out_open))
let phase = 180/pi*cph(v(out_open))
let count = length(magnitude)
let index = vector(count)
let above = vecmax((magnitude ge 1)*index)
if magnitude[0] ge 1
  if above < count - 1
    let low = ln(magnitude[above])
    let high = ln(magnitude[above + 1])
    let share = low/(low - high)
    let f_low = ln(real(frequency[above]))
    let f_high = ln(real(frequency[above + 1]))
    let const.ugf = exp(f_low + share*(f_high - f_low))
    let const.margin = 180 + phase[above] + share*(phase[above + 1] - phase[above])
    let const.crossed = 1
  end
end
destroy
setplot const
if crossed = 1
  let ugf_mhz = ugf*1e-6
  echo "ugf_mhz = $&ugf_mhz"
  echo "phase_margin_deg = $&margin"
else
  echo "ugf_mhz: no figure, the gain does not cross unity between 1 kHz and 10 GHz"
end

* Output range. DELTA steps from the quiescent point towards each rail until the gain falls
* to floor_db. DELTA is interpolated in dB there, and one more op reads OUT.
let edges = vector(2)*0
let found = vector(2)*0
if dc_gain_db > floor_db
  let side = 0
  foreach direction 1 -1
    let steps = floor((vdd - vcm)/sweep_step + 1e-6)
    if $direction = -1
      let steps = floor(vcm/sweep_step + 1e-6)
    end
    let previous_db = dc_gain_db
    let previous = 0
    let step = 1
    while step <= steps
      let delta = $direction*step*sweep_step
      alter vdelta dc = $&delta
      ac lin 1 10 10
      let const.gain = mag(v(out_open))
      destroy
      setplot const
      let gain_db = 20*log10(gain + 1e-30)
      if gain_db <= floor_db
        let delta_edge = previous + (delta - previous)*(previous_db - floor_db)/(previous_db - gain_db)
        alter vdelta dc = $&delta_edge
        op
        let const.edge_v = v(out_open)
        destroy
        setplot const
        let edges[side] = edge_v
        let found[side] = 1
        let step = steps
      end
      let previous_db = gain_db
      let previous = delta
      let step = step + 1
    end
    let side = side + 1
  end

  * one figure a side
  if found[0] = 1
    let out_high_v = edges[0]
    echo "out_high_v = $&out_high_v"
  else
    echo "out_high_v: no figure, the gain stays above $&floor_db dB up to VDD"
  end
  if found[1] = 1
    let out_low_v = edges[1]
    echo "out_low_v = $&out_low_v"
  else
    echo "out_low_v: no figure, the gain stays above $&floor_db dB down to VSS"
  end
else
  echo "out_high_v: no figure, the gain is under $&floor_db dB at the quiescent point"
  echo "out_low_v: no figure, the gain is under $&floor_db dB at the quiescent point"
end

* Settling, one transient a direction. The servo's 1e9 H and 1e9 F stopped the transient at
* its first step under the default solver, so these runs take 1 H and 1 F. Halving max_step
* to 5 ps moved settle_ns of the trial cell by 0.3 ps at most over tt, ss and ff.
let stop = start + window
let half = start + edge/2
let settled = vector(2)*0
let times = vector(2)*0
let sizes = vector(2)*0
let run = 0
alterparam servo = 1
foreach direction 1 0
  alterparam up = $direction
  reset
  save v(out)
  tran 10p $&const.stop 0 $&const.max_step
  let count = length(time)
  let index = vector(count)
  let const.reached = time[count - 1]
  let before = vecmax((time le const.start)*index)
  let initial = v(out)[before]
  let final = v(out)[count - 1]
  let const.size = final - initial
  let band = 1e-3*abs(const.size)
  let tail = vecmax(abs(v(out) - final)*(time ge const.reached - const.check_back))
  let const.tail = tail
  let const.quiet = tail le const.settled_fraction*band

  * last point outside the band, and where the band is entered after it
  let last = vecmax((abs(v(out) - final) gt band)*index)
  let const.crossing = time[last]
  let above = abs(v(out)[last] - final) - band
  if above > 0
    let below = abs(v(out)[last + 1] - final) - band
    let const.crossing = time[last] + (time[last + 1] - time[last])*above/(above - below)
  end
  destroy
  setplot const

  * figure of this direction
  if $direction = 1
    set name = up
  else
    set name = down
  end
  let times[run] = (crossing - half)*1e9
  let sizes[run] = abs(size)
  let magnitude = sizes[run]
  let error = abs(magnitude/expected_step - 1)
  if reached < 0.999*stop
    let reached_ns = reached*1e9
    echo "settle_{$name}_ns: no figure, the transient stopped at $&reached_ns ns"
  else
    if error > step_tolerance
      echo "settle_{$name}_ns: no figure, the step is $&magnitude V, not $&expected_step V"
    else
      if quiet = 0
        let tail_uv = tail*1e6
        let back_ns = check_back*1e9
        echo "settle_{$name}_ns: no figure, OUT is still $&tail_uv uV off its end in the last $&back_ns ns"
      else
        let settled[run] = 1
        let settle = times[run]
        echo "settle_{$name}_ns = $&settle"
      end
    end
  end
  let run = run + 1
end

* the slower direction, and its step
if settled[0] + settled[1] < 2
  echo "settle_ns: no figure, a direction has none"
else
  let slower = 0
  if times[1] > times[0]
    let slower = 1
  end
  let settle_ns = times[slower]
  let step_v = sizes[slower]
  echo "settle_ns = $&settle_ns"
  echo "step_v = $&step_v"
end
.endc
.end
