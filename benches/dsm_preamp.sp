* Comparator preamp: gain and bandwidth at the latch's threshold, and the decision time

* The decision: through the first period the input sits a full 200 mV on one side, then at
* the start of the next phase 1 (1.16 ns after the clock's edge, through the generator's gates)
* it steps to 3 mV on the other side (the least input that the loop needs decided, doc/dsm.md). The time runs from the step's 50% point to the latch
* bridge's output, and the register must hold the new bit from the start of phase 2.
.param vcm=0.9 clock=26meg far=0.2 near=3m edge=100p phase_start=1.16n servo=1e9
.param up=1
.param sign={2*up - 1}
.param step_at={1/clock + phase_start}
.csparam step_at={step_at}
.csparam edge={edge}
.csparam vdd={vdd}
.csparam stop={2/clock}

* supplies
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* open loop at the threshold: the servo holds OUT at VDD/2, less the preamp's offset, and
* grounds INN for AC
Ibias_open vdd ibias_open 40u
Vinp_open inp_open 0 dc {vcm} ac 1
Xopen inp_open inn_open out_open ibias_open vdd 0 dsm_preamp
Vhalf out_open servo dc {vdd/2 - vcm}
Lservo servo inn_open {servo}
Cservo inn_open 0 {servo}

* decision
Ibias vdd ibias 40u
Vinp inp 0 pwl(0 {vcm - sign*far} {step_at} {vcm - sign*far} {step_at + edge} {vcm + sign*near})
Xpreamp inp vcm out ibias vdd 0 dsm_preamp

* two phases of 26 MHz, 1 ns apart: phase 1 while the clock is high
Vclock clock_analog 0 pulse(0 {vdd} 0 50p 50p {0.5/clock - 50p} {1/clock})
Aclock [clock_analog] [clock] clock_bridge
.model clock_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd + 1m} rise_delay=10p fall_delay=10p)
Ainvert clock clock_bar inverter
.model inverter d_inverter(rise_delay=50p fall_delay=50p)
Aphase1 [clock_bar phase2_late] phase1 nor_gate
Aphase2 [clock phase1_late] phase2 nor_gate
.model nor_gate d_nor(rise_delay=50p fall_delay=50p)
Alate1 phase1 phase1_late gap
Alate2 phase2 phase2_late gap
.model gap d_buffer(rise_delay=1n fall_delay=1n)

* latch bridge, latch and register as in benches/dsm_offset.sp, both bridges at 10 ps
Adecide [out] [decision] decide_bridge
.model decide_bridge adc_bridge(in_low={0.5*vdd - 0.5m} in_high={0.5*vdd + 0.5m} rise_delay=10p fall_delay=10p)
Alatch decision phase1 null null latched nlatched latch
.model latch d_dlatch(data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p ic=0)
Aregister latched phase2 null null bit nbit register
.model register d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
Aprobe [decision bit phase1] [decision_v bit_v phase1_v] probe_bridge
.model probe_bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.control
set num_threads=1
setplot const
let gain = 0
let bandwidth = 0
let found = 0
let times = vector(2)*0
let good = vector(2)*0
let run = 0
let flip = 0
let held = 0
let reached = 0

* gain at the threshold, and where it falls 3 dB
save v(out_open)
ac dec 50 1 10g
let magnitude = mag(v(out_open))
let const.gain = magnitude[0]
let count = length(magnitude)
let index = vector(count)
let corner = magnitude[0]/sqrt(2)
let last = vecmax((magnitude ge corner)*index)
if last < count - 1
  let share = (magnitude[last] - corner)/(magnitude[last] - magnitude[last + 1])
  let f_low = ln(real(frequency[last]))
  let f_high = ln(real(frequency[last + 1]))
  let const.bandwidth = exp(f_low + share*(f_high - f_low))
  let const.found = 1
end
destroy
setplot const
if gain > 1e-6
  let gain_db = 20*log10(gain)
  echo "gain_db = $&gain_db"
else
  echo "gain_db: no figure, OUT does not move"
end
if found = 1
  let bandwidth_mhz = bandwidth*1e-6
  echo "bandwidth_mhz = $&bandwidth_mhz"
else
  echo "bandwidth_mhz: no figure, the gain does not fall 3 dB below 10 GHz"
end

* decision, one transient a direction
foreach direction 1 0
  alterparam up = $direction
  reset
  save decision_v bit_v
  tran 10p $&const.stop 0 20p
  let n = length(time)
  let const.reached = time[n - 1]
  let points = vector(n)
  if $direction = 1
    let settled = decision_v gt 0.5
    let const.held = bit_v[n - 1] gt 0.5
  else
    let settled = decision_v lt 0.5
    let const.held = bit_v[n - 1] lt 0.5
  end
  let before = vecmax((time le const.step_at)*points)
  let wrong = vecmax((settled eq 0)*(time ge const.step_at)*points)
  let const.flip = -1
  if settled[before] = 0 and wrong < n - 1
    let const.flip = time[wrong + 1]
  end
  destroy
  setplot const
  if $direction = 1
    set name = up
  else
    set name = down
  end
  if reached < 0.999*stop
    echo "decision_{$name}_ns: no figure, the transient stopped early"
  else
    if held = 0 or flip < 0
      echo "decision_{$name}_ns: no figure, the latch's bridge or the register does not turn with the input"
    else
      let times[run] = (flip - step_at - edge/2)*1e9
      let good[run] = 1
      let decided = times[run]
      echo "decision_{$name}_ns = $&decided"
    end
  end
  let run = run + 1
end

if good[0] + good[1] < 2
  echo "decision_ns: no figure, a direction has none"
else
  let slower = 0
  if times[1] > times[0]
    let slower = 1
  end
  let decision_ns = times[slower]
  echo "decision_ns = $&decision_ns"
end
.endc
.end
