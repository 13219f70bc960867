* made up for the test: 0.625 mS into 1 pF and 16 Mohm (80 dB), the current clamped at
* up_current into the node and down_current out of it, and an ideal output
.param up_current=100u down_current=20u
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
Rbias IBIAS VSS 10k
Bstage VSS stage i = min(max(0.625m*(v(INP) - v(INN)), -down_current), up_current)
Rstage stage VSS 16meg
Cstage stage VSS 1p
Eout OUT VSS stage VSS 1
.ends dsm_ota
