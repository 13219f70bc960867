* trial schematic of the integrator OTA (two-stage Miller), kit devices only; stands in for
* the drawn cell dsm_ota until its layout exists. IBIAS takes 40 uA from the bench.
.subckt dsm_ota INP INN OUT IBIAS VDD VSS
XM1 x1 INN tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=8
XM2 x2 INP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 m=8
XM3 x1 x1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=4
XM4 x2 x1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 m=4
XMbt IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
XM5 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=8
XMbs IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=2
XM7 OUT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 m=40
XM6 OUT x2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 m=24
XCc x2 OUT sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 m=1
.ends dsm_ota
* first integrator's capacitors: S is 4 units and I 16 units of 11 x 11 um (about 0.25 pF each)
.subckt dsm_int1_caps TOP_S BOT_S TOP_I BOT_I DUMMY
XS TOP_S BOT_S sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0 m=4
XI TOP_I BOT_I sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0 m=16
XDUMMY DUMMY DUMMY sky130_fd_pr__cap_mim_m3_1 W=11.0 L=11.0 m=22
.ends dsm_int1_caps
