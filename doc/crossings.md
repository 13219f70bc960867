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

Every bench of the switch on the reduced netlist of `signoff/sp4t.toml`, with its `[spice]` options, at the loop's commit. The process corners with the resistors and capacitors at the other extreme are corners of an own configuration that CI does not run (`signoff/sp4t_crossings.toml`), each at -40, 27 and 125 C:

    signoff sim signoff/sp4t_crossings.toml sp p1db switching iip3 --corner ss_low_rc,ff_high_rc
    signoff sim --out build/signoff/sp4t_cross_cold signoff/sp4t.toml sp p1db switching iip3 --corner ss --at temp=-40
    signoff sim --out build/signoff/sp4t_cross_hot signoff/sp4t.toml sp p1db switching iip3 --corner ff --at temp=125 --at vdd=1.62

| point | insertion loss | isolation | S11 | P1dB | switching | IIP3 |
|---|---|---|---|---|---|---|
| ss, 1.62 V, low R and C, -40 / 27 / 125 C | 1.140 / 1.257 / 1.430 dB | 24.07 / 23.49 / 22.74 dB | -12.23 / -12.06 / -11.74 dB | 17 dBm or more | 16.3 / 17.5 / 19.3 ns | 42.9 dBm (125 C) |
| ff, 1.98 V, high R and C, -40 / 27 / 125 C | 0.919 / 1.076 / 1.237 dB | 25.12 / 24.41 / 23.70 dB | -12.73 / -12.55 / -12.28 dB | 17 dBm or more | 28.6 / 30.4 / 33.4 ns | 48.6 dBm (-40 C) |
| ss, 1.62 V, high R and C, -40 C | 1.108 dB | 24.02 dB | -12.17 dB | 17 dBm or more | 21.9 ns | not run |
| ff, 1.62 V, low R and C, 125 C | 1.323 dB | 23.67 dB | -12.29 dB | 17 dBm or more | 20.9 ns | not run |
| row | at most 1.5 dB | at least 20 dB | at most -10 dB | at least 15 dBm | at most 2 us | stretch, at least 24 dBm |

Every binding row holds at every crossing. The loss is worst at ss with the low resistor corner, 1.430 dB at 125 C against 1.397 dB at CI's ss corner, 0.07 dB from the row: the low corner's bias resistors (res_xhigh_po) load the arms more, as the bias study found (R16). The reduced netlist keeps its wiring at the high resistor corner at every point, so the wiring's own low corner is not in these figures. P1dB prints its top level of 17 dBm as a lower bound everywhere, as in CI. At the two temperature crossings we stopped the runs before IIP3 and our own P1dB target row (levels to 23 dBm) had finished, to free the machine for the CI run; the stretch row's IIP3 was run at the two resistor crossings only. The switching time grows at ff with the high corner, where the bias resistors are larger, to 33.4 ns.
