* SP4T series and shunt arm gate, body and deep n-well poles
.include setup.sp

Vdd vdd 0 {vdd}
Vgate_on gate_on 0 dc {vdd}

* off arms, gate driven
Vgate_series gate_series 0 dc 0 ac 1
Xgate_series 0 0 gate_series 0 nw_gate_series 0 series
XRwell_gate_series vdd nw_gate_series 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Vgate_shunt gate_shunt 0 dc 0 ac 1
Xgate_shunt 0 0 gate_shunt 0 nw_gate_shunt 0 shunt
XRwell_gate_shunt vdd nw_gate_shunt 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

* off arms, body driven
Vbody_off_series body_off_series 0 dc 0 ac 1
Xbody_off_series 0 0 0 body_off_series nw_body_off_series 0 series
XRwell_body_off_series vdd nw_body_off_series 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Vbody_off_shunt body_off_shunt 0 dc 0 ac 1
Xbody_off_shunt 0 0 0 body_off_shunt nw_body_off_shunt 0 shunt
XRwell_body_off_shunt vdd nw_body_off_shunt 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

* on arms, body driven
Vbody_on_series body_on_series 0 dc 0 ac 1
Xbody_on_series 0 0 gate_on body_on_series nw_body_on_series 0 series
XRwell_body_on_series vdd nw_body_on_series 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Vbody_on_shunt body_on_shunt 0 dc 0 ac 1
Xbody_on_shunt 0 0 gate_on body_on_shunt nw_body_on_shunt 0 shunt
XRwell_body_on_shunt vdd nw_body_on_shunt 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

* off series arm, drain and source driven together, middle node watched
Vmiddle middle 0 dc 0 ac 1
Xmiddle middle middle 0 0 nw_middle 0 series
XRwell_middle vdd nw_middle 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

* deep n-well feeds driven
Vfeed feed 0 dc {vdd} ac 1
Xwell_series 0 0 0 0 nw_well_series 0 series
XRwell_series feed nw_well_series 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
Xwell_shunt 0 0 0 0 nw_well_shunt 0 shunt
XRwell_shunt feed nw_well_shunt 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

* feed resistor value
Vprobe probe 0 dc 1
XRprobe probe 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

.control
set num_threads=1
op
let r_feed_ohm = -1/i(vprobe)
print r_feed_ohm

ac dec 100 1e5 1e11
meas ac f_gate_series when vm(xgate_series.$series_gate)=0.7071 fall=1
meas ac f_gate_shunt when vm(xgate_shunt.$shunt_gate)=0.7071 fall=1
meas ac f_body_off_series when vm(xbody_off_series.$series_body)=0.7071 fall=1
meas ac f_body_off_shunt when vm(xbody_off_shunt.$shunt_body)=0.7071 fall=1
meas ac f_body_on_series when vm(xbody_on_series.$series_body)=0.7071 fall=1
meas ac f_body_on_shunt when vm(xbody_on_shunt.$shunt_body)=0.7071 fall=1
meas ac f_well_series when vm(nw_well_series)=0.7071 fall=1
meas ac f_well_shunt when vm(nw_well_shunt)=0.7071 fall=1
meas ac f_middle_series when vm(xmiddle.$series_middle)=0.7071 fall=1

foreach network gate_series gate_shunt body_off_series body_off_shunt body_on_series body_on_shunt middle_series well_series well_shunt
  if f_$network > 0
    let tau = 1e9/(2*pi*f_$network)
    echo "tau_ns_$network = $&tau"
  else
    echo "tau_ns_$network = none"
  end
end
.endc
.end
