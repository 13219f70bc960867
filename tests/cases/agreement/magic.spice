* case, extracted by Magic
* made up for the test: two devices in series, 10 fF across the first and 20 fF across the second
.subckt case A C G1 G2 VSS
X0 A__a1 g1 B__a2 b1 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 B__a3 g2 C__a4 b2 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Rw0 A A__a1 1
Rw1 B__a2 B__a3 1
Cw0 A__a1 B__a2 4e-15
Cw1 A B__a3 6e-15
Cw2 B__a3 C__a4 20e-15
Cw3 A VSS 5e-15
.ends case
