* made up for the test: the comparator with its bias resistor cut short of a node
.subckt dsm_preamp INP INN OUT IBIAS VDD VSS
Rbias IBIAS
Bout OUT VSS v = 0.5*vdd + 0.5*vdd*tanh(1e5*(v(INP) - v(INN))/(0.5*vdd))
.ends dsm_preamp
