* two deep n-wells, made up for the test in the form of Magic's rc extraction of a flattened block
.subckt pair D1 D2 VSS NWA NWB
X0 D1 g1 VSS b1__w_200_200t0 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 D2 g2 VSS b2__w_2200_200t0 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X2 g1 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Cw0 b1__w_200_200t0 well_left 1.08e-15
Cw1 b1__w_200_200t0 D1 0.2e-15
Cw2 b2__w_2200_200n3 well_left 0.36e-15
Cw3 well_left b2__w_2200_200t0 0.36e-15
Cw4 well_left VSS 4.0368e-15
Cw5 VSS well_right 4.0368e-15
Cw6 b2__w_2200_200t0 D2 0.1e-15
.ends pair
