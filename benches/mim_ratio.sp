* mim_array_big group capacitances and their ratios to group A

* One group's top plate at a time carries 1 V at 1 MHz; every other port sits at AC ground.
* A group's capacitance is the current into its own bottom plate over 2 pi f, which leaves
* out what its plates have to the other nets and the substrate.
Vtop_a top_a 0 dc {vdd / 2} ac 1
Vtop_b top_b 0 dc {vdd / 2} ac 0
Vtop_c top_c 0 dc {vdd / 2} ac 0
Vbot_a bot_a 0 0
Vbot_b bot_b 0 0
Vbot_c bot_c 0 0
Vdummy dummy 0 0
Xarray top_a bot_a top_b bot_b top_c bot_c dummy mim_array_big

.control
let scale = 1e15 / (2 * pi * 1e6)
ac lin 1 1meg 1meg
alter @Vtop_a[acmag] = 0
alter @Vtop_b[acmag] = 1
ac lin 1 1meg 1meg
alter @Vtop_b[acmag] = 0
alter @Vtop_c[acmag] = 1
ac lin 1 1meg 1meg
let cap_a = mag(ac1.vbot_a#branch) * scale
let cap_b = mag(ac2.vbot_b#branch) * scale
let cap_c = mag(ac3.vbot_c#branch) * scale
let ratio_b = cap_b / cap_a
let ratio_c = cap_c / cap_a
let ratio_err = abs(ratio_b / 2 - 1) * 100
let error_c = abs(ratio_c / 4 - 1) * 100
if error_c > ratio_err
  let ratio_err = error_c
end
echo "cap_a_ff = $&cap_a"
echo "cap_b_ff = $&cap_b"
echo "cap_c_ff = $&cap_c"
echo "ratio_b = $&ratio_b"
echo "ratio_c = $&ratio_c"
echo "ratio_err_pct = $&ratio_err"
.endc
.end
