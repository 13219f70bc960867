* case, reduced from Magic's rc networks at -40, 27, 125 C: made up for the test
.subckt case A C G1 G2 VSS
X0 A__g1 g1 B__g1 b1 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 B__g2 g2 C__g2 b2 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
R1 A A__g1 1 tc1=0 tc2=0
R2 B__g1 B__g2 1 tc1=0 tc2=0
C1 A__g1 B__g1 9.6e-15
C2 B__g2 C__g2 20e-15
C3 A VSS 5e-15
.ends case
