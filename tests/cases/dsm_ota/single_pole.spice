* made up for the test: an OTA of gain_db at DC with one pole, crossing unity at fu, and an
* ideal output
.param gain_db=80 fu=100meg
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Estage stage VSS INP INN {10**(gain_db/20)}
Rpole stage pole 1k
Cpole pole VSS {10**(gain_db/20)/(6.2831853*1k*fu)}
Eout OUT VSS pole VSS 1
.ends dsm_ota
