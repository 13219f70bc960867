# Cost of the SP4T P1dB short form

We time one short P1dB staircase of the SP4T on two netlists of the same switch: the schematic arms that `pontoon::switch_stack` emits, and Magic's rc extraction of the same two cells. Both runs are at tt, 1.8 V, 27 C, on one ngspice thread, with a 10 ps maximum step and reltol 1e-4.

The series arm is three nfet_01v8 of 30 x 16 um and the shunt arm three of 8 x 15 um, both L 0.15 with 25 kohm gate, body and drain-source resistors. The cells are named `series` and `shunt`. Throw 1 is selected: series arm 1 on (G at vdd) and shunt arm 1 off, while the other series arms are off and their shunt arms on. B is 0 V, VSS is ground, and each arm's NW is fed from vdd through its own res_xhigh_po of 0.35 x 3.435 um (25.08 kohm at tt, 27 C), as in `design/junction`. RFC is driven from a 50 ohm source at 1.9 GHz and RF1 to RF4 end in 50 ohm.

Input power is the available power A^2/(8 x 50). Gain is 20 log10(2 |V(RF1, f0)| / A), read by a single-bin DFT over one carrier cycle. The cycle is taken on a 40-point grid filled by cubic interpolation from the simulated points (ngspice `interpolate` with polydegree 3), because `linearize` alone is linear and reads the fundamental about 0.01 dB low at a 10 ps step. ngspice `fourier` of the last cycle of the run is printed as a check and agrees with the DFT of the top level within 0.00001 dB.

## Time constants

Each is the -3 dB frequency of one network of one arm with D and S grounded (`arm_tau.sp`), taken as 1/(2 pi f). The middle node is driven through D and S together. The schematic netlist has no deep n-well, so its NW node is only the feed resistor.

| network (ns) | schematic | rc |
|---|---|---|
| gate, off series arm | 11.8 | 12.0 |
| gate, off shunt arm | 3.0 | 3.0 |
| body, off series arm | 17.2 | 20.1 |
| body, off shunt arm | 4.5 | 5.6 |
| body, on series arm | 14.8 | 18.0 |
| body, on shunt arm | 3.8 | 5.1 |
| first middle node (n1), off series arm | 23.2 | 26.0 |
| NW through 25 kohm, series arm | none | 13.3 |
| NW through 25 kohm, shunt arm | none | 6.1 |

Both runs use the longest of the two columns, 26.0 ns, so they simulate exactly the same time.

## Staircase

The run starts from the operating point with the small-signal level and settles for 2 time constants. It then holds each of five levels (0, 15, 17, 19 and 21 dBm) for 3 time constants. In whole carrier cycles this is 99 cycles of settling and 149 a level, 844 cycles or 444 ns in all. Every level steps on a zero crossing of the carrier. A level is accepted when the gain of its last cycle agrees within 0.05 dB with the gain of the cycle 99 cycles (2 time constants) earlier. P1dB is interpolated between the two levels around the point where the gain falls 1 dB below the 0 dBm gain, or the top level is printed as a lower bound.

## Results

| level | schematic gain | drift | rc gain | drift |
|---|---|---|---|---|
| 0 dBm | -0.554 dB | 0.000 dB | -1.003 dB | 0.000 dB |
| 15 dBm | -0.562 dB | 0.000 dB | -1.016 dB | -0.002 dB |
| 17 dBm | -0.566 dB | 0.000 dB | -1.078 dB | -0.004 dB |
| 19 dBm | -0.593 dB | -0.001 dB | -1.261 dB | -0.003 dB |
| 21 dBm | -0.779 dB | -0.005 dB | -1.532 dB | -0.005 dB |
| p1db_dbm | > 21 (0.225 dB of compression) | | > 21 (0.529 dB of compression) | |
| CPU | 140.6 s | | 2036.9 s | |

The extracted switch costs 14.5 times the schematic one for the same staircase. Neither compresses by 1 dB at 21 dBm, so both print the top level as a lower bound. The extracted arms compress more (0.53 against 0.23 dB at 21 dBm) and lose 0.45 dB more at small signal.

## Time step and tolerance

With ngspice's default reltol of 1e-3 the staircase does not converge as the step is made smaller. The 10 ps and 5 ps gains differ by up to 0.13 dB (at 19 dBm), and at 2.5 and 1.25 ps the switch appears to compress by 1.2 and 1.0 dB at 21 dBm, against 0.23 dB at 10 ps.

| schematic gain at 15, 17, 19, 21 dBm | reltol 1e-3 | reltol 1e-4 | reltol 1e-5 |
|---|---|---|---|
| 10 ps | -0.569, -0.572, -0.593, -0.780 | -0.562, -0.566, -0.593, -0.779 | |
| 5 ps | -0.587, -0.669, -0.719, -0.819 | -0.562, -0.567, -0.593, -0.775 | |
| 2.5 ps | -0.571, -0.658, -1.066, -1.733 | -0.564, -0.572, -0.621, -0.779 | -0.562, -0.566, -0.593, -0.775 |
| 1.25 ps | -0.565, -0.593, -0.890, -1.538 | | |

The extra compression comes from the floating gates and bodies of the off arms. At 19 dBm and 1.25 ps (`bias_drift.sp`) the gates of an off series arm settle 0.13 V above G and its bodies 0.15 V above B, where at 10 ps they stay within 1 mV. Such an offset needs about 5 uA of steady current through each 25 kohm resistor, and nothing in the model supplies it: the kit's nfet_01v8 draws no gate current at all in an operating point, and its body current stays under 0.1 uA even at 45 mA of drain current. One off device with its gate and body behind 25 kohm shows the same thing alone (`off_device.sp`, `run.sh device`). Its gate mean is 2 mV at 10 and 2.5 ps and 165 mV at 1.25 ps with reltol 1e-3, and within 1 mV at all three steps with reltol 1e-4 or 1e-5. So the offset is a Newton tolerance error, and it grows as the step shrinks. Gear integration shows the same spread.

With reltol 1e-4 the 10 ps and 5 ps gains agree within 0.005 dB at every level, and 2.5 ps with reltol 1e-5 matches both. The 10 ps step is therefore used, with reltol 1e-4, which cost nothing extra (140.6 against 145.6 CPU s on the schematic, 2036.9 against 2315.4 on the extraction). Note that reltol 1e-4 is not enough below 5 ps (at 2.5 ps it still reads 0.03 dB of false compression at 19 dBm, at 1.25 ps the gates still creep by 0.09 V).

The same tolerance matters on the extracted netlist. With reltol 1e-3 it read -1.059 dB at 15 dBm at 10 ps and -1.148 dB at 5 ps, against -1.016 dB with reltol 1e-4. With reltol 1e-4 its 10 ps and 5 ps gains agree within 0.005 dB at every level, and reltol 1e-5 at 10 ps moves them by 0.005 dB at most.

| CPU s of one staircase | schematic | rc |
|---|---|---|
| 10 ps, reltol 1e-4 | 140.6 | 2036.9 |
| 5 ps, reltol 1e-4 | 334.1 | 3413.7 |
| 10 ps, reltol 1e-5 | | 2028.7 |
| 2.5 ps, reltol 1e-5 | 630.4 | |
| 10 ps, reltol 1e-3 | 145.6 | 2315.4 |
| 5 ps, reltol 1e-3 | 329.0 | 3624.5 |
| 2.5 ps, reltol 1e-3 | 564.4 | |
| 1.25 ps, reltol 1e-3 | 1022.8 | |

The `fourier` check cuts the run short of its last grid point, because the run's tiny final step can throw the cubic fit off (it read 171 dB once, in the rc run at reltol 1e-5). The DFT windows end one grid point before each level's end and are not affected.

## How to run

From the project's root, after `export PDK_ROOT=/opt/pdk`:

    design/sp4t_cost/run.sh cells
    design/sp4t_cost/run.sh tau schematic
    design/sp4t_cost/run.sh tau rc
    TAG=reltol1e-4 design/sp4t_cost/run.sh p1db schematic 10
    TAG=reltol1e-4 design/sp4t_cost/run.sh p1db rc 10

`cells` draws both arms with `cells.tcl` in a Magic batch and extracts them with `signoff extract` and `arms.toml` (parasitics "rc") into `build/sp4t_cost/rc`. `p1db` takes the longest time constant of the two `tau` runs (or `TAU_NS`) and the maximum step in ps. Its reltol is 1e-4 unless `OPTIONS` gives other `.options` text (`OPTIONS=` alone gives ngspice's own). Every run writes its folder under `build/sp4t_cost` with its setup, log and CPU seconds, and `p1db.sh FOLDER` prints a run's levels again. Each `p1db` run also writes its 40-point grid as `rf1.txt`, and `cycles.awk` turns that into the gain of every cycle.

The step and tolerance study was made with these calls:

    OPTIONS= design/sp4t_cost/run.sh p1db schematic 10   (and 5, 2.5, 1.25; also rc 10 and 5)
    OPTIONS="method=gear" TAG=gear design/sp4t_cost/run.sh p1db schematic 10   (and 5, 2.5)
    TAG=reltol1e-4 design/sp4t_cost/run.sh p1db schematic 5   (and 2.5; also rc 5)
    OPTIONS="reltol=1e-5" TAG=reltol1e-5 design/sp4t_cost/run.sh p1db schematic 2.5   (also rc 10)
    design/sp4t_cost/run.sh device
    OPTIONS= TAG=default design/sp4t_cost/run.sh drift 19 400 1.25   (and 10)
    TAG=reltol1e-4 design/sp4t_cost/run.sh drift 19 400 1.25

`drift` runs `bias_drift.sp`, one level from the operating point on the schematic arms, and `drift.awk` prints the mean of each gate, body and middle node of four arms over every 10 cycles.
