* made up for the test: an ideal comparator of gain 1e5 with an input offset of vos, its output
* swinging from rail to rail as a tanh
.param vos=0
.subckt dsm_preamp INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Bout OUT VSS v = 0.5*vdd + 0.5*vdd*tanh(1e5*(v(INP) - v(INN) - vos)/(0.5*vdd))
.ends dsm_preamp
