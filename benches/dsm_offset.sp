* Comparator offset: the preamp, latch and register, binary search on the preamp's input

* The input sits still from the operating point on, so each step measures the static decision,
* which the register holds from the start of phase 2, three quarters of a period in.
* Bridge delays are 10 ps, against ngspice's 1 ns default, which would be a tenth of a phase.
.param vcm=0.9 clock=26meg bound=20m steps=12 periods=0.75
.param vin=0
.csparam bound={bound}
.csparam steps={steps}
.csparam stop={periods/clock}

* supplies and the preamp, INN at VCM as in the loop
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias 40u
Vinp inp 0 {vcm + vin}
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

* The latch follows the preamp through phase 1 and holds through phase 2; the register takes
* the decision at the start of phase 2. The preamp's bridge decides within 1 mV of VDD/2.
Adecide [out] [decision] decide_bridge
.model decide_bridge adc_bridge(in_low={0.5*vdd - 0.5m} in_high={0.5*vdd + 0.5m} rise_delay=10p fall_delay=10p)
Alatch decision phase1 null null latched nlatched latch
.model latch d_dlatch(data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p ic=0)
Aregister latched phase2 null null bit nbit register
.model register d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
Abit [bit] [bit_v] bit_bridge
.model bit_bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.control
set num_threads=1
setplot const
let decided = 0

let low = -bound
let high = bound
let ends = vector(2)
let index = 0
foreach edge -1 1
  let x = $edge*bound
  alterparam vin = $&x
  reset
  save bit_v
  tran 200p $&const.stop
  let const.ends[const.index] = bit_v[length(bit_v) - 1]
  destroy
  setplot const
  let index = index + 1
end

if ends[0] < 0.5 and ends[1] > 0.5
  let step = 0
  while step < steps
    let middle = (low + high)/2
    alterparam vin = $&middle
    reset
    save bit_v
    tran 200p $&const.stop
    let const.decided = bit_v[length(bit_v) - 1]
    destroy
    setplot const
    if decided > 0.5
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let vos_mv = 1000*(low + high)/2
  echo "vos_mv = $&vos_mv"
else
  let bound_mv = 1000*bound
  echo "vos_mv: no figure, the register does not go from 0 to 1 between -$&bound_mv and $&bound_mv mV"
end
.endc
.end
