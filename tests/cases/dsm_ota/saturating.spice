* made up for the test: the single-pole OTA of 80 dB and 100 MHz whose output leaves VCM as
* high_limit tanh(x/high_limit) above it and low_limit tanh(x/low_limit) below it, x being the
* linear output's excursion
.param high_limit=0.5 low_limit=0.5
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Estage stage VSS INP INN 1e4
Rpole stage pole 1k
Cpole pole VSS {1e4/(6.2831853*1k*100meg)}
Bout OUT VSS v = 0.9 + (v(pole) > 0 ? high_limit*tanh(v(pole)/high_limit) : low_limit*tanh(v(pole)/low_limit))
.ends dsm_ota
