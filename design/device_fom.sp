* switch_stack device figures: Ron x W and capacitances per um at one corner point
* setup.sp holds the kit corner, .temp and vdd, and junction.sp the well junctions;
* design/device_fom.sh writes both for each point
.include setup.sp
.include junction.sp

.param fingers=30 finger_width=16
.param device_width={fingers*finger_width}
.param rf_hz=1.9e9
.csparam device_width={device_width}
.csparam rf_hz={rf_hz}

* Junction sizes per um of device come from setup.sp, for the drawing that device_fom.sh names
.param island_area={island_area_um*device_width} island_perimeter={island_perimeter_um*device_width}
.param well_area={well_area_um*device_width} well_perimeter={well_perimeter_um*device_width}

* one device of the stack as pontoon::switch_stack writes it, with its island junction
.subckt switch_device d s g b nw
XM1 d gate s body sky130_fd_pr__nfet_01v8 W={finger_width} L=0.150 AD=2.352 AS=2.352 PD=17.09 PS=17.09 m={fingers}
XRG g gate 0 sky130_fd_pr__res_xhigh_po_0p35 L=3.435
XRB b body 0 sky130_fd_pr__res_xhigh_po_0p35 L=3.435
XRD d s nw sky130_fd_pr__res_xhigh_po_0p35 L=3.435
Xisland body nw island_junction area={island_area} perim={island_perimeter}
.ends switch_device

* Each device is a three-port (D, S, NW) against ground, because the islands of one arm share
* its deep n-well and the sizing program joins them there. NW is held at vdd here.
Vdrain_on d_on 0 dc 0.01 ac 1
Vsource_on s_on 0 dc 0 ac 0
Vwell_on nw_on 0 dc {vdd} ac 0
Xon d_on s_on g_on 0 nw_on switch_device
Vgate_on g_on 0 {vdd}

Vdrain_off d_off 0 dc 0 ac 1
Vsource_off s_off 0 dc 0 ac 0
Vwell_off nw_off 0 dc {vdd} ac 0
Xoff d_off s_off 0 0 nw_off switch_device

* the device's share of the deep n-well junction to the substrate
Vwell w 0 dc {vdd} ac 1
Xwell 0 w well_junction area={well_area} perim={well_perimeter}

* one bias resistor alone, for its value at this point
Vbias bias 0 0.01
XRbias bias 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=3.435

.control
set num_threads=1
op
let ron_ohm_um = v(d_on)/i(vsource_on)*device_width
let rbias_ohm = -0.01/i(vbias)
echo "ron_ohm_um = $&ron_ohm_um"
echo "rbias_ohm = $&rbias_ohm"

* drive D, then S, then NW
ac lin 1 $&rf_hz $&rf_hz
alter @vdrain_on[acmag] = 0
alter @vdrain_off[acmag] = 0
alter @vsource_on[acmag] = 1
alter @vsource_off[acmag] = 1
ac lin 1 $&rf_hz $&rf_hz
alter @vsource_on[acmag] = 0
alter @vsource_off[acmag] = 0
alter @vwell_on[acmag] = 1
alter @vwell_off[acmag] = 1
ac lin 1 $&rf_hz $&rf_hz

* Branch capacitances of the three-port, in fF per um: between two ports -Im(Yij), to ground
* the imaginary part of a row's sum. The model is not reciprocal at Vds = 0 (6% on D to S and
* 11% on the island branches at ss, 125 C), so D and S are averaged and so are Yij and Yji.
let scale = 1e15/(2*pi*rf_hz*device_width)
foreach state on off
  let y_dd = -ac1.i(vdrain_{$state})
  let y_sd = -ac1.i(vsource_{$state})
  let y_nd = -ac1.i(vwell_{$state})
  let y_ds = -ac2.i(vdrain_{$state})
  let y_ss = -ac2.i(vsource_{$state})
  let y_ns = -ac2.i(vwell_{$state})
  let y_dn = -ac3.i(vdrain_{$state})
  let y_sn = -ac3.i(vsource_{$state})
  let y_nn = -ac3.i(vwell_{$state})
  let ds_{$state} = -imag(y_ds + y_sd)/2*scale
  let island_{$state} = -imag(y_dn + y_nd + y_sn + y_ns)/4*scale
  let ground_{$state} = imag(y_dd + y_ss + y_ds + y_sd + (y_dn + y_nd + y_sn + y_ns)/2)/2*scale
  let nw_{$state} = imag(y_nn + (y_dn + y_nd + y_sn + y_ns)/2)*scale
end
let coff_ff_um = ds_off
let island_off_ff_um = island_off
let ground_off_ff_um = ground_off
let nw_off_ff_um = nw_off
let island_on_ff_um = island_on
let ground_on_ff_um = ground_on
let nw_on_ff_um = nw_on
let well_ff_um = imag(-ac3.i(vwell))*scale
echo "coff_ff_um = $&coff_ff_um"
echo "island_off_ff_um = $&island_off_ff_um"
echo "ground_off_ff_um = $&ground_off_ff_um"
echo "nw_off_ff_um = $&nw_off_ff_um"
echo "island_on_ff_um = $&island_on_ff_um"
echo "ground_on_ff_um = $&ground_on_ff_um"
echo "nw_on_ff_um = $&nw_on_ff_um"
echo "well_ff_um = $&well_ff_um"
.endc
.end
