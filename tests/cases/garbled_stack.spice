* a switch_stack netlist with one device line cut short, for the parser's test
.subckt switch_stack_cut D S G B NW VSS
XM1 D g1 S b1 sky130_fd_pr__nfet_01v8 W=0.420 L=0.150 AD=0.1176 AS=0.1176 PD=1.4 PS=1.4 m=1
XRG1 G g1 b1 sky130_fd_pr__res_xhigh_po_0p35
.ends switch_stack_cut
