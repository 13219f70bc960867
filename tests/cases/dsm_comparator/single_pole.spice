* made up for the test: a preamp of gain_db round VDD/2, clipped smoothly towards the rails as
* a tanh, with one pole at pole and an ideal output
.param gain_db=30 pole=50meg
.subckt dsm_preamp INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Bstage stage VSS v = 0.5*vdd + 0.5*vdd*tanh(10**(gain_db/20)*(v(INP) - v(INN))/(0.5*vdd))
Rpole stage pole 1k
Cpole pole VSS {1/(6.2831853*1k*pole)}
Eout OUT VSS pole VSS 1
.ends dsm_preamp
