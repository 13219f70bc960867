* cell, extracted by Magic
* made up for the test: two fingers of one device, one of them turned round, a finger of
* another width, a dummy on one net, two MiM units and one more with its plates the other way
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.28 ps=2.28 w=2 l=1
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.5 ps=4.3 w=2 l=1
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1
X4 A B sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X5 A B sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 B A sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 A B 1.5e-15
C1 G VSS 2e-16
Rsubstrate VSS 0 1m
.ends cell
