* made up for the test: the single-pole OTA of 80 dB and 100 MHz with a second pole at 16 MHz,
* so that the first integrator rings with a period near 28 ns and decays with 20 ns
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Estage stage VSS INP INN 1e4
Rpole stage pole 1k
Cpole pole VSS {1e4/(6.2831853*1k*100meg)}
Rsecond pole second 1k
Csecond second VSS {1/(6.2831853*1k*16meg)}
Eout OUT VSS second VSS 1
.ends dsm_ota
