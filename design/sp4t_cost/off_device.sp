* One off nfet_01v8 of 30 x 16 um with gate and body behind 25 kohm, drain and source driven in antiphase
.include setup.sp

.param amplitude=0.6
Vdrain d 0 sin(0 {amplitude} 1.9e9)
Vsource s 0 sin(0 {-amplitude} 1.9e9)
XM d g s b sky130_fd_pr__nfet_01v8 W=16 L=0.15 m=30
XRgate 0 g b sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRbody 0 b b sky130_fd_pr__res_xhigh_po_0p35 l=3.435

.control
set num_threads=1
foreach tolerance 1e-3 1e-4 1e-5
  option reltol=$tolerance
  foreach step 10e-12 2.5e-12 1.25e-12
    tran 26.3157894737e-12 80e-9 0 $step
    meas tran gate_mean avg v(g) from=70e-9 to=80e-9
    meas tran body_mean avg v(b) from=70e-9 to=80e-9
    echo "reltol $tolerance step $step gate_mean_v = $&gate_mean body_mean_v = $&body_mean"
  end
end
.endc
.end
