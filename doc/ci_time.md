# CI time

CI must end within 60 minutes on a two-core machine. We hold its total CPU time under 80 minutes and its wall time on the eight-core machine under 20 minutes. Every figure below was measured on the eight-core development machine (AMD EPYC, `nproc` 8) on 2026-12-20, with other jobs sharing the cores, so wall times are upper bounds.

## CI stages

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone of commit d3e1b25, so on two of the eight cores, timed by the `time:` lines that the Makefile prints and by `/usr/bin/time` around the whole run.

| stage | wall | CPU |
|---|---|---|
| install (nothing was missing) | under 1 s | under 1 s |
| `make layout` (14 cells: eight switch_stack, three ptap_ring, three dnw_ring) | 0.7 s | 0.7 s |
| `tclsh tests/run.tcl` (81 tests) | 36.9 s | 36.9 s |
| `make ring-check` (14 cells) | 1.0 s | 1.0 s |
| `signoff run signoff/primitives.toml` (drc, lvs, pex, 4 faults) | 44.6 s | 76.4 s |
| whole `.ci/run` | 83.3 s | 115.1 s |

The run on two cores took 83 s, far under the 60-minute limit. The earlier run of commit 26e9289 on eight cores took 46 s for three cells and three faults.

The tests are serial. Most of their time is Magic's start-up (five batch runs) and ngspice loading the kit's combined library five times.

## One transient on the extracted arm

This is the figure that the switch's CI budget is planned from (design review R1). Run: `make timing`, which extracts `switch_stack_big` with `signoff extract` (parasitics "rc") and runs `benches/stack_timing.sp` on one thread: the stack in series between a 50 ohm source and a 50 ohm load, on, at tt and 27 C, 100 ns at 1.9 GHz and 15 dBm.

| extraction of switch_stack_big | maximum step | CPU for 100 ns | CPU a simulated ns |
|---|---|---|---|
| rc, with met2 straps (as committed) | 5 ps | 38.0 s | 0.38 s |
| rc, with met2 straps | 10 ps | 22.0 s | 0.22 s |
| c only, with met2 straps | 5 ps | 17.2 s | 0.17 s |
| rc, before the met2 straps | 5 ps | 24.3 s | 0.24 s |

The 10 ps step changed the output amplitude at 1.9 GHz by 0.001 dB against 5 ps, so benches can use 10 ps.

## What it means for the switch

The rc-extracted arm has 30 transistors and about 700 wiring resistors, and the switch has eight such arms. If the cost grows with the arm count, one simulated ns of the whole switch costs about 1.8 s (rc, 10 ps). The short P1dB staircase of the plan (five bias time constants of 20 ns, then six levels of three each, 460 ns) would take about 14 CPU minutes a run, and its nine corner and temperature runs about two CPU hours. That alone is over the 80-minute budget. The budget does not close on Magic's rc extraction of eight arms. The choice is made at the sizing step (step 4): fewer or wider fingers, gate and body time constants under 20 ns, or signing off the RF benches on our own finger-merged extraction through `extracted`, as the plan allows. The scaling by arm count is an estimate from one arm and is measured on the switch before step 5 lands.
