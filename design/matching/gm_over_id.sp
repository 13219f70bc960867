* gm/Id of the big mirror's input device at the mirror bench's 20 uA, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/current_mirror_big.spice
.temp 27
.param supply=1.8 input=20u

Vsupply supply 0 {supply}
Iinput supply in {input}
Vout out 0 0.9
Vsource s 0 0
Vbody b 0 0
Xmirror in out s b current_mirror_big

.control
set num_threads=1
op
alter Iinput dc = 20.2e-6
op
let vin = op1.v(in)
let gm_over_id = 0.01 / (op2.v(in) - op1.v(in))
echo "vin_v = $&vin"
echo "gm_over_id = $&gm_over_id"
.endc
.end
