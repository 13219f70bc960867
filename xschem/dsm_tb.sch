v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Modulator loop testbench: two switched-capacitor integrators with bottom-plate sampling on delayed phases, the drawn OTAs, arrays and preamp} -1200 -1000 0 0 0.4 0.4 {}
T {Switches are low-threshold kit devices sized at ss, 1.62 V, -40 C. The first integrator's VCM switch is small and its input switch large, so that the VCM switch's charge splits alike at every input. The clock, latch and register are XSPICE} -1200 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -700 0 0 {name=M_s1n
L=0.15
W=60
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -1080 -730 0 0 {name=l1 lab=in_noisy}
C {lab_pin.sym} -1120 -700 0 0 {name=l2 lab=p1d}
C {lab_pin.sym} -1080 -670 0 0 {name=l3 lab=bot1}
C {lab_pin.sym} -1080 -700 0 0 {name=l4 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 -700 0 0 {name=M_s1p
L=0.35
W=120
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -940 -730 0 0 {name=l5 lab=in_noisy}
C {lab_pin.sym} -980 -700 0 0 {name=l6 lab=p1d_b}
C {lab_pin.sym} -940 -670 0 0 {name=l7 lab=bot1}
C {lab_pin.sym} -940 -700 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 -700 0 0 {name=M_c1n
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -800 -730 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} -840 -700 0 0 {name=l10 lab=p1}
C {lab_pin.sym} -800 -670 0 0 {name=l11 lab=top1}
C {lab_pin.sym} -800 -700 0 0 {name=l12 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -700 0 0 {name=M_c1p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -660 -730 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} -700 -700 0 0 {name=l14 lab=p1_b}
C {lab_pin.sym} -660 -670 0 0 {name=l15 lab=top1}
C {lab_pin.sym} -660 -700 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 -700 0 0 {name=M_i1n
L=0.15
W=20
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -520 -730 0 0 {name=l17 lab=top1}
C {lab_pin.sym} -560 -700 0 0 {name=l18 lab=p2}
C {lab_pin.sym} -520 -670 0 0 {name=l19 lab=sum1}
C {lab_pin.sym} -520 -700 0 0 {name=l20 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -700 0 0 {name=M_i1p
L=0.35
W=40
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -380 -730 0 0 {name=l21 lab=top1}
C {lab_pin.sym} -420 -700 0 0 {name=l22 lab=p2_b}
C {lab_pin.sym} -380 -670 0 0 {name=l23 lab=sum1}
C {lab_pin.sym} -380 -700 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -700 0 0 {name=M_h1
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -240 -730 0 0 {name=l25 lab=vrefp}
C {lab_pin.sym} -280 -700 0 0 {name=l26 lab=high_b}
C {lab_pin.sym} -240 -670 0 0 {name=l27 lab=bot1}
C {lab_pin.sym} -240 -700 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -700 0 0 {name=M_l1
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -100 -730 0 0 {name=l29 lab=vrefn}
C {lab_pin.sym} -140 -700 0 0 {name=l30 lab=low}
C {lab_pin.sym} -100 -670 0 0 {name=l31 lab=bot1}
C {lab_pin.sym} -100 -700 0 0 {name=l32 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 -300 0 0 {name=M_s2n
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -1080 -330 0 0 {name=l33 lab=out1_noisy}
C {lab_pin.sym} -1120 -300 0 0 {name=l34 lab=p1d}
C {lab_pin.sym} -1080 -270 0 0 {name=l35 lab=bot2}
C {lab_pin.sym} -1080 -300 0 0 {name=l36 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 -300 0 0 {name=M_s2p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -940 -330 0 0 {name=l37 lab=out1_noisy}
C {lab_pin.sym} -980 -300 0 0 {name=l38 lab=p1d_b}
C {lab_pin.sym} -940 -270 0 0 {name=l39 lab=bot2}
C {lab_pin.sym} -940 -300 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -820 -300 0 0 {name=M_z2n
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -800 -330 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} -840 -300 0 0 {name=l42 lab=p2d}
C {lab_pin.sym} -800 -270 0 0 {name=l43 lab=bot2}
C {lab_pin.sym} -800 -300 0 0 {name=l44 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -300 0 0 {name=M_z2p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -660 -330 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} -700 -300 0 0 {name=l46 lab=p2d_b}
C {lab_pin.sym} -660 -270 0 0 {name=l47 lab=bot2}
C {lab_pin.sym} -660 -300 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -540 -300 0 0 {name=M_zdn
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -520 -330 0 0 {name=l49 lab=vcm_noisy}
C {lab_pin.sym} -560 -300 0 0 {name=l50 lab=p1d}
C {lab_pin.sym} -520 -270 0 0 {name=l51 lab=botd}
C {lab_pin.sym} -520 -300 0 0 {name=l52 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -300 0 0 {name=M_zdp
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -380 -330 0 0 {name=l53 lab=vcm_noisy}
C {lab_pin.sym} -420 -300 0 0 {name=l54 lab=p1d_b}
C {lab_pin.sym} -380 -270 0 0 {name=l55 lab=botd}
C {lab_pin.sym} -380 -300 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -260 -300 0 0 {name=M_hd
L=0.35
W=10
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -240 -330 0 0 {name=l57 lab=vrefp}
C {lab_pin.sym} -280 -300 0 0 {name=l58 lab=high_b}
C {lab_pin.sym} -240 -270 0 0 {name=l59 lab=botd}
C {lab_pin.sym} -240 -300 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -120 -300 0 0 {name=M_ld
L=0.15
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -100 -330 0 0 {name=l61 lab=vrefn}
C {lab_pin.sym} -140 -300 0 0 {name=l62 lab=low}
C {lab_pin.sym} -100 -270 0 0 {name=l63 lab=botd}
C {lab_pin.sym} -100 -300 0 0 {name=l64 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -300 0 0 {name=M_c2n
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 40 -330 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} 0 -300 0 0 {name=l66 lab=p1}
C {lab_pin.sym} 40 -270 0 0 {name=l67 lab=top2}
C {lab_pin.sym} 40 -300 0 0 {name=l68 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -300 0 0 {name=M_c2p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -330 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 140 -300 0 0 {name=l70 lab=p1_b}
C {lab_pin.sym} 180 -270 0 0 {name=l71 lab=top2}
C {lab_pin.sym} 180 -300 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M_i2n
L=0.15
W=10
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 0 {name=l73 lab=top2}
C {lab_pin.sym} 280 -300 0 0 {name=l74 lab=p2}
C {lab_pin.sym} 320 -270 0 0 {name=l75 lab=sum2}
C {lab_pin.sym} 320 -300 0 0 {name=l76 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -300 0 0 {name=M_i2p
L=0.35
W=20
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 -330 0 0 {name=l77 lab=top2}
C {lab_pin.sym} 420 -300 0 0 {name=l78 lab=p2_b}
C {lab_pin.sym} 460 -270 0 0 {name=l79 lab=sum2}
C {lab_pin.sym} 460 -300 0 0 {name=l80 lab=vdd}
C {dsm_int1_caps.sym} -1000 100 0 0 {name=xcaps1}
C {lab_pin.sym} -1080 70 0 0 {name=l81 lab=top1}
C {lab_pin.sym} -1080 90 0 0 {name=l82 lab=bot1}
C {lab_pin.sym} -1080 110 0 0 {name=l83 lab=sum1}
C {lab_pin.sym} -1080 130 0 0 {name=l84 lab=out1}
C {lab_pin.sym} -920 100 0 0 {name=l85 lab=0}
C {dsm_ota.sym} -700 100 0 0 {name=xota1}
C {lab_pin.sym} -780 60 0 0 {name=l86 lab=vcm}
C {lab_pin.sym} -780 80 0 0 {name=l87 lab=sum1}
C {lab_pin.sym} -620 100 0 0 {name=l88 lab=out1}
C {lab_pin.sym} -780 140 0 0 {name=l89 lab=ibias1}
C {lab_pin.sym} -700 20 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} -700 180 0 0 {name=l91 lab=0}
C {dsm_int2_caps.sym} -400 100 0 0 {name=xcaps2}
C {lab_pin.sym} -480 50 0 0 {name=l92 lab=top2}
C {lab_pin.sym} -480 70 0 0 {name=l93 lab=bot2}
C {lab_pin.sym} -480 90 0 0 {name=l94 lab=top2}
C {lab_pin.sym} -480 110 0 0 {name=l95 lab=botd}
C {lab_pin.sym} -480 130 0 0 {name=l96 lab=sum2}
C {lab_pin.sym} -480 150 0 0 {name=l97 lab=out2}
C {lab_pin.sym} -320 100 0 0 {name=l98 lab=0}
C {dsm_ota.sym} -100 100 0 0 {name=xota2}
C {lab_pin.sym} -180 60 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} -180 80 0 0 {name=l100 lab=sum2}
C {lab_pin.sym} -20 100 0 0 {name=l101 lab=out2}
C {lab_pin.sym} -180 140 0 0 {name=l102 lab=ibias2}
C {lab_pin.sym} -100 20 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} -100 180 0 0 {name=l104 lab=0}
C {dsm_preamp.sym} 200 100 0 0 {name=xpreamp}
C {lab_pin.sym} 120 60 0 0 {name=l105 lab=out2}
C {lab_pin.sym} 120 80 0 0 {name=l106 lab=vcm}
C {lab_pin.sym} 280 100 0 0 {name=l107 lab=decide}
C {lab_pin.sym} 120 140 0 0 {name=l108 lab=ibias3}
C {lab_pin.sym} 200 20 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 200 180 0 0 {name=l110 lab=0}
C {ipin.sym} -1400 -800 0 0 {name=p111 lab=in}
C {ipin.sym} -1400 -760 0 0 {name=p112 lab=vcm}
C {ipin.sym} -1400 -720 0 0 {name=p113 lab=vrefp}
C {ipin.sym} -1400 -680 0 0 {name=p114 lab=vrefn}
C {ipin.sym} -1400 -640 0 0 {name=p115 lab=p1}
C {ipin.sym} -1400 -600 0 0 {name=p116 lab=p1_b}
C {ipin.sym} -1400 -560 0 0 {name=p117 lab=p1d}
C {ipin.sym} -1400 -520 0 0 {name=p118 lab=p1d_b}
C {ipin.sym} -1400 -480 0 0 {name=p119 lab=p2}
C {ipin.sym} -1400 -440 0 0 {name=p120 lab=p2_b}
C {ipin.sym} -1400 -400 0 0 {name=p121 lab=p2d}
C {ipin.sym} -1400 -360 0 0 {name=p122 lab=p2d_b}
C {ipin.sym} -1400 -320 0 0 {name=p123 lab=high_b}
C {ipin.sym} -1400 -280 0 0 {name=p124 lab=low}
C {ipin.sym} -1400 -240 0 0 {name=p125 lab=ibias1}
C {ipin.sym} -1400 -200 0 0 {name=p126 lab=ibias2}
C {ipin.sym} -1400 -160 0 0 {name=p127 lab=ibias3}
C {opin.sym} -1300 -800 0 0 {name=p128 lab=out1}
C {opin.sym} -1300 -760 0 0 {name=p129 lab=out2}
C {opin.sym} -1300 -720 0 0 {name=p130 lab=decide}
C {code_shown.sym} -1200 400 0 0 {name=bench only_toplevel=false value=".param vcm=0.9 vrefp=1.3 vrefn=0.5 amplitude=0.2 clock=26meg
.param settle=256 periods=4096 cycles=5
.param period=\{1/clock\}
.csparam period=\{period\}
.csparam start=\{settle/clock\}
.csparam stop=\{(settle + periods - 0.9)/clock\}
.csparam vcm=\{vcm\}

* supplies, references and bias
Vdd vdd 0 \{vdd\}
Vcm vcm 0 \{vcm\}
Vrefp vrefp 0 \{vrefp\}
Vrefn vrefn 0 \{vrefn\}
Ibias1 vdd ibias1 40u
Ibias2 vdd ibias2 40u
Ibias3 vdd ibias3 40u

* input, a whole number of cycles in the record
Vin in 0 sin(\{vcm\} \{amplitude\} \{cycles/(periods*period)\} \{settle*period\})

* kT/C of each sampling capacitor at the run's temperature, both phases referred to its input:
* a new gaussian value each period, taken in the middle of phase 2 while no sampling switch
* is closed. trrandom repeats with the seed.
.param boltzmann=1.380649e-23 cs1=0.9945p cs2=0.4973p cd2=0.2486p
Vunit1 unit1 0 dc 0 trrandom(2 \{period\} \{0.5*period\} 1 0)
Vunit2 unit2 0 dc 0 trrandom(2 \{period\} \{0.5*period\} 1 0)
Vunitd unitd 0 dc 0 trrandom(2 \{period\} \{0.5*period\} 1 0)
Bnoise1 in_noisy in v = v(unit1)*sqrt(2*boltzmann*(temper + 273.15)/cs1)
Bnoise2 out1_noisy out1 v = v(unit2)*sqrt(2*boltzmann*(temper + 273.15)/cs2)
Bnoised vcm_noisy vcm v = v(unitd)*sqrt(2*boltzmann*(temper + 273.15)/cd2)

* DC paths for the operating point only
Rdc1 out1 sum1 1e12
Rdc2 out2 sum2 1e12"}
C {code_shown.sym} -200 400 0 0 {name=phases only_toplevel=false value="* Phase 1 while the clock is low. Each delayed phase rises with its phase and falls 0.5 ns
* after it, and each phase rises only 1 ns after the other's delayed phase falls.
Vclock clock_analog 0 pulse(0 \{vdd\} \{0.25*period\} 50p 50p \{0.5*period - 50p\} \{period\})
Aclock [clock_analog] [clock] clock_bridge
.model clock_bridge adc_bridge(in_low=\{0.5*vdd\} in_high=\{0.5*vdd + 1m\} rise_delay=10p fall_delay=10p)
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
.model drive dac_bridge(out_low=0 out_high=\{vdd\} t_rise=100p t_fall=100p)
.model drive_bar dac_bridge(out_low=\{vdd\} out_high=0 t_rise=100p t_fall=100p)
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
.model decide_bridge adc_bridge(in_low=\{0.5*vdd - 0.5m\} in_high=\{0.5*vdd + 0.5m\} rise_delay=10p fall_delay=10p)
Alatch decision phase1 null null latched latched_bar latch
.model latch d_dlatch(data_delay=50p enable_delay=50p set_delay=50p reset_delay=50p ic=0)
Aphase1d_bar phase1d phase1d_bar inverter
Aregister latched phase1d_bar null null bit bit_bar register
.model register d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0)
Abit [bit] [bit_v] bit_bridge
.model bit_bridge dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)"}
C {code_shown.sym} 800 400 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set numdgt=15
* ten times the default charge tolerance, for fewer time points at the switches' edges
option chgtol=1e-13
save v(out1) v(out2) bit_v
tran $&period $&stop $&start 2n
let reached = time[length(time) - 1]
if reached < 0.999*stop
  let reached_us = reached*1e6
  echo \\"int_swing_v: no figure, the transient stopped at $&reached_us us\\"
else
  * The swing is each integrator's state: its output in the last 2 ns of each phase, where the
  * OTA has settled. The peak also holds the OTA's kick as each phase begins, and is only printed.
  let phase = time/period - floor(time/period)
  let settled = ((phase gt 0.70) and (phase lt 0.745)) or ((phase gt 0.20) and (phase lt 0.245))
  let excursion1 = abs(v(out1) - vcm)
  let excursion2 = abs(v(out2) - vcm)
  let int_swing_v = max(vecmax(excursion1*settled), vecmax(excursion2*settled))
  let int_peak_v = max(vecmax(excursion1), vecmax(excursion2))
  echo \\"int_swing_v = $&int_swing_v\\"
  echo \\"int_peak_v = $&int_peak_v\\"

  * the bit in the middle of each phase 1, a line a period, for benches/fft.py
  linearize bit_v
  wrdata bits.txt bit_v
end
.endc"}
