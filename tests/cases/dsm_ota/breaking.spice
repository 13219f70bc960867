* made up for the test: the single-pole OTA of 80 dB and 100 MHz whose output cannot be solved
* after 30 ns, so that the transient stops short
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Estage stage VSS INP INN 1e4
Rpole stage pole 1k
Cpole pole VSS {1e4/(6.2831853*1k*100meg)}
Bout OUT VSS v = v(pole) + (time > 30e-9 ? sqrt(-1 - time) : 0)
.ends dsm_ota
