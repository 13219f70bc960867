* First integrator over 100 clock periods at 26 MHz, to time later records

.param vcm=0.9 vrefp=1.3 vrefn=0.5 amplitude=0.2
.param clock=26meg periods=100 gap=1n edge=100p max_step=50p
.param period={1/clock} width={period/2 - gap - 2*edge}
.csparam stop={periods*period}
.csparam max_step={max_step}

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias vdd ibias 40u

* one cycle of the input over the record
Vin in 0 sin({vcm} {amplitude} {clock/periods})

* Two phases with 1 ns between them. Phase 1 starts high, so that the op has both plates of
* Cs driven.
Vphase1 phase1 0 pulse({vdd} 0 {edge + width} {edge} {edge} {period - width - 2*edge} {period})
Vphase2 phase2 0 pulse(0 {vdd} {period/2} {edge} {edge} {width} {period})
Bphase1_bar phase1_bar 0 v = {vdd} - v(phase1)
Bphase2_bar phase2_bar 0 v = {vdd} - v(phase2)

* Comparator: follows OUT during phase 1 and holds through phase 2. The 1e9 ohm resistor
* only gives the decision a DC point.
Bdecide 0 decision i = 1m*v(phase1)/{vdd}*(0.5 + 0.5*tanh((v(out) - {vcm})/1m) - v(decision))
Cdecide decision 0 1p
Rdecide decision 0 1e9
Bphase2_high phase2_high 0 v = v(decision) > 0.5 ? v(phase2) : 0
Bphase2_high_bar phase2_high_bar 0 v = {vdd} - v(phase2_high)
Bphase2_low phase2_low 0 v = v(decision) > 0.5 ? 0 : v(phase2)

* switches, under 880 ohm from 0.4 to 1.4 V at tt
.subckt transmission_gate a b on off vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8 W=12 L=0.15
XMp a off b vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15
.ends transmission_gate
Xsample in bottom phase1 phase1_bar vdd 0 transmission_gate
Xcommon vcm top phase1 phase1_bar vdd 0 transmission_gate
Xsum top inn phase2 phase2_bar vdd 0 transmission_gate
Xhigh vrefp bottom phase2_high phase2_high_bar vdd 0 transmission_gate
XMlow vrefn phase2_low bottom 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15

* The 1e12 ohm resistor only sets the summing node's DC point
Xota vcm inn out ibias vdd 0 dsm_ota
Xcaps top bottom inn out 0 dsm_int1_caps
Rleak out inn 1e12

.control
set num_threads=1
save v(out)
tran 100p $&stop 0 $&max_step
let reached = time[length(time) - 1]
if reached < 0.999*stop
  let reached_ns = reached*1e9
  echo "integrator: the transient stopped at $&reached_ns ns"
else
  let out_min_v = vecmin(v(out))
  let out_max_v = vecmax(v(out))
  echo "out_min_v = $&out_min_v"
  echo "out_max_v = $&out_max_v"
end
.endc
.end
