* case, extracted by Magic
* made up for the test: four fingers of one device, written alternately each way round, whose bodies form a chain on the island of tests/cases/honest/cell.mag
.subckt case D S G B NW VSS
X0 D__a1 g1 S__a2 b1__w_200_200t1 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 S__a2 g1 D__a3 b1__w_200_200t2 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X2 D__a3 g1 S__a4 b1__w_200_200t3 sky130_fd_pr__nfet_01v8 ad=3 pd=4 as=1 ps=4 w=1 l=0.15
X3 S__a4 g1 D__a5 b1__w_200_200t4 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X4 G g1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.435
X5 B b1__w_200_200t0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Rw0 D D__a1 1
Rw1 D__a1 D__a3 1
Rw2 D__a3 D__a5 1
Rw3 S S__a2 1
Rw4 S__a2 S__a4 1
Rw5 b1__w_200_200t0 b1__w_200_200t1 500
Rw6 b1__w_200_200t1 b1__w_200_200t2 100
Rw7 b1__w_200_200t2 b1__w_200_200t3 100
Rw8 b1__w_200_200t3 b1__w_200_200t4 100
Rw9 NW NW__label2xn1 50
Rw10 NW__label2xn1 NW__label2xn2 50
Cw0 NW__label2xn1 b1__w_200_200t1 0.27e-15
Cw1 b1__w_200_200t4 NW__label2xn2 0.81e-15
Cw2 NW__label2xn1 VSS 4.0368e-15
.ends case
