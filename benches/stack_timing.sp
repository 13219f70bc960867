* switch_stack_big, extracted: 100 ns at 1.9 GHz and 15 dBm, for the CI time budget
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/extracted/switch_stack_big.spice
.temp 27
.param supply=1.8 amplitude=3.557

Vsupply vdd 0 {supply}
Vsource src 0 sin(0 {amplitude} 1.9e9)
Rsource src d 50
Rload s 0 50
Xstack d s vdd 0 vdd 0 switch_stack_big

.control
set num_threads=1
tran 5p 100n
rusage totaltime
fourier 1.9e9 v(s)
.endc
.end
