* made up for the test: an OTA whose output stays near VCM, with a gain of 0.001
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Bout OUT VSS v = 0.9 + 1m*(v(INP) - v(INN))
.ends dsm_ota
