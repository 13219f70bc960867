# CI time

CI must end within 60 minutes on a two-core machine. We plan its total CPU time to 90 minutes and hold its wall time on the eight-core machine under 20 minutes. Every figure below was measured on the eight-core development machine (AMD EPYC, `nproc` 8) on 2026-12-20 and 2026-12-21, with other jobs sharing the cores, so wall times are upper bounds.

## CI stages

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit e55beaf (the loop, its records and the switch's LEF), with no `build/`, on two of the eight cores of the machine of 2026-12-21 (Intel Xeon at 2.0 GHz), timed by the `time:` lines that the Makefile prints and by `/usr/bin/time` around the whole run. Nothing else of ours ran for its first 53 minutes; from then on a second CI run of commit 37717cb ran on two other cores.

| stage | wall | CPU |
|---|---|---|
| `make layout` (43 cells), GDS, LEF, schematics, joined netlists (4.6 s of them) | under 30 s | |
| `make reduced`: three rc extractions of the switch, three at a time, and the reduction | 152.1 s | 285.2 s |
| `tclsh tests/run.tcl` (310 tests) | 211.9 s | 211.8 s |
| `make ring-check`, `make centroid-check`, `make agreement` | 22.8 s | 22.8 s |
| `signoff run signoff/primitives.toml`, with the modulator's run beside it | 222.3 s | 208.7 s |
| `signoff run signoff/sp4t.toml` (spec 3797 s, faults 557 s), with the modulator's run beside it for its first 30 minutes | 4355.9 s | 6856.5 s |
| `signoff run signoff/dsm.toml` (spec 1769 s: three loop runs, the OTA, the preamp and 30 offset samples), beside the other two | 1770.3 s | 1753.0 s |
| `make worst-corner`, `make ideal-check` | under 5 s | |
| whole `.ci/run` | 4975.9 s | 9349.1 s |

The run passed (310 tests, `SIGNOFF PASS` for all three configurations, the ideal-loop check), but took 82.9 minutes of wall and 155.8 CPU minutes: over the 60-minute limit and the 90-minute plan. The switch's sign-off alone took 114.3 CPU minutes, against 61.2 at commit 293840f on the AMD machine of 2026-12-20. The same stages that ran alone here before the sign-offs (the reduction, the tests) took 1.4 times their CPU on the AMD machine, so most of the switch's growth is this machine's speed and the rest the modulator's and the second CI run's company. The modulator adds 29.2 CPU minutes, against its 22.

Commit 37717cb runs `make -j2 test`, so that the modulator's sign-off starts once its cells are joined and runs beside the reduction and the tests, where one core sat idle; its clean-clone run was still going when this was written, beside nothing else from minute 31. Even packed perfectly, 155.8 CPU minutes on two cores is 78 minutes of wall, so CI does not fit in 60 minutes on this machine until the switch or the loop costs less (`misses:ci_time` in `signoff/pending`). The levers we see: the switch's P1dB staircase at nine points (about 20 of the switch's CPU minutes on the AMD machine), the two fault builds that redo three extractions each, and the loop's run at about 580 CPU-s a corner, of which reltol 2e-3 would save about 14%.

Earlier clean-clone runs, all on the AMD machine: 2161.2 s of wall and 66.1 CPU minutes for 13391b8 (the switch's transient rows), 2541.9 s and 74.1 CPU minutes for 293840f (the OTA, with other runs of ours sharing the machine). Before those: 553.6 s and 931.5 CPU-s for c2311b4, 83 s for the 14 cells of d3e1b25, 156 s with the pair and mirror (1ceb6d7), 178 s with the MiM array (8b7b8fa), 180 s for 2d0a39c, 273 s for a7b45a3 (the honest view), 334 s for 31618d8 (the schematic, the sp bench and the worst-corner report, before the layout), 1771 s for 6d7e207 (the layout on Magic's network), 995 s for 723da68 (the tap rings' contact loops, with other runs of ours on the other cores) and 482.7 s for 219874d. A clean-clone run of 1606d8c (the agreement repair) passed on 2026-12-21 in 4905 s with up to eight simulations of ours on the other cores, so its times are not a measure.

The tests are serial. Most of their time is Magic starting for each batch run and ngspice loading the kit's combined library for each deck. Three of them extract with signoff or run ngspice decks of the switch's arm.

Outside CI, `make random-sets` took 60 to 130 s for 16 sets of each of the first three primitives, and about 400 s for 16 switch stacks with body taps of up to 160 fingers, most of it in Magic's DRC. `tools/random_sets.tcl 515151 10` took 14 s in Magic and 644 s in signoff for 60 sets of all six primitives.

## The switch's runs in CI

Every run that `signoff` and our own checks make for the switch, at commit 48410d9. CPU figures of one run were timed alone on one core, with `reltol=1e-4` and KLU as `[spice] options` gives them; the totals are from the clean-clone run of 13391b8 above.

| run | count | CPU each | CPU |
|---|---|---|---|
| rc extraction for the reduction (`signoff/sp4t_magic.toml`, three temperatures) | 3 | about 65 s | 199 s with the reduction (6 s) |
| DRC, LVS, and Magic's extraction that signoff holds the reduced netlist's capacitance to | 1 each | 37, 18 and 15 s of wall | |
| sp on the reduced netlist (nine points and the stretch row's three corners) | 12 | about 2.5 s | 30 s |
| P1dB staircase, 0, 15 and 17 dBm, at the nine points | 9 | 104 to 164 s | about 20 min |
| our P1dB target, levels to 23 dBm, ff, 1.98 V, 125 C | 1 | 187 s | 3 min |
| switching time, both edges | 9 | 60 to 68 s | about 9.5 min |
| IIP3 short form, three corners | 3 | 163 to 168 s | 8.3 min |
| agreement: sp on the reduced netlist and on Magic's network at ss, 1.62 V, 125 C | 1 each | 2.5 s and 11 s | 14 s |
| coupling comparison, and the coupling fault's two runs of it | 3 | under 1 s | 2 s |
| faults re-running their sp row on the patched copy (width, two port swaps, dB sign) | 36 | 2.5 s | 1.5 min |
| width and stack faults' builds: layout, schematic, three extractions, reduction | 2 | about 200 s | 6.7 min |
| stack fault's run of the target row on its copy | 1 | about 190 s | 3 min |
| switch's share of the whole run (spec 1448 s and faults 397 s of wall on two cores) | | | 58.2 min |

The spec step's 34 runs took about 2860 CPU-s and the faults' about 600. The switch is therefore 8 minutes over its 50-minute share of the plan below. Dropping the P1dB staircase to six points (the three temperatures at ss and at ff, where both the loss and the compression are worst) would save about 7 CPU minutes; we kept the nine points, because the 15 dBm row is binding at each of them, and spent the modulator's spare instead.

| part of CI | plan | measured at 13391b8 |
|---|---|---|
| build, own tests, ring and centroid checks | 8 minutes | 3.5 minutes |
| agreement and primitives sign-off | 5 minutes | 2.8 minutes |
| switch: reduction and sign-off | 50 minutes | 58.2 minutes |
| modulator sign-off | 22 minutes | 6.1 to 7.6 minutes (OTA, preamp, offset), not yet run in a clean clone; 29.2 minutes with the loop at e55beaf, on the Xeon machine |
| spare | 5 minutes | |
| all of CI | 90 minutes | 66.1 minutes |

One five-level P1dB staircase on the reduced netlist of commit c2311b4 (0, 15, 17, 19, 21 dBm, 444 ns, 10 ps step, reltol 1e-4, tt, 27 C, `TAU_NS=26.0 design/sp4t_cost/run.sh top NETLIST`) took 831.1 CPU-s, against 144.8 on the schematic switch and 2037 on Magic's rc arms. Two changes brought a staircase of three levels down to 104 to 164 s: the reduced netlist of 48410d9 takes runs of six fingers as one instance (168 instances in place of 492), and KLU solves it in about half the time of ngspice's own sparse solver with the same figures. The full-form IIP3 (1 MHz spacing, 4 us, tt, 27 C) took 2319 CPU-s and runs outside CI.

## The modulator's runs

`signoff run signoff/dsm.toml` with the integrator OTA: DRC, LVS and the "c" extraction of three cells in about 16 s, and one run of `benches/dsm_ota.sp` at each corner, which took 59, 48 and 76 CPU-s at tt, ss and ff timed alone on one core (the settling transient each way, the gain, the unity-gain sweep and the output-range sweep of up to 180 one-point AC runs). The whole run took 87 s of wall and 3.6 CPU minutes on the eight-core machine.

With the comparator the run adds `benches/dsm_preamp.sp` at the three corners and three temperatures (9.0 CPU-s a run at ss, 125 C) and `benches/dsm_offset.sp` as 30 Monte Carlo samples at tt (6.3 CPU-s a sample, twelve short transients each), about 4.5 CPU minutes more. The whole `signoff run signoff/dsm.toml` then took 125 s of wall and 6.1 CPU minutes on six cores of the eight-core machine. The tests add `dsm_offset_planted_5mv` (six samples on the preamp's schematic netlist, 10 s) and the made-up preamps of `tests/test_dsm_comparator.tcl`.

The loop's SNDR bench was first planned from one 100-period transient of the first integrator, `design/dsm_ota/integrator.sh CORNER NETLIST...` (the OTA, the first array, kit-device switches, ideal clocks and comparator, 50 ps maximum step, one thread):

| netlist | corner | CPU for 100 periods |
|---|---|---|
| schematic cells (`build/netlist/dsm_ota.spice`, `dsm_int1_caps.spice`) | tt, 1.8 V, 27 C | 16.6 s |
| signoff's extraction of the drawn cells (`signoff extract`) | tt, 1.8 V, 27 C | 77.4 s |
| the same | ss, 1.62 V, 125 C | 62.9 s |

Magic's extraction writes one transistor a finger, 4.7 times the schematic's cost. The loop's issue cut that cost first: `signoff/dsm.toml` now simulates the extraction with each device's fingers joined (`make joined`), which brings a time point of the whole loop (two OTAs, the preamp, 20 switches) from about 6 ms to about 0.7 ms, and the whole `signoff run signoff/dsm.toml` without the loop from 6.1 CPU minutes to 102 CPU-s (55 s of wall on two cores, with other runs of ours on the machine).

### The loop

Every figure below was measured on the eight-core machine of 2026-12-21 (Intel Xeon at 2.0 GHz), which replaced the AMD machine of the earlier figures, with other simulations of ours running beside, so CPU seconds are upper bounds: the switch's sign-off, run beside six of our simulations, took twice its CPU time alone.

| run | CPU each |
|---|---|
| SNDR bench, 4096 periods after 256, one corner (three at once on three cores, `signoff sim`) | about 525 s (1576 s for three, 553 s of wall) |
| the same at a crossing, with six other simulations on the machine | about 470 s |
| full form, 16384 periods, one level (five at once, with other runs) | about 2025 s |
| first drawing of the loop, hand deck with bare 100 ps bridge ramps and rising delays, tt and ss | 922 and 965 s (two at once) |

Most of a loop run's time points fall within 2 ns of the switches' edges. On 64 periods the gates' 1 kohm and 100 fF edges took 28% of the points away, the delayed phases rising with their phases and ten times the default charge tolerance 37% more; KLU and a slower bridge ramp saved nothing, and reltol 2e-3 a further 14%, which we did not take. The bench's CPU at the three corners in CI is in the table of CI stages.

## One transient on the extracted arm

This is the figure that the switch's CI budget is planned from (design review R1). Run: `make timing`, which extracts `switch_stack_big` with `signoff extract` (parasitics "rc") and runs `benches/stack_timing.sp` on one thread: the stack in series between a 50 ohm source and a 50 ohm load, on, at tt and 27 C, 100 ns at 1.9 GHz and 15 dBm.

| extraction of switch_stack_big | maximum step | CPU for 100 ns | CPU a simulated ns |
|---|---|---|---|
| rc, with met2 straps (as committed) | 5 ps | 38.0 s | 0.38 s |
| rc, with met2 straps | 10 ps | 22.0 s | 0.22 s |
| c only, with met2 straps | 5 ps | 17.2 s | 0.17 s |
| rc, before the met2 straps | 5 ps | 24.3 s | 0.24 s |

The 10 ps step changed the output amplitude at 1.9 GHz by 0.001 dB against 5 ps, so benches can use 10 ps.

## The switch's benches

Measured for the sizing step on the switch of eight arms, throw 1 selected, one thread a run, on the eight-core machine shared with other jobs (so CPU figures, not wall). The arms are 3 x 30 x 16 um series and 3 x 8 x 15 um shunt stacks of the present drawing with 25 kohm resistors.

| run | netlist | CPU |
|---|---|---|
| `sp`, 84 frequencies, one point (`design/sp4t_arms`) | Magic rc arms | 4 to 5 s |
| P1dB staircase of five levels (0, 15, 17, 19, 21 dBm), 444 ns, tt, 27 C, reltol 1e-4 (`design/sp4t_cost`) | schematic arms, 10 ps step | 141 s |
| the same | schematic arms, 5 ps step | 334 s |
| the same | Magic rc arms, 10 ps step | 2037 s |
| the same | Magic rc arms, 5 ps step | 3414 s |

The staircase settles from the operating point and holds each level for three of the slowest bias time constants, which are the series arm's middle nodes at 23 ns (schematic) and 26 ns (rc). The rc arms cost 14.5 times the schematic at 10 ps. Their small-signal gain at 1.9 GHz is -1.003 dB and the gain falls 0.53 dB by 21 dBm (0.23 dB on the schematic arms), so P1dB is above 21 dBm at this point, and the five levels only give a lower bound.

The tolerance matters above 17 dBm. With ngspice's default reltol (1e-3) the floating gates and bodies of the off series arms creep 0.13 to 0.15 V above G and B, which no current in the model supports, and the error grows as the step shrinks: at 2.5 and 1.25 ps the schematic switch seemed to compress 1.2 and 1.0 dB at 21 dBm, against 0.23 dB at 10 ps. Gear integration did not help; a single off device behind 25 kohm shows the same (`design/sp4t_cost/off_device.sp`). With reltol 1e-4, 10 and 5 ps agree within 0.005 dB on both netlists, and 2.5 ps at reltol 1e-5 matches, at no extra CPU. Below 5 ps even 1e-4 is not enough. The short form therefore carries reltol 1e-4 at a 10 ps step, and any P1dB figure made at the default tolerance and a small step, the plan's 21.5 to 21.9 dBm included, may overstate compression; that was not rechecked, and the tolerance that `signoff` uses is not known to us.

### Budget of the switch in CI

| runs on the switch's netlist | count | CPU each, measured | CPU |
|---|---|---|---|
| sp | 9 | 5 s (rc arms) | under 1 min |
| faults re-running sp (width, two port swaps, dB sign) | 36 | 5 s | 3 min |
| p1db short form | 9 | 141 s schematic, 2037 s rc arms | 21 min schematic, 5.1 h rc arms |
| fault re-running p1db (stack of two) | 9 | as p1db | as p1db |
| switching, 500 ns window | 9 | not run; about one p1db a run by its length | |
| iip3 short form (stretch, 3 corners) | 3 | not run | |
| fault builds: layout, DRC, LVS, extraction | 2 | about 2 min | 4 min |

The five faults re-run their rows at the nine points, 45 fault runs: 36 of `sp` and 9 of P1dB. The `sp` runs and their faults fit with room to spare on Magic's rc arms. The transients do not: nine P1dB runs on Magic's rc arms take 5.1 CPU hours, and the stack fault as many again, against 45 CPU minutes for all of the switch. Even on schematic-speed netlists, P1dB, its fault and the switching runs come to about an hour. What makes it fit, each still to be measured where it is built:

- the switch's transients run on our own reduced extraction through `extracted` (R14), which has to come within about twice the schematic's cost, where Magic's rc arms are 14.5 times it;
- the short form drops to three levels (small signal, 15 dBm and 17 dBm, a lower bound when the gain has not fallen 1 dB), which the 15 dBm row needs, at 10 ps with reltol 1e-4, about 60% of the five-level run;
- the bias time constants stay where they are. `design/sp4t_arms/bias.sh` measured the worst insertion loss at ss, 1.62 V, 125 C on the extracted 480 um switch as 1.447 dB at 25 kohm, 1.498 dB at 12.5 kohm, 1.573 dB at 8.3 kohm, 1.477 dB at 50 kohm and 1.549 dB at 100 kohm (about 30 CPU-s for the six `sp` runs and 50 for the three extractions), so 25 kohm gives the least loss (R16), and 12.5 kohm would halve the settling for 0.05 dB.

With both, a P1dB run is about 170 s and the nine runs and the stack fault about 50 CPU minutes, still over the switch's 45-minute share, so the switching bench has to settle from the operating point of the state it leaves rather than from a staircase. This is the budget that the switch's benches are written against.

## The honest view (outside CI)

`design/sp4t_arms/table.sh` on the kept drawing (3 x 576 um series and 3 x 80 um shunt arms), three processes at a time on the eight-core machine shared with other jobs: 10 extractions of the two arms in 270 CPU-s, and 36 `sp` runs (honest, scaled, extracted and schematic at the nine points) in 504 CPU-s, 277 s of wall in all. The honest view adds 9 of the 36 runs and the conversion of 18 netlists by `honest.tcl`, under a second each. `split.sh` and `levers.sh` each run 4 and 7 `sp` runs at one point on the honest netlists, under a minute of wall.

In CI the test `honest_junction_hand` extracts `switch_stack_arm` with `signoff extract` (parasitics "rc") and runs one small AC deck; its time is in the test runner's line above once the next clean-clone run is recorded.

## The SP4T's sp bench on the schematic

`signoff run signoff/sp4t.toml` at commit 0c77854 on the eight-core machine: the sp bench at the nine points and at tt for the stretch row (10 runs, each four states of `sp` and `.ac` at 28 frequencies), then the three bench faults at the nine points (27 runs). One run takes 1.4 s of CPU (1.28 s user, most of it loading the kit's models), so the 37 runs are about 52 CPU-s; the whole `signoff run` took 14.8 s of wall and 58 CPU-s with its copies for the faults. On Magic's rc arms one state of `sp` at 84 frequencies was 4 to 5 CPU-s, so the four states on the extracted switch may cost about 20 s a run and 12 CPU minutes for 37 runs, against the 4 minutes that the budget table above counts, because that table counted one state a run. It is measured when the layout lands.

## The SP4T's layout

`signoff run signoff/sp4t.toml` at commit 60550d8 on the eight-core machine, with `design/sp4t_arms/layout.sh` running beside it for part of the time: 614 s of wall and 45 CPU minutes in all. DRC took 37 s, LVS 23 s, and the rc extraction of the whole switch 106 s (4542 fF and 16815 resistors). Each run of the sp bench on that netlist took about 30 CPU-s at 14 frequencies (55 CPU-s at 28, timed alone), 10 runs for the rows, 27 for the three bench faults and 9 for the width fault, whose build remakes the layout, the schematic and the extraction in its copy (R18). The spec check took 223 s and the faults 388 s of wall.

`design/sp4t_arms/layout.sh` took 1083 s of wall, three processes at a time: 10 extractions of the switch in 1111 CPU-s and 27 runs of the bench at 28 frequencies in 1565 CPU-s.

