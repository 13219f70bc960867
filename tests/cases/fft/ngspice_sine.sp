* fft.py's format case: 0.5 V at 2.03125 MHz (bin 5 of 64) and 0.5 mV at 3.25 MHz (bin 8), 26 MHz samples
V1 a 0 sin(0 0.5 2.03125meg)
V2 b a sin(0 0.5m 3.25meg)
R1 b 0 1k
.control
set wr_singlescale
set numdgt=15
tran 38.4615384615385n 2.46153846153846u 38.4615384615385n 1n
linearize v(b)
wrdata ngspice_sine.txt v(b)
.endc
.end
