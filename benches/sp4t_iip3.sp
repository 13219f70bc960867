* SP4T two-tone IIP3 on throw 1: tones 20 MHz apart at 1.88 and 1.90 GHz, two levels

* Each tone's level is its available power, A^2/(8 x 50). Both tones and their third-order
* products at 1.86 and 1.92 GHz are whole harmonics of 20 MHz, so one 50 ns window of the
* settled output holds each exactly. Each level settles for whole windows of at least
* 2 settle_ns before its own. At 3 and 9 dBm the bodies and gates hardly move: 50 and 150 ns
* of settling gave the same intercept within 0.01 dB at tt, 27 C. At 6 and 12 dBm (18 dBm at
* the peaks of the envelope) the products rose 6:1, and at 0 dBm they sank into the
* simulation's floor near -90 dBc.
.param f1=1.88e9 f2=1.90e9 spacing={f2-f1} dbm0=3 dbm1=9 settle_ns=25 max_step=10p
.param a0={sqrt(8*50*10**((dbm0-30)/10))} a1={sqrt(8*50*10**((dbm1-30)/10))}
* a level lasts whole windows, so that the step falls on a common zero crossing of the tones
.param window={1/spacing} hold={(ceil(2*settle_ns*1e-9/window) + 1)*window} edge=1e-12
.csparam f1={f1}
.csparam f2={f2}
.csparam spacing={spacing}
.csparam window={window}
.csparam hold={hold}
.csparam max_step={max_step}
.csparam a0={a0}
.csparam a1={a1}

* two equal tones stepping from the first level to the second on a common zero crossing
Venvelope envelope 0 pwl(0 {a0} {hold} {a0} {hold+edge} {a1})
Bsource source 0 v = v(envelope)*(sin(2*pi*f1*time) + sin(2*pi*f2*time))

Rsource source rfc 50
Rload1 rf1 0 50
Rload2 rf2 0 50
Rload3 rf3 0 50
Rload4 rf4 0 50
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

.control
set num_threads=1
set polydegree=3
setplot const
let reached = 0
let stop = 2*hold
let grid = 10e-12
let samples = floor(window/grid + 0.5)
save v(rf1)
tran $&grid $&stop 0 $&max_step
set raw = $curplot
let const.reached = time[length(time) - 1]
linearize v(rf1)
set grid_plot = $curplot
let rf1 = interpolate({$raw}.v(rf1))
setplot const

* single-bin DFT of each level's last window at the tones and the products, each a whole
* harmonic of the spacing; powers into 50 ohm in dBm
let amplitudes = vector(2)
let amplitudes[0] = a0
let amplitudes[1] = a1
let inputs = vector(2)
let fundamentals = vector(2)
let products = vector(2)
let harmonics = vector(4)
let harmonics[0] = floor((2*f1 - f2)/spacing + 0.5)
let harmonics[1] = floor(f1/spacing + 0.5)
let harmonics[2] = floor(f2/spacing + 0.5)
let harmonics[3] = floor((2*f2 - f1)/spacing + 0.5)
let powers = vector(4)
let level = 0
while level < 2
  let last = floor((level + 1)*hold/grid + 0.5) - 1
  let first = last - samples + 1
  setplot $grid_plot
  let segment = rf1[first,last]
  let times = time[first,last]
  setplot const
  let h = 0
  while h < 4
    let omega = 2*pi*harmonics[h]*spacing
    let re = 2*mean({$grid_plot}.segment*cos(omega*{$grid_plot}.times))
    let im = 2*mean({$grid_plot}.segment*sin(omega*{$grid_plot}.times))
    let powers[h] = 10*log10((re*re + im*im)/(2*50)) + 30
    let h = h + 1
  end
  let inputs[level] = 10*log10(amplitudes[level]^2/(8*50)) + 30
  let fundamentals[level] = (powers[1] + powers[2])/2
  let products[level] = (powers[0] + powers[3])/2
  let pin = inputs[level]
  let pout = fundamentals[level]
  let pim = products[level]
  echo "level $&level: $&pin dBm a tone, $&pout dBm out a tone, $&pim dBm a third-order product"
  let level = level + 1
end

* the tones must rise 1:1 and the products 3:1 between the two levels
let rise = inputs[1] - inputs[0]
let fundamental_slope = (fundamentals[1] - fundamentals[0])/rise
let product_slope = (products[1] - products[0])/rise
echo "fundamental_slope = $&fundamental_slope"
echo "product_slope = $&product_slope"
let off_slope = 0
if abs(fundamental_slope - 1) > 0.1
  let off_slope = 1
end
if abs(product_slope - 3) > 0.3
  let off_slope = 1
end
if reached < 0.999*stop
  echo "iip3: no figure, the transient stopped short"
else
if off_slope > 0
  echo "iip3: no figure, the slopes are not 1:1 and 3:1 within 0.1 and 0.3"
else
  let iip3_dbm = inputs[1] + (fundamentals[1] - products[1])/2
  let iip3_low = inputs[0] + (fundamentals[0] - products[0])/2
  echo "iip3_low_dbm = $&iip3_low"
  echo "iip3_dbm = $&iip3_dbm"
end
end
.endc
.end
