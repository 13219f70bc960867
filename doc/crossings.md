# Corner crossings

CI runs each block at its three corners: tt at 1.8 V and 27 C, ss at 1.62 V and 125 C with high resistors and capacitors, and ff at 1.98 V and -40 C with low ones. The process, supply and temperature can also cross the other way. We run those crossings once outside CI and record them here.

## Modulator

The loop's SNDR bench (`benches/dsm_sndr.sp`, 4096 periods after 256, -6 dBFS at 5 cycles) on the joined extractions of the drawn cells, with the switches of `doc/dsm.md` (Switches), at the loop's commit:

    signoff sim --out build/signoff/dsm_cross_ss signoff/dsm.toml sndr --corner ss --at temp=-40
    signoff sim --out build/signoff/dsm_cross_ff signoff/dsm.toml sndr --corner ff --at temp=125 --at vdd=1.62

| point | SNDR | swing (state) | peak with the kicks | second harmonic, its centre bin |
|---|---|---|---|---|
| ss, 1.62 V, -40 C, high R and C | 81.55 dB | 0.268 V | 0.301 V | -101.2 dBc |
| ff, 1.62 V, 125 C, low R and C | 74.91 dB | 0.273 V | 0.322 V | -80.5 dBc |
| tt, 1.8 V, 27 C, for reference | 80.22 dB | 0.265 V | 0.318 V | -85.9 dBc |
| ss, 1.62 V, 125 C | 78.02 dB | 0.276 V | 0.306 V | -84.3 dBc |
| ff, 1.98 V, -40 C | 75.77 dB | 0.281 V | 0.337 V | -81.9 dBc |

The plan's review found that mid-rail switches open at the slow, cold crossing (R9) and asked that the shortest modulator bench land there within 3 dB of its tt SNDR. It lands 1.33 dB above it, because every switch is a low-threshold device sized at that point: the worst switch of the first integrator measures 578 ohm there and the sampling time constant is 1.54 ns against a phase of 17.7 ns. The fast, hot crossing at the low supply is the worst of the five points, 5.3 dB under tt, with its second harmonic at -80.5 dBc. Both crossings keep the swing within 0.40 V. Each run took about 470 CPU-s with six other simulations on the machine.

These figures leave out the OTAs' noise, as the bench does (`doc/dsm.md`, Noise budget).

## Switch

The switch's crossings are not run yet; `study:crossings` stays in `signoff/pending` for them.
