* Modulator loop: SNDR record and the integrators' swing
* written by make schematic from xschem/dsm_tb.sch through tools/bench_deck.tcl; edit the schematic
XM_s1n in_noisy p1d bot1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_s1p bot1 p1d_b in_noisy vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=120 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_c1n vcm p1 top1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_c1p top1 p1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_i1n top1 p2 sum1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_i1p sum1 p2_b top1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_h1 bot1 high_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_l1 vrefn low bot1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_s2n out1_noisy p1d bot2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_s2p bot2 p1d_b out1_noisy vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_z2n vcm p2d bot2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_z2p bot2 p2d_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_zdn vcm_noisy p1d botd 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_zdp botd p1d_b vcm_noisy vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_hd botd high_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_ld vrefn low botd 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_c2n vcm p1 top2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_c2p top2 p1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_i2n top2 p2 sum2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM_i2p sum2 p2_b top2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xcaps1 top1 bot1 sum1 out1 0 dsm_int1_caps
xota1 vcm sum1 out1 ibias1 vdd 0 dsm_ota
xcaps2 top2 bot2 top2 botd sum2 out2 0 dsm_int2_caps
xota2 vcm sum2 out2 ibias2 vdd 0 dsm_ota
xpreamp out2 vcm decide ibias3 vdd 0 dsm_preamp

.param vcm=0.9 vrefp=1.3 vrefn=0.5 amplitude=0.2 clock=26meg
.param settle=256 periods=4096 cycles=5
.param period={1/clock}
.csparam period={period}
.csparam start={settle/clock}
.csparam stop={(settle + periods - 0.9)/clock}
.csparam vcm={vcm}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Ibias1 vdd ibias1 40u
Ibias2 vdd ibias2 40u
Ibias3 vdd ibias3 40u

* input, a whole number of cycles in the record
Vin in 0 sin({vcm} {amplitude} {cycles/(periods*period)} {settle*period})

* kT/C of each sampling capacitor at the run's temperature, both phases referred to its input:
* a new gaussian value each period, taken in the middle of phase 2 while no sampling switch
* is closed. trrandom repeats with the seed.
.param boltzmann=1.380649e-23 cs1=0.9945p cs2=0.4973p cd2=0.2486p
Vunit1 unit1 0 dc 0 trrandom(2 {period} {0.5*period} 1 0)
Vunit2 unit2 0 dc 0 trrandom(2 {period} {0.5*period} 1 0)
Vunitd unitd 0 dc 0 trrandom(2 {period} {0.5*period} 1 0)
Bnoise1 in_noisy in v = v(unit1)*sqrt(2*boltzmann*(temper + 273.15)/cs1)
Bnoise2 out1_noisy out1 v = v(unit2)*sqrt(2*boltzmann*(temper + 273.15)/cs2)
Bnoised vcm_noisy vcm v = v(unitd)*sqrt(2*boltzmann*(temper + 273.15)/cd2)

* DC paths for the operating point only
Rdc1 out1 sum1 1e12
Rdc2 out2 sum2 1e12


* Phase 1 while the clock is low. Each delayed phase rises with its phase and falls 0.5 ns
* after it, and each phase rises only 1 ns after the other's delayed phase falls.
Vclock clock_analog 0 pulse(0 {vdd} {0.25*period} 50p 50p {0.5*period - 50p} {period})
Aclock [clock_analog] [clock] clock_bridge
.model clock_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd + 1m} rise_delay=10p fall_delay=10p)
Aphase1 [clock phase2d_late] phase1 nor_gate
Aclock_bar clock clock_bar inverter
Aphase2 [clock_bar phase1d_late] phase2 nor_gate
.model nor_gate d_nor(rise_delay=50p fall_delay=50p)
.model inverter d_inverter(rise_delay=50p fall_delay=50p)
Adelay1 phase1 phase1d falls_late
Adelay2 phase2 phase2d falls_late
.model falls_late d_buffer(rise_delay=1p fall_delay=0.5n)
Alate1 phase1d phase1d_late one_ns
Alate2 phase2d phase2d_late one_ns
.model one_ns d_buffer(rise_delay=1n fall_delay=1n)
Ahigh [phase2d bit] select_high and_gate
Alow [phase2d bit_bar] select_low and_gate
.model and_gate d_and(rise_delay=50p fall_delay=50p)

* gate drives and their complements; each gate sees its driver through 1 kohm and 100 fF, a
* rounded edge of 100 ps that the transient steps through in fewer points than the bridge's ramp
Adrive [phase1 phase1d phase2 phase2d select_high select_low] [p1_r p1d_r p2_r p2d_r high_r low_r] drive
Adrive_bar [phase1 phase1d phase2 phase2d select_high select_low] [p1_b_r p1d_b_r p2_b_r p2d_b_r high_b_r low_b_r] drive_bar
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model drive_bar dac_bridge(out_low={vdd} out_high=0 t_rise=100p t_fall=100p)
.subckt edge driven gate
R1 driven gate 1k
C1 gate 0 100f
.ends edge
Xp1 p1_r p1 edge
Xp1d p1d_r p1d edge
Xp2 p2_r p2 edge
Xp2d p2d_r p2d edge
Xhigh high_r high edge
Xlow low_r low edge
Xp1_b p1_b_r p1_b edge
Xp1d_b p1d_b_r p1d_b edge
Xp2_b p2_b_r p2_b edge
Xp2d_b p2d_b_r p2d_b edge
Xhigh_b high_b_r high_b edge
Xlow_b low_b_r low_b edge

* The latch follows the preamp through phase 1 and holds through phase 2; the register takes
* the decision as the delayed phase 1 falls, before phase 2 and its selects rise. The
* preamp's bridge decides within 1 mV of VDD/2.
Adecide [decide] [decision] decide_bridge
.model decide_bridge adc_bridge(in_low={0.5*vdd - 0.5m} in_high={0.5*vdd + 0.5m} rise_delay=10p fall_delay=10p)
Alatch decision phase1 null null latched latched_bar latch
.model latch d_dlatch(data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p ic=0)
Aphase1d_bar phase1d phase1d_bar inverter
Aregister latched phase1d_bar null null bit bit_bar register
.model register d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
Abit [bit] [bit_v] bit_bridge
.model bit_bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)


.control
set num_threads=1
set numdgt=15
* ten times the default charge tolerance, for fewer time points at the switches' edges
option chgtol=1e-13
save v(out1) v(out2) bit_v
tran $&period $&stop $&start 2n
let reached = time[length(time) - 1]
if reached < 0.999*stop
  let reached_us = reached*1e6
  echo "int_swing_v: no figure, the transient stopped at $&reached_us us"
else
  * The swing is each integrator's state: its output in the last 2 ns of each phase, where the
  * OTA has settled. The peak also holds the OTA's kick as each phase begins, and is only printed.
  let phase = time/period - floor(time/period)
  let settled = ((phase gt 0.70) and (phase lt 0.745)) or ((phase gt 0.20) and (phase lt 0.245))
  let excursion1 = abs(v(out1) - vcm)
  let excursion2 = abs(v(out2) - vcm)
  let int_swing_v = max(vecmax(excursion1*settled), vecmax(excursion2*settled))
  let int_peak_v = max(vecmax(excursion1), vecmax(excursion2))
  echo "int_swing_v = $&int_swing_v"
  echo "int_peak_v = $&int_peak_v"

  * the bit in the middle of each phase 1, a line a period, for benches/fft.py
  linearize bit_v
  wrdata bits.txt bit_v
end
.endc
.end
