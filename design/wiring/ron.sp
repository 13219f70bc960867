* switch_stack on-resistance: DC operating point, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cell.sp
.temp 27
.param supply=1.8 drain_volts=0.01

Vgate g 0 {supply}
Vwell nw 0 {supply}
Vdrain d 0 {drain_volts}
Vsource s 0 0
Vbody b 0 0
Vground vss 0 0

.control
set num_threads=1
op
let ron = v(d)/i(vsource)
echo "ron_ohm = $&ron"
.endc
.end
