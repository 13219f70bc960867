* case, extracted by Magic
* made up for the test: two fingers of one device on the island of tests/cases/honest/cell.mag
.subckt case D S G B NW VSS
X0 D__a1 g1__a5 S__a2 b1__w_200_200t0 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 S__a3 g1__a6 D__a4 b1__w_200_200t2 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X2 G g1 VSS__a9 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
X3 B b1__w_200_200t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Rw0 D D__n1 10
Rw1 D__n1 D__a1 20
Rw2 D__n1 D__a4 20
Rw3 S S__a2 30
Rw4 S S__a3 60
Rw5 g1 g1__a5 100
Rw6 g1 g1__a6 100
Rw7 b1__w_200_200t0 b1__w_200_200t1 200
Rw8 b1__w_200_200t1 b1__w_200_200t2 200
Rw9 VSS VSS__a9 5
Rw10 NW NW__label2xn1 50
Rw11 NW__label2xn1 NW__label2xn2 50
Cw0 NW__label2xn1 b1__w_200_200t0 0.27e-15
Cw1 b1__w_200_200t2 NW__label2xn2 0.81e-15
Cw2 NW__label2xn1 VSS 4.0368e-15
Cw3 D__n1 S 1e-15
.ends case
