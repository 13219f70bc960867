* SP4T throw 1 P1dB staircase at 1.9 GHz, the whole sp4t cell
.include setup.sp

.param f0=1.9e9 period={1/f0}
.param level0=0 level1=15 level2=17 level3=19 level4=21
.param amplitude0={sqrt(8*50*10**((level0-30)/10))}
.param amplitude1={sqrt(8*50*10**((level1-30)/10))}
.param amplitude2={sqrt(8*50*10**((level2-30)/10))}
.param amplitude3={sqrt(8*50*10**((level3-30)/10))}
.param amplitude4={sqrt(8*50*10**((level4-30)/10))}
.param start1={period*(settle_cycles + hold_cycles)}
.param start2={start1 + period*hold_cycles}
.param start3={start2 + period*hold_cycles}
.param start4={start3 + period*hold_cycles}
.param stop={start4 + period*hold_cycles}
.param edge=1e-12
.csparam f0={f0}
.csparam stop={stop}
.csparam max_step={max_step}
.csparam settle_cycles={settle_cycles}
.csparam hold_cycles={hold_cycles}
.csparam drift_cycles={drift_cycles}
.csparam level0={level0}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}
.csparam level4={level4}
.csparam amplitude0={amplitude0}
.csparam amplitude1={amplitude1}
.csparam amplitude2={amplitude2}
.csparam amplitude3={amplitude3}
.csparam amplitude4={amplitude4}

* staircase source; every step falls on a zero crossing of the carrier
Venvelope envelope 0 pwl(0 {amplitude0} {start1} {amplitude0} {start1+edge} {amplitude1}
+ {start2} {amplitude1} {start2+edge} {amplitude2} {start3} {amplitude2} {start3+edge} {amplitude3}
+ {start4} {amplitude3} {start4+edge} {amplitude4})
Bsource source 0 v = v(envelope)*sin(2*pi*f0*time)

* ports
Rsource source rfc 50
Rload1 rf1 0 50
Rload2 rf2 0 50
Rload3 rf3 0 50
Rload4 rf4 0 50
Vdd vdd 0 {vdd}

* throw 1 on, throws 2 to 4 grounded; NW from vdd
Xdut rfc rf1 rf2 rf3 rf4 vdd 0 0 0 0 vdd vdd vdd vdd 0 sp4t

.control
set num_threads=1
set polydegree=3
set fourgridsize=400
save v(rf1) v(rfc)

let period = 1/f0
let grid = period/40
tran $&grid $&stop 0 $&max_step
rusage time
set raw = $curplot

* fourier check of the top level, cut short of the run's last points, whose tiny final
* step can throw the cubic fit off
let cut-tstart = stop - 2*period
let cut-tstop = stop - grid
cutout v(rf1)
fourier $&f0 v(rf1)
let fourier_gain = 20*log10(2*fourier11[1][1]/amplitude4)
echo "fourier_gain_db = $&fourier_gain"
setplot $raw

* The 40-point grid is filled by cubic interpolation from the simulated points,
* because linearize alone is linear and reads the fundamental 0.01 dB low at 10 ps.
linearize v(rf1)
let rf1 = interpolate({$raw}.v(rf1))
wrdata rf1.txt rf1

* single-bin DFT of one cycle ending at each level's end and two time constants earlier
let levels = vector(5)
let amplitudes = vector(5)
let levels[0] = level0
let levels[1] = level1
let levels[2] = level2
let levels[3] = level3
let levels[4] = level4
let amplitudes[0] = amplitude0
let amplitudes[1] = amplitude1
let amplitudes[2] = amplitude2
let amplitudes[3] = amplitude3
let amplitudes[4] = amplitude4
let omega = 2*pi*f0
let level = 0
while level < 5
  let end_cycle = settle_cycles + (level + 1)*hold_cycles
  let pass = 0
  while pass < 2
    let last = 40*(end_cycle - pass*drift_cycles) - 1
    let first = last - 39
    let seg = rf1[first,last]
    let phase = omega*time[first,last]
    let re = 2*mean(seg*cos(phase))
    let im = 2*mean(seg*sin(phase))
    let gain = 20*log10(2*sqrt(re*re + im*im)/amplitudes[level])
    if pass = 0
      let gain_last = gain
    else
      let gain_early = gain
    end
    let pass = pass + 1
  end
  let dbm = levels[level]
  echo "level_dbm = $&dbm gain_db = $&gain_last gain_early_db = $&gain_early"
  let level = level + 1
end
.endc
.end
