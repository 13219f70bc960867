* made up for the test: a preamp whose output stays at VSS (rail=0) or VDD (rail=1) whatever
* its input
.param rail=0
.subckt dsm_preamp INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Bout OUT VSS v = rail*vdd
.ends dsm_preamp
