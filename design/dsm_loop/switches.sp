* Loop switches at the slow, cold crossing: on-resistance over each switch's range and the time
* constant of each phase's path (ngspice -b design/dsm_loop/switches.sp)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.62 level=0.9

* sizes as in xschem/dsm_tb.sch
.subckt gate a b vdd wn=1 wp=1
XMn a vdd b 0 sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15
XMp a 0 b vdd sky130_fd_pr__pfet_01v8_lvt W={wp} L=0.35
.ends gate

* every switch from high to low, 1 mV apart round the level, through its own meter
Vdd vdd 0 {vdd}
Vhigh high 0 {level + 0.5m}
Vlow low 0 {level - 0.5m}
Vinput high input 0
Xinput input low vdd gate wn=60 wp=120
Vfirst high first 0
Xfirst first low vdd gate wn=20 wp=40
Vsecond high second 0
Xsecond second low vdd gate wn=10 wp=20
Vminimum high minimum 0
Xminimum minimum low vdd gate wn=0.42 wp=0.42

* the reference switches at VREFP (pfets) and VREFN (nfets)
Vrefp_high refp_high 0 1.3005
Vrefp_low refp_low 0 1.2995
Vrefn_high refn_high 0 0.5005
Vrefn_low refn_low 0 0.4995
Vhigh1 refp_high high1 0
XMhigh1 high1 0 refp_low vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35
Vlow1 refn_high low1 0
XMlow1 low1 vdd refn_low 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15
Vhigh2 refp_high high2 0
XMhigh2 high2 0 refp_low vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35
Vlow2 refn_high low2 0
XMlow2 low2 vdd refn_low 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15

.control
set num_threads=1

* input: the first integrator's input switch (0.7 to 1.1 V); first: its summing-node switch;
* second: its VCM switch and every gate of the second integrator, which carry VCM and the
* first integrator's output (0.63 to 1.17 V)
let levels = vector(11)*0.06 + 0.6
setplot const
let input_worst = 0
let first_worst = 0
let second_worst = 0
let minimum_worst = 0
let index = 0
while index < length(levels)
  let level = levels[index]
  alterparam level=$&level
  reset
  op
  let r_input = 1m/abs(i(vinput))
  let r_first = 1m/abs(i(vfirst))
  let r_second = 1m/abs(i(vsecond))
  let r_minimum = 1m/abs(i(vminimum))
  echo "at $&level V: input $&r_input first $&r_first second $&r_second minimum $&r_minimum ohm"
  if level >= 0.63 and level <= 1.17
    let const.input_worst = max(const.input_worst, r_input)
    let const.first_worst = max(const.first_worst, r_first)
    let const.second_worst = max(const.second_worst, r_second)
    let const.minimum_worst = max(const.minimum_worst, r_minimum)
  end
  setplot const
  let index = index + 1
end
op
let r_high1 = 1m/abs(i(vhigh1))
let r_low1 = 1m/abs(i(vlow1))
let r_high2 = 1m/abs(i(vhigh2))
let r_low2 = 1m/abs(i(vlow2))
let input_worst = const.input_worst
let first_worst = const.first_worst
let second_worst = const.second_worst
let minimum_worst = const.minimum_worst

* capacitors at the high corner, 282.0 fF a unit
let cs1 = 4*282.0f
let cs2 = 2*282.0f
let cd2 = 282.0f
let sample1_ns = 1e9*(input_worst + second_worst)*cs1
let transfer1_ns = 1e9*(max(r_high1, r_low1) + first_worst)*cs1
let sample2_ns = 1e9*2*second_worst*(cs2 + cd2)
let transfer2_ns = 1e9*(max(r_high2, r_low2) + second_worst)*cd2
echo "worst_input_ohm = $&input_worst"
echo "worst_first_ohm = $&first_worst"
echo "worst_second_ohm = $&second_worst"
echo "worst_minimum_ohm = $&minimum_worst"
echo "reference_ohm = $&r_high1 $&r_low1 $&r_high2 $&r_low2"
echo "sample1_ns = $&sample1_ns"
echo "transfer1_ns = $&transfer1_ns"
echo "sample2_ns = $&sample2_ns"
echo "transfer2_ns = $&transfer2_ns"
.endc
.end
