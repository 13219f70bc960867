* SP4T throw 1 at one input level from the operating point, floating node means per cycle
* (schematic arms only: the saved nodes carry the names of pontoon::switch_stack's netlist)
.include setup.sp

.param f0=1.9e9 period={1/f0}
.param amplitude={sqrt(8*50*10**((level_dbm-30)/10))}
.param stop={period*cycles}
.csparam f0={f0}
.csparam stop={stop}
.csparam max_step={max_step}
.csparam amplitude={amplitude}

Vsource source 0 sin(0 {amplitude} {f0})
Rsource source rfc 50
Rload1 rf1 0 50
Rload2 rf2 0 50
Rload3 rf3 0 50
Rload4 rf4 0 50
Vdd vdd 0 {vdd}

Xseries1 rfc rf1 vdd 0 nw_series1 0 series
Xshunt1 rf1 0 0 0 nw_shunt1 0 shunt
Xseries2 rfc rf2 0 0 nw_series2 0 series
Xshunt2 rf2 0 vdd 0 nw_shunt2 0 shunt
Xseries3 rfc rf3 0 0 nw_series3 0 series
Xshunt3 rf3 0 vdd 0 nw_shunt3 0 shunt
Xseries4 rfc rf4 0 0 nw_series4 0 series
Xshunt4 rf4 0 vdd 0 nw_shunt4 0 shunt

XRwell_series1 vdd nw_series1 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRwell_shunt1 vdd nw_shunt1 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRwell_series2 vdd nw_series2 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRwell_shunt2 vdd nw_shunt2 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRwell_series3 vdd nw_series3 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRwell_shunt3 vdd nw_shunt3 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRwell_series4 vdd nw_series4 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRwell_shunt4 vdd nw_shunt4 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

.control
set num_threads=1
save v(rf1) v(rfc)
save v(xseries1.g1) v(xseries1.g2) v(xseries1.g3) v(xseries1.b1) v(xseries1.b2) v(xseries1.b3) v(xseries1.n1) v(xseries1.n2)
save v(xshunt1.g1) v(xshunt1.g2) v(xshunt1.g3) v(xshunt1.b1) v(xshunt1.b2) v(xshunt1.b3) v(xshunt1.n1) v(xshunt1.n2)
save v(xseries2.g1) v(xseries2.g2) v(xseries2.g3) v(xseries2.b1) v(xseries2.b2) v(xseries2.b3) v(xseries2.n1) v(xseries2.n2)
save v(xshunt2.g1) v(xshunt2.g2) v(xshunt2.g3) v(xshunt2.b1) v(xshunt2.b2) v(xshunt2.b3) v(xshunt2.n1) v(xshunt2.n2)
let grid = 1/(20*f0)
tran $&grid $&stop 0 $&max_step
linearize
wrdata nodes.txt v(rf1) v(rfc) v(xseries1.g1) v(xseries1.g2) v(xseries1.g3) v(xseries1.b1) v(xseries1.b2) v(xseries1.b3) v(xseries1.n1) v(xseries1.n2) v(xshunt1.g1) v(xshunt1.g2) v(xshunt1.g3) v(xshunt1.b1) v(xshunt1.b2) v(xshunt1.b3) v(xshunt1.n1) v(xshunt1.n2) v(xseries2.g1) v(xseries2.g2) v(xseries2.g3) v(xseries2.b1) v(xseries2.b2) v(xseries2.b3) v(xseries2.n1) v(xseries2.n2) v(xshunt2.g1) v(xshunt2.g2) v(xshunt2.g3) v(xshunt2.b1) v(xshunt2.b2) v(xshunt2.b3) v(xshunt2.n1) v(xshunt2.n2)
.endc
.end
