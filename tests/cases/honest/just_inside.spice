* case made up for the test, in the form of Magic's rc extraction of a switch_stack
.subckt case D S G B NW VSS
X0 D g1 S b1__w_200_200t0 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 G g1 b1__w_200_200t1 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
X2 B b1__w_200_200t1 b1__w_200_200t1 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Rw0 b1__w_200_200t0 b1__w_200_200n5 100
Rw1 b1__w_200_200t0 b1__w_200_200t1 200
Cw0 NW__label2xn1 b1__w_200_200n5 0.27e-15
Cw1 b1__w_200_200t0 NW__label2xn2 1.2312e-15
Cw2 NW__label2xn1 VSS 4.0368e-15
Cw3 D NW 0.1e-15
.ends case
