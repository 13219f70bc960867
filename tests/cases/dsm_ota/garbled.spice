* made up for the test: the single-pole OTA with its pole resistor cut short of a node
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Estage stage VSS INP INN 1e4
Rpole stage
Cpole pole VSS {1e4/(6.2831853*1k*100meg)}
Eout OUT VSS pole VSS 1
.ends dsm_ota
