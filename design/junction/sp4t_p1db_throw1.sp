* SP4T throw 1 gain at one input level, extracted switch_stack_big arms
.include setup.sp

.param f0=1.9e9
.param amplitude={sqrt(8*50*10**((level_dbm-30)/10))}
.csparam f0={f0}
.csparam amplitude={amplitude}
.csparam level_dbm={level_dbm}
.csparam settle={settle}
.csparam tau={tau}

* ports
Vsource source 0 sin(0 {amplitude} {f0})
Rsource source rfc 50
Rload1 rf1 0 50
Rload2 rf2 0 50
Rload3 rf3 0 50
Rload4 rf4 0 50
Vdd vdd 0 {vdd}

* throw 1 on
Xs1 rfc rf1 vdd 0 nw_xs1 0 switch_stack_big
Xh1 rf1 0 0 0 nw_xh1 0 switch_stack_big

* throws 2 to 4 grounded
Xs2 rfc rf2 0 0 nw_xs2 0 switch_stack_big
Xh2 rf2 0 vdd 0 nw_xh2 0 switch_stack_big
Xs3 rfc rf3 0 0 nw_xs3 0 switch_stack_big
Xh3 rf3 0 vdd 0 nw_xh3 0 switch_stack_big
Xs4 rfc rf4 0 0 nw_xs4 0 switch_stack_big
Xh4 rf4 0 vdd 0 nw_xh4 0 switch_stack_big

* deep n-well feeds
XRnw_s1 vdd nw_xs1 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRnw_h1 vdd nw_xh1 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRnw_s2 vdd nw_xs2 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRnw_h2 vdd nw_xh2 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRnw_s3 vdd nw_xs3 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRnw_h3 vdd nw_xh3 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRnw_s4 vdd nw_xs4 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435
XRnw_h4 vdd nw_xh4 0 sky130_fd_pr__res_xhigh_po_0p35 l=3.435

.control
set num_threads=1
set arms = ( xs1 xh1 xs2 xh2 xs3 xh3 xs4 xh4 )
set bodies = ( b1__w_0_n1819t0 b2__w_1722_n1819t0 b3__w_3444_n1819t0 )
save v(rfc) v(rf1)
foreach arm $arms
  save v(nw_{$arm})
  foreach body $bodies
    save v({$arm}.{$body})
  end
end

let period = 1/f0
let step = period/40
tran $&step $&settle 0 $&step
fourier $&f0 v(rf1)

* single-bin DFT over whole cycles, at the end and two time constants earlier
linearize
let step = 1/(40*f0)
let cycles = 20
let points = cycles*40
let last = length(time) - 1
let omega = 2*pi*f0
let gain_end = 0
let gain_early = 0
let pass = 0
while pass < 2
  let stop = last - pass*floor(2*tau/step)
  let start = stop - points + 1
  let seg = v(rf1)[start,stop]
  let phase = omega*time[start,stop]
  let re = 2*mean(seg*cos(phase))
  let im = 2*mean(seg*sin(phase))
  let gain = 20*log10(2*sqrt(re*re + im*im)/amplitude)
  if pass = 0
    let gain_end = gain
  else
    let gain_early = gain
  end
  let pass = pass + 1
end

* highest body above its own deep n-well over the last window
let start = last - points + 1
let body_nw_peak = -10
foreach arm $arms
  foreach body $bodies
    let lift = vecmax(v({$arm}.{$body})[start,last] - v(nw_{$arm})[start,last])
    if lift > body_nw_peak
      let body_nw_peak = lift
    end
  end
end
let nw_mean = mean(v(nw_xs1)[start,last])

echo "level_dbm = $&level_dbm"
echo "amplitude = $&amplitude"
echo "gain_db = $&gain_end"
echo "gain_early_db = $&gain_early"
echo "body_nw_peak_v = $&body_nw_peak"
echo "nw_xs1_mean_v = $&nw_mean"
.endc
.end
