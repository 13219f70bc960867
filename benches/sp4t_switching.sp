* SP4T switching time: control edges with a 925 MHz carrier, throw 2 to throw 1 and back

* Two transients, each from the operating point of the state that it leaves: throw 1 turns
* on as throw 2 turns off, then throw 1 turns off as throw 2 turns on. The time runs from 50%
* of the control edge to the cycle where RF1's amplitude crosses 90% (turn-on) or 10%
* (turn-off) of its on-state amplitude, read in the last cycles before the turn-off edge.
.param f0=925e6 dbm=0 amplitude={sqrt(8*50*10**((dbm-30)/10))}
.param edge_at=10e-9 rise=100e-12 window=100e-9 max_step=20p
.param turning=1
.csparam f0={f0}
.csparam edge_at={edge_at}
.csparam rise={rise}
.csparam window={window}
.csparam max_step={max_step}
.csparam amplitude={amplitude}

* turning = 1: throw 1 turns on; turning = 0: throw 1 turns off. Every control changes on
* one edge of rise seconds, 10 ns after the carrier starts.
.param from1={(1-turning)*vdd} to1={turning*vdd} from2={turning*vdd} to2={(1-turning)*vdd}
Vc1 c1 0 pwl(0 {from1} {edge_at} {from1} {edge_at+rise} {to1})
Vc1b c1b 0 pwl(0 {vdd-from1} {edge_at} {vdd-from1} {edge_at+rise} {vdd-to1})
Vc2 c2 0 pwl(0 {from2} {edge_at} {from2} {edge_at+rise} {to2})
Vc2b c2b 0 pwl(0 {vdd-from2} {edge_at} {vdd-from2} {edge_at+rise} {vdd-to2})
Vc3 c3 0 0
Vc3b c3b 0 {vdd}
Vc4 c4 0 0
Vc4b c4b 0 {vdd}
Vnw nw 0 {vdd}

Vsource source 0 sin(0 {amplitude} {f0})
Rsource source rfc 50
Rload1 rf1 0 50
Rload2 rf2 0 50
Rload3 rf3 0 50
Rload4 rf4 0 50
Xdut rfc rf1 rf2 rf3 rf4 c1 c2 c3 c4 c1b c2b c3b c4b nw 0 sp4t

.control
set num_threads=1
set polydegree=3
setplot const
let period = 1/f0
let samples = 40
let stop = edge_at + window
let half = edge_at + rise/2
let grid = period/samples
let on_amplitude = 0
let t_on = 0
let t_off = 0
let crossed = 0
let stopped = 0

* turn-off first: its cycles before the edge give the on-state amplitude
foreach turning 0 1
  alterparam turning = $turning
  reset
  save v(rf1)
  tran $&const.grid $&const.stop 0 $&const.max_step
  set raw = $curplot
  if time[length(time) - 1] < 0.999*const.stop
    let const.stopped = const.stopped + 1
  end

  * RF1's amplitude in each whole carrier cycle, on a grid of 40 points a cycle filled by
  * cubic interpolation from the simulated points
  linearize v(rf1)
  set grid_plot = $curplot
  let linearized = interpolate({$raw}.v(rf1))
  let times = time
  let cycles = floor(const.stop/const.period) - 1
  let amplitude_of = vector(cycles)*0
  let middle_of = vector(cycles)*0
  let k = 0
  while k < cycles
    let first = k*const.samples
    let segment = linearized[first,first+const.samples-1]
    let phase = 2*pi*const.f0*times[first,first+const.samples-1]
    let re = 2*mean(segment*cos(phase))
    let im = 2*mean(segment*sin(phase))
    let amplitude_of[k] = sqrt(re*re + im*im)
    let middle_of[k] = (k + 0.5)*const.period
    let k = k + 1
  end

  if $turning = 0
    * on-state amplitude: the mean of the last four whole cycles before the edge
    let before = floor(const.edge_at/const.period)
    let const.on_amplitude = mean(amplitude_of[before-4,before-1])
    let level = 0.1*const.on_amplitude
  else
    let level = 0.9*const.on_amplitude
  end

  * the first cycle after the edge that reaches the level, interpolated between the middles
  * of that cycle and the one before
  let k = ceil(const.half/const.period)
  let found = 0
  while k < cycles
    if found = 0
      let reached = 0
      if $turning = 1
        if amplitude_of[k] >= level
          let reached = 1
        end
      else
        if amplitude_of[k] <= level
          let reached = 1
        end
      end
      if reached = 1
        let found = 1
        let crossing = middle_of[k-1] + (level - amplitude_of[k-1])*(middle_of[k] - middle_of[k-1])/(amplitude_of[k] - amplitude_of[k-1])
        let delay = crossing - const.half
        if $turning = 1
          let const.t_on = delay
        else
          let const.t_off = delay
        end
        let const.crossed = const.crossed + 1
      end
    end
    let k = k + 1
  end
  setplot const
  destroy $grid_plot
  destroy $raw
end

let on_mv = on_amplitude*1e3
echo "on_amplitude_mv = $&on_mv"
if stopped > 0
  echo "switching: no figure, $&stopped transients stopped short"
else
if crossed < 2
  echo "switching: no figure, RF1 did not cross its level on both edges within the window"
else
  let t_on_ns = t_on*1e9
  let t_off_ns = t_off*1e9
  echo "t_on_ns = $&t_on_ns"
  echo "t_off_ns = $&t_off_ns"
  let t_sw_us = max(t_on, t_off)*1e6
  echo "t_sw_us = $&t_sw_us"
end
end
.endc
.end
