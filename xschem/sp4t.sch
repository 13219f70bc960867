v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SP4T receive switch: a series arm from RFC to each throw, a shunt arm from each throw to VSS} -520 -120 0 0 0.4 0.4 {}
T {each arm's deep n-well fed from NW through 25 kohm (res_xhigh_po 0.35 x 3.435 um)} -520 -80 0 0 0.3 0.3 {}
C {iopin.sym} -480 0 0 1 {name=p1 lab=RFC}
C {iopin.sym} -480 40 0 1 {name=p2 lab=RF1}
C {iopin.sym} -480 80 0 1 {name=p3 lab=RF2}
C {iopin.sym} -480 120 0 1 {name=p4 lab=RF3}
C {iopin.sym} -480 160 0 1 {name=p5 lab=RF4}
C {ipin.sym} -480 220 0 1 {name=p6 lab=C1}
C {ipin.sym} -480 260 0 1 {name=p7 lab=C2}
C {ipin.sym} -480 300 0 1 {name=p8 lab=C3}
C {ipin.sym} -480 340 0 1 {name=p9 lab=C4}
C {ipin.sym} -480 400 0 1 {name=p10 lab=C1B}
C {ipin.sym} -480 440 0 1 {name=p11 lab=C2B}
C {ipin.sym} -480 480 0 1 {name=p12 lab=C3B}
C {ipin.sym} -480 520 0 1 {name=p13 lab=C4B}
C {iopin.sym} -480 580 0 1 {name=p14 lab=NW}
C {iopin.sym} -480 620 0 1 {name=p15 lab=VSS}
C {switch_stack.sym} 0 0 0 0 {name=series1 cell=switch_stack_3x36x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=RFC}
C {lab_pin.sym} -80 20 0 0 {name=l2 lab=RF1}
C {lab_pin.sym} 80 -20 0 1 {name=l3 lab=C1}
C {lab_pin.sym} 80 0 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 80 20 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 0 -60 0 1 {name=l6 lab=nw_series1}
C {switch_stack.sym} 0 200 0 0 {name=series2 cell=switch_stack_3x36x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} -80 180 0 0 {name=l7 lab=RFC}
C {lab_pin.sym} -80 220 0 0 {name=l8 lab=RF2}
C {lab_pin.sym} 80 180 0 1 {name=l9 lab=C2}
C {lab_pin.sym} 80 200 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 80 220 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 0 140 0 1 {name=l12 lab=nw_series2}
C {switch_stack.sym} 0 400 0 0 {name=series3 cell=switch_stack_3x36x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} -80 380 0 0 {name=l13 lab=RFC}
C {lab_pin.sym} -80 420 0 0 {name=l14 lab=RF3}
C {lab_pin.sym} 80 380 0 1 {name=l15 lab=C3}
C {lab_pin.sym} 80 400 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 80 420 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 0 340 0 1 {name=l18 lab=nw_series3}
C {switch_stack.sym} 0 600 0 0 {name=series4 cell=switch_stack_3x36x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} -80 580 0 0 {name=l19 lab=RFC}
C {lab_pin.sym} -80 620 0 0 {name=l20 lab=RF4}
C {lab_pin.sym} 80 580 0 1 {name=l21 lab=C4}
C {lab_pin.sym} 80 600 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 80 620 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 0 540 0 1 {name=l24 lab=nw_series4}
C {switch_stack.sym} 400 0 0 0 {name=shunt1 cell=switch_stack_3x5x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} 320 -20 0 0 {name=l25 lab=RF1}
C {lab_pin.sym} 320 20 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 480 -20 0 1 {name=l27 lab=C1B}
C {lab_pin.sym} 480 0 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 480 20 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 400 -60 0 1 {name=l30 lab=nw_shunt1}
C {switch_stack.sym} 400 200 0 0 {name=shunt2 cell=switch_stack_3x5x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} 320 180 0 0 {name=l31 lab=RF2}
C {lab_pin.sym} 320 220 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 480 180 0 1 {name=l33 lab=C2B}
C {lab_pin.sym} 480 200 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 480 220 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 400 140 0 1 {name=l36 lab=nw_shunt2}
C {switch_stack.sym} 400 400 0 0 {name=shunt3 cell=switch_stack_3x5x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} 320 380 0 0 {name=l37 lab=RF3}
C {lab_pin.sym} 320 420 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 480 380 0 1 {name=l39 lab=C3B}
C {lab_pin.sym} 480 400 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 480 420 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 400 340 0 1 {name=l42 lab=nw_shunt3}
C {switch_stack.sym} 400 600 0 0 {name=shunt4 cell=switch_stack_3x5x16p000_l0p150_rg25000_rb25000_rds25000}
C {lab_pin.sym} 320 580 0 0 {name=l43 lab=RF4}
C {lab_pin.sym} 320 620 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 480 580 0 1 {name=l45 lab=C4B}
C {lab_pin.sym} 480 600 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 480 620 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 400 540 0 1 {name=l48 lab=nw_shunt4}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -240 0 0 0 {name=Rwell1 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -240 -30 0 0 {name=l49 lab=NW}
C {lab_pin.sym} -240 30 0 0 {name=l50 lab=nw_series1}
C {lab_pin.sym} -260 0 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -240 200 0 0 {name=Rwell2 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -240 170 0 0 {name=l52 lab=NW}
C {lab_pin.sym} -240 230 0 0 {name=l53 lab=nw_series2}
C {lab_pin.sym} -260 200 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -240 400 0 0 {name=Rwell3 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -240 370 0 0 {name=l55 lab=NW}
C {lab_pin.sym} -240 430 0 0 {name=l56 lab=nw_series3}
C {lab_pin.sym} -260 400 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -240 600 0 0 {name=Rwell4 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -240 570 0 0 {name=l58 lab=NW}
C {lab_pin.sym} -240 630 0 0 {name=l59 lab=nw_series4}
C {lab_pin.sym} -260 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 0 0 0 {name=Rwell5 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 0 {name=l61 lab=NW}
C {lab_pin.sym} 640 30 0 0 {name=l62 lab=nw_shunt1}
C {lab_pin.sym} 620 0 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 200 0 0 {name=Rwell6 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 170 0 0 {name=l64 lab=NW}
C {lab_pin.sym} 640 230 0 0 {name=l65 lab=nw_shunt2}
C {lab_pin.sym} 620 200 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 400 0 0 {name=Rwell7 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 370 0 0 {name=l67 lab=NW}
C {lab_pin.sym} 640 430 0 0 {name=l68 lab=nw_shunt3}
C {lab_pin.sym} 620 400 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 600 0 0 {name=Rwell8 L=3.435 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 570 0 0 {name=l70 lab=NW}
C {lab_pin.sym} 640 630 0 0 {name=l71 lab=nw_shunt4}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=VSS}
