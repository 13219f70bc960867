v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamp: the OTA's first stage and a small PMOS second stage with its NMOS sink, no Miller capacitor} -520 -160 0 0 0.4 0.4 {}
T {IBIAS takes 40 uA, split between the two mirror inputs; OUT swings rail to rail into the latch's bridge} -520 -120 0 0 0.3 0.3 {}
C {ipin.sym} -480 0 0 1 {name=p1 lab=INP}
C {ipin.sym} -480 40 0 1 {name=p2 lab=INN}
C {opin.sym} -480 80 0 0 {name=p3 lab=OUT}
C {ipin.sym} -480 120 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} -480 160 0 1 {name=p5 lab=VDD}
C {iopin.sym} -480 200 0 1 {name=p6 lab=VSS}
C {matched_pair.sym} 0 0 0 0 {name=pair cell=matched_pair_n_cc_8x4p000_l0p500}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} -80 -10 0 0 {name=l2 lab=x2}
C {lab_pin.sym} -80 10 0 0 {name=l3 lab=INN}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=INP}
C {lab_pin.sym} 80 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 80 -10 0 1 {name=l6 lab=VSS}
C {current_mirror.sym} 0 200 0 0 {name=load cell=current_mirror_p_1to1_4x4p000_l0p500}
C {lab_pin.sym} -80 190 0 0 {name=l7 lab=x1}
C {lab_pin.sym} -80 210 0 0 {name=l8 lab=x2}
C {lab_pin.sym} 80 190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 210 0 1 {name=l10 lab=VDD}
C {current_mirror.sym} 0 400 0 0 {name=tail cell=current_mirror_n_1to6_2x2p000_l1p000}
C {lab_pin.sym} -80 390 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} -80 410 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 80 390 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 80 410 0 1 {name=l14 lab=VSS}
C {current_mirror.sym} 0 600 0 0 {name=sink cell=current_mirror_n_1to6_2x2p000_l1p000}
C {lab_pin.sym} -80 590 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} -80 610 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 80 590 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 80 610 0 1 {name=l18 lab=VSS}
C {dsm_device.sym} 0 800 0 0 {name=stage cell=dsm_device_p_4x4p000_l0p300}
C {lab_pin.sym} -80 790 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} -80 810 0 0 {name=l20 lab=x2}
C {lab_pin.sym} 80 790 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 80 810 0 1 {name=l22 lab=VDD}
