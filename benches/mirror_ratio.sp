* current_mirror_big ratio error: 100 x (Iout / (4 x Iin) - 1) with OUT held at the voltage of IN

* OUT follows IN through a unity buffer, then sits at a third and two thirds of the supply
.param follow=1 level=0
Vsupply supply 0 {vdd}
Iinput supply in 20u
Bdrive drive 0 V = {follow} * v(in) + (1 - {follow}) * {level}
Vout drive out 0
Vsource s 0 0
Vbody b 0 0
Xmirror in out s b current_mirror_big

.control
let ratio = 4
let input = 20e-6
op
let error = 100 * (i(Vout) / (ratio * input) - 1)
echo "ratio_err_pct = $&error"
let third = v(supply) / 3
let two_thirds = v(supply) * 2 / 3
set low = $&third
set high = $&two_thirds
alterparam follow = 0
alterparam level = $low
reset
op
let error = 100 * (i(Vout) / (ratio * input) - 1)
echo "ratio_err_low_pct = $&error"
alterparam level = $high
reset
op
let error = 100 * (i(Vout) / (ratio * input) - 1)
echo "ratio_err_high_pct = $&error"
.endc
.end
