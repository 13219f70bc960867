* cell, extracted by Magic, fingers joined: written by tools/join_fingers.tcl
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.4 as=0.28 pd=3.3 ps=2.28 w=2 l=1 mult=2 m=2
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.56 as=0.56 pd=4.28 ps=4.28 w=4 l=1 mult=1 m=1
X2 A B sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=2 m=2
X3 B A sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1 m=1
C0 A B 1.5e-15
C1 G VSS 2e-16
Rsubstrate VSS 0 1m
.ends cell
