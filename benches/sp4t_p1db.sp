* SP4T input P1dB at 1.9 GHz on throw 1: one transient staircase, gain from fourier of settled cycles

* Levels are the available power of the 50 ohm source, A^2/(8 x 50) for an amplitude A; the
* first is the small-signal reference. Its last window is held to the window two bias time
* constants earlier (measured below at this corner), so it lasts two of them and the window;
* every later level settles for settle_taus of them first, since a step of 15 dB moves the
* floating bodies and gates.
.param f0=1.9e9 levels=3 window_cycles=5 settle_taus=3 first_cycles=200 hold_cycles=200 max_step=10p
.param dbm0=0 dbm1=15 dbm2=17 dbm3=19 dbm4=21
.param a0={sqrt(8*50*10**((dbm0-30)/10))} a1={sqrt(8*50*10**((dbm1-30)/10))}
.param a2={sqrt(8*50*10**((dbm2-30)/10))} a3={sqrt(8*50*10**((dbm3-30)/10))}
.param a4={sqrt(8*50*10**((dbm4-30)/10))}
.param period={1/f0} first={first_cycles/f0} hold={hold_cycles/f0} edge=1e-12
.csparam f0={f0}
.csparam levels={levels}
.csparam window_cycles={window_cycles}
.csparam settle_taus={settle_taus}
.csparam max_step={max_step}
.csparam a0={a0}
.csparam a1={a1}
.csparam a2={a2}
.csparam a3={a3}
.csparam a4={a4}

* staircase source; every step falls on a zero crossing of the carrier
Venvelope envelope 0 pwl(0 {a0} {first} {a0} {first+edge} {a1} {first+hold} {a1} {first+hold+edge} {a2}
+ {first+2*hold} {a2} {first+2*hold+edge} {a3} {first+3*hold} {a3} {first+3*hold+edge} {a4})
Bsource source 0 v = v(envelope)*sin(2*pi*f0*time)

* ports
Rsource source rfc 50
Rload1 rf1 0 50
Rload2 rf2 0 50
Rload3 rf3 0 50
Rload4 rf4 0 50

* throw 1 on, throws 2 to 4 grounded
Vc1 c1 0 {vdd}
Vc1b c1b 0 0
Vc2 c2 0 0
Vc2b c2b 0 {vdd}
Vc3 c3 0 0
Vc3b c3b 0 {vdd}
Vc4 c4 0 0
Vc4b c4b 0 {vdd}
Vnw nw 0 {vdd}
Xdut rfc rf1 rf2 rf3 rf4 c1 c2 c3 c4 c1b c2b c3b c4b nw 0 sp4t

* AC currents into the floating nodes of an off and an on series arm and an off shunt arm;
* each node's impedance falls 3 dB at its bias pole. Every node here is in a stack of two
* too, so that the stack fault gives a figure. The last middle node of a stack of three, n2,
* is left out: its pole was within 3% of n1's at ss, 125 C.
Itau1 0 xdut.xseries2.g1 dc 0 ac 0
Itau2 0 xdut.xseries2.b1 dc 0 ac 0
Itau3 0 xdut.xseries2.b2 dc 0 ac 0
Itau4 0 xdut.xseries2.n1 dc 0 ac 0
Itau5 0 xdut.xseries1.g1 dc 0 ac 0
Itau6 0 xdut.xseries1.b1 dc 0 ac 0
Itau7 0 xdut.xshunt1.b1 dc 0 ac 0

.control
set num_threads=1
set nfreqs=12
set fourgridsize=1000
set polydegree=3
setplot const
let tau = 0
let reached = 0
let missing = 0
let calls = 0

foreach probe 1 2 3 4 5 6 7
  alter itau{$probe} ac = 1
  ac dec 20 1e5 1e10
  let z = mag(v(xdut.xseries2.g1))
  if $probe = 2
    let z = mag(v(xdut.xseries2.b1))
  end
  if $probe = 3
    let z = mag(v(xdut.xseries2.b2))
  end
  if $probe = 4
    let z = mag(v(xdut.xseries2.n1))
  end
  if $probe = 5
    let z = mag(v(xdut.xseries1.g1))
  end
  if $probe = 6
    let z = mag(v(xdut.xseries1.b1))
  end
  if $probe = 7
    let z = mag(v(xdut.xshunt1.b1))
  end
  let below = z - z[0]/sqrt(2)
  let pole = 0
  meas ac pole when below=0 fall=1
  if pole > 0
    let node_tau = 1/(2*pi*pole)
    if node_tau > const.tau
      let const.tau = node_tau
    end
    let ns = node_tau*1e9
    echo "bias pole of probe $probe: $&ns ns"
  else
    let const.missing = const.missing + 1
    echo "bias pole of probe $probe: none found"
  end
  alter itau{$probe} ac = 0
  destroy
end

* the first level holds two time constants and the window, the others settle_taus and the
* window, each with two cycles more
setplot const
let period = 1/f0
let first_cycles = ceil(2*tau/period) + window_cycles + 2
let hold_cycles = ceil(settle_taus*tau/period) + window_cycles + 2
alterparam first_cycles = $&first_cycles
alterparam hold_cycles = $&hold_cycles
reset
let stop = (first_cycles + (levels - 1)*hold_cycles)*period
let grid = period/40
let tau_ns = tau*1e9
echo "tau_ns = $&tau_ns"
echo "first_cycles = $&first_cycles"
echo "hold_cycles = $&hold_cycles"

save v(rf1)
tran $&grid $&stop 0 $&max_step
set raw = $curplot
let const.reached = time[length(time) - 1]
setplot const
let amplitudes = vector(5)
let amplitudes[0] = a0
let amplitudes[1] = a1
let amplitudes[2] = a2
let amplitudes[3] = a3
let amplitudes[4] = a4
let powers = vector(5)
let gains = vector(5)
let window = window_cycles*period
let fundamental = f0/window_cycles
let magnitude = 0
let back = ceil(2*tau/period)*period
let unsettled = 0

* the gain of each level's last window, and of the window two time constants earlier. The
* windows end a cycle before the level does, away from the tiny steps round the next step of
* the source, where the cubic interpolation of the fourier grid once read 143 dB.
let level = 0
while level < levels
  let end_time = (first_cycles + level*hold_cycles)*period
  let pass = 0
  while pass < 2
    let calls = calls + 1
    set call = "$&calls"
    set cycles = "$&window_cycles"
    let cut_start = end_time - period - pass*back - window - period/20
    let cut_stop = end_time - period - pass*back
    setplot $raw
    let cut-tstart = const.cut_start
    let cut-tstop = const.cut_stop
    cutout v(rf1)
    fourier $&const.fundamental v(rf1)
    let const.magnitude = fourier{$call}1[1][$cycles]
    setplot const
    let gain = 20*log10(2*magnitude/amplitudes[level])
    if pass = 0
      let gain_late = gain
    else
      let gain_early = gain
    end
    let pass = pass + 1
  end
  let powers[level] = 10*log10(amplitudes[level]^2/(8*50)) + 30
  let gains[level] = gain_late
  let drift = gain_late - gain_early
  let dbm = powers[level]
  echo "level $&level: $&dbm dBm available, gain $&gain_late dB, $&drift dB against two time constants earlier"
  if abs(drift) > 0.05
    let unsettled = unsettled + 1
    echo "level $&level is not settled within 0.05 dB"
  end
  let level = level + 1
end

* P1dB where the gain first falls 1 dB below the first level's, or the top level as a bound
let ss_gain_db = gains[0]
echo "ss_gain_db = $&ss_gain_db"
let target = gains[0] - 1
let found = 0
let level = 1
while level < levels
  if found = 0
    if gains[level] <= target
      let p1db = powers[level-1] + (target - gains[level-1])*(powers[level] - powers[level-1])/(gains[level] - gains[level-1])
      let found = 1
    end
  end
  let level = level + 1
end
if reached < 0.999*stop
  let reached_ns = reached*1e9
  echo "p1db: no figure, the transient stopped at $&reached_ns ns"
else
if missing > 0
  echo "p1db: no figure, $&missing bias poles were not found"
else
if unsettled > 0
  echo "p1db: no figure, $&unsettled levels did not settle"
else
  if found = 1
    echo "p1db_dbm = $&p1db"
  else
    let top = powers[levels-1]
    let p1db_dbm = top
    let fall = gains[0] - gains[levels-1]
    echo "p1db_dbm = $&top"
    echo "p1db: a lower bound, the gain fell $&fall dB by the top level"
  end
end
end
end
.endc
.end
