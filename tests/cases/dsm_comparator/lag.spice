* made up for the test: a preamp whose output follows the rail that its input's sign picks as a
* first-order lag, with time constant up_lag when rising and down_lag when falling
.param up_lag=1n down_lag=1n
.subckt dsm_preamp INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Btarget target VSS v = 0.5*vdd + 0.5*vdd*tanh(1e4*(v(INP) - v(INN))/(0.5*vdd))
Bcharge VSS OUT i = 1p*(v(target) - v(OUT))/(v(target) > v(OUT) ? up_lag : down_lag)
Cout OUT VSS 1p
.ends dsm_preamp
