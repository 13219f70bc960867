* switch_stack_big gate, body and deep n-well poles
.include setup.sp

Vdd vdd 0 {vdd}

* off arm, gate and body driven in turn
Vgate_off g_off 0 dc 0 ac 1
Xgate_off 0 0 g_off 0 nw_a 0 switch_stack_big
XRnw_a vdd nw_a 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Vbody_off b_off 0 dc 0 ac 1
Xbody_off 0 0 0 b_off nw_b 0 switch_stack_big
XRnw_b vdd nw_b 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

* on arm
Vg_on g_on 0 dc {vdd}
Vbody_on b_on 0 dc 0 ac 1
Xbody_on 0 0 g_on b_on nw_c 0 switch_stack_big
XRnw_c vdd nw_c 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

* deep n-well feed
Vprobe probe 0 dc 1
XRprobe probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Vfeed feed 0 dc {vdd} ac 1
Xwell 0 0 0 0 nw_d 0 switch_stack_big
XRnw_d feed nw_d 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

.control
set num_threads=1
op
let r_feed = -1/i(vprobe)
print v(nw_a) r_feed
ac dec 40 1e5 1e10
meas ac f_gate_off when vm(xgate_off.g1__a_276_6428t6)=0.7071 fall=1
meas ac f_body_off when vm(xbody_off.b1__w_0_n1819t0)=0.7071 fall=1
meas ac f_body_on when vm(xbody_on.b1__w_0_n1819t0)=0.7071 fall=1
meas ac f_well when vm(nw_d)=0.7071 fall=1
let tau_gate_off_ns = 1e9/(2*pi*f_gate_off)
let tau_body_off_ns = 1e9/(2*pi*f_body_off)
let tau_body_on_ns = 1e9/(2*pi*f_body_on)
let tau_well_ns = 1e9/(2*pi*f_well)
print tau_gate_off_ns tau_body_off_ns tau_body_on_ns tau_well_ns
.endc
.end
