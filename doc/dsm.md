# Delta-sigma modulator

The modulator is a second-order, single-bit, discrete-time switched-capacitor loop (Boser-Wooley, both integrators delaying) for the 200 kHz GSM channel. It is single-ended, clocked at 26 MHz with an oversampling ratio of 130, and works round VCM = 0.9 V with references of 0.9 V plus and minus 0.4 V. This release draws its integrator OTA, the comparator's preamp and both integrators' capacitor arrays, signs the OTA off for its two rows, measures the comparator's offset with an XSPICE latch and register, and closes the loop in a testbench that measures its SNDR and the integrators' swing. `signoff/dsm.toml` simulates Magic's extraction of each cell with the fingers of each device joined into one instance (`make joined`, `tools/join_fingers.tcl`), which keeps every extracted capacitor and gives the loop's transient an eighth of the time points' cost.

## Loop and capacitors

Each integrator samples on phase 1 and integrates on phase 2. The first integrator's sampling capacitor Cs1 samples the input on phase 1, and on phase 2 its bottom plate goes to VREFP or VREFN as the last decision says, so one capacitor gives the input and the feedback the same gain of 0.25. The second integrator samples the first one's output on phase 1, while the first holds, and has its own feedback capacitor, for a gain of 0.5 from the first and 0.25 from the feedback.

Every capacitor is a whole number of 11 x 11 um cap_mim_m3_1 units, 248.6 fF each at the typical corner and 282.0 fF at the high corner of the ss row:

| array | group | units | typical | role |
|---|---|---|---|---|
| `dsm_int1_caps` | S | 4 | 0.995 pF | Cs1, samples the input, then feeds the reference back |
| | I | 16 | 3.978 pF | Ci1 |
| `dsm_int2_caps` | S | 2 | 0.497 pF | Cs2, samples the first integrator |
| | D | 1 | 0.249 pF | Cd2, feeds the reference back |
| | I | 4 | 0.995 pF | Ci2 |

Both arrays are `mim_array` cells with their dummy ring, built by `layout/blocks/dsm.tcl`: `dsm_int1_caps` is 90.3 x 101.6 um and `dsm_int2_caps` 66.9 x 90.6 um. The top plate of each group goes to the summing node, because the bottom plate carries the larger capacitance to the substrate and is better driven.

## Hand analysis

`tclsh design/dsm_sizing.tcl` checks the plan's loop before anything is sized, and `tests/test_dsm_sizing.tcl` holds it to hand cases (18 tests). Its figures, from the run at this commit:

| figure | value | plan |
|---|---|---|
| kT/C of the first integrator (2kT/Cs1 over the OSR), SNR against a -6 dBFS sine | 84.94 dB at 27 C, 83.71 dB at 125 C | 83.7 dB |
| the second integrator's kT/C referred to the input through the first-order shaping | 0.8 uV against 8.0 uV, so 0.04 dB | |
| ideal loop's SQNR, mean of eight input bins (one bin alone scatters from 83.2 to 87.6 dB) | 85.19 dB | 84.7 dB |
| SQNR and kT/C together | 82.0 dB at 27 C, 81.4 dB at 125 C | |
| first integrator's output, ideal loop at -6 dBFS | 0.626 to 1.174 V | 0.64 to 1.16 V |
| second integrator's output | 0.689 to 1.111 V | 0.72 to 1.08 V |
| largest step of the first integrator's output | 0.150 V at -6 dBFS, 0.200 V at full scale | |

The plan's 83.7 dB of kT/C is the 125 C figure, and its second integrator swings 8 to 17% less than the ideal loop does. Both swings stay under the 0.40 V row. The SNDR row asks for 66 dB, so kT/C and quantisation leave about 15 dB for the OTA's noise and distortion, settling and charge injection.

The OTA sees a different network on each phase. On phase 2 of the first integrator its feedback factor is Ci1 / (Ci1 + Cs1 + Cin) and its load is Cout plus Ci1 in series with Cs1 + Cin. On phase 1 it holds, with Ci1 round it and Cs2 of the second integrator on its output. With Cin = 0.1 pF and Cout = 0.15 pF:

| integrator, phase | feedback factor | load, typical | feedback factor, ss | load, ss |
|---|---|---|---|---|
| first, 2 (integrating) | 0.784 | 1.008 pF | 0.786 | 1.115 pF |
| first, 1 (holding) | 0.976 | 0.745 pF | 0.978 | 0.812 pF |
| second, 2 (integrating) | 0.540 | 0.607 pF | 0.544 | 0.665 pF |
| second, 1 (holding) | 0.909 | 0.291 pF | 0.919 | 0.292 pF |

Settling to 0.1% in 17 ns needs a closed-loop time constant of 2.46 ns with no slewing, so a feedback factor times unity-gain frequency of 64.7 MHz, and an OTA of at least 82 MHz on the first integrator's phase-2 load at ss. The OTA's DC gain sets the integrator's pole leak, about a1/A, and its gain error, 1/(A beta). The rule of thumb A > OSR/pi asks only 32 dB. At the row's 50 dB the ideal loop keeps 85.4 dB of SQNR, within the scatter above. The second integrator's feedback factor is lower, so it is the slower of the two (13.4 ns by the same estimate against 9.3 ns), but the row and the bench name the first.

## The OTA

The OTA is a two-stage Miller amplifier, single-ended because the plan's ports and loop are. A folded cascode would give its gain in one stage but needs cascode bias lines that no primitive draws, while the two-stage OTA is built from a pair, three mirrors, one device row and a MiM array. Its output also swings further at 1.62 V (0.21 to 1.39 V at ss) than the first integrator needs (0.63 to 1.17 V). The input pair is NMOS because a PMOS pair of the same size at 35 uA a side, with its gates at VCM = 0.9 V, has its sources at 2.09 V at ss, -40 C, above the 1.62 V supply.

| part | cell | devices | current at ss, 125 C | gm/Id at ss, 125 C | gm/Id at tt, 27 C |
|---|---|---|---|---|---|
| input pair | `matched_pair -type n -fingers 8 -width 4.0 -length 0.5 -order cc` | 2 x 8 x 4/0.5 um | 35.0 uA each | 15.5 | 18.8 |
| load | `current_mirror -type p -ratio 1 -fingers 4 -width 4.0 -length 0.5` | 2 x 4 x 4/0.5 um | 35.0 uA each | 8.5 | 10.1 |
| tail | `current_mirror -type n -ratio 4 -fingers 2 -width 2.0 -length 1.0` | 2 + 8 x 2/1 um | 70 uA | | |
| second stage | `dsm_device -type p -fingers 29 -width 4.0 -length 0.3` | 29 x 4/0.3 um | 484 uA | 7.8 | 9.4 |
| sink | `current_mirror -type n -ratio 24 -fingers 2 -width 2.0 -length 1.0` | 2 + 48 x 2/1 um | 484 uA | 7.7 | 9.4 |
| Miller capacitor | `mim_array -side 17.0 -groups {C 1}` | one 17 x 17 um unit | | 588 fF typical | |

IBIAS takes 40 uA, which the two mirrors' diode inputs share, so the tail carries 70 uA (80 uA by the ratio, less because its output sits lower than its diode) and the second stage 484 uA. The OTA draws about 0.6 mA with its bias. The gm/Id figures come from the operating point with the output held at VCM (`design/dsm_ota/hand_gain.sh`). The Miller capacitor's top plate is on the first stage's output and its bottom plate on OUT, so the bottom plate's capacitance to the substrate loads the low-impedance node.

The first sizing (sink 1:20, second stage of 24 fingers, a 15.6 um Miller unit) passed the gain row by 15.4 dB but settled in 17.44 ns at ss on the falling step, over the 17 ns row, because its second pole left too little phase margin. A smaller Miller capacitor or more tail current made it worse. More current in the second stage and a larger Miller capacitor each moved the second pole up against the first, and together they brought the worst step to 12.2 ns on the extracted cell.

### Layout

`layout/blocks/dsm.tcl` draws `dsm_ota` whole, 100.0 x 77.5 um inside its p-tap guard ring (7792 um2 by signoff's measure). The sink mirror runs along the bottom. Above it, in one column, are the tail mirror, the input pair and the PMOS load beside the second stage, and the Miller array stands to the right. Each part keeps its own ring. The second stage is drawn by `pontoon::dsm_device`, one row of fingers with a dummy at each end in an n-well ring, through the same row drawing as the pair and the mirrors, with the gate bar below the row so that its contact has room for a via. Signals rise from the parts' met2 buses on met3 and cross on met4. Each NMOS part's source bus runs out on met2 across its own ring, which it joins by a via1, to the guard ring (VSS), and both PMOS source buses do the same to the VDD pin. The pins INP, INN, IBIAS and VDD sit on met3 inside the ring's left side, OUT on met3 at the top, VSS on the guard ring. The Miller array's top-plate and bottom-plate lines leave it on met2 and rise to met4 0.8 um to its left, because met3 must keep 1.34 um from the MiM layer (capm.11).

`xschem/dsm_ota.sch` holds the same cells at the same parameters, so LVS matches the OTA cell by cell.

## Results

`signoff run signoff/dsm.toml` on the extracted cells, with the first integrator's own extracted array in the settling bench, and `signoff sim signoff/dsm.toml ota --corner ss --at temp=-40` for the slow, cold crossing:

| corner | DC gain | settling to 0.1%, up and down | output range (gain above 50 dB) | unity-gain frequency and phase margin, 1.1 pF load |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 68.33 dB | 9.53 and 11.99 ns | 0.160 to 1.611 V | 140.1 MHz, 50.2 degrees |
| ss, 1.62 V, 125 C | 65.59 dB | 11.62 and 12.18 ns | 0.212 to 1.394 V | 104.6 MHz, 54.4 degrees |
| ff, 1.98 V, -40 C | 69.55 dB | 9.66 and 9.94 ns | 0.129 to 1.814 V | 178.2 MHz, 46.8 degrees |
| ss, 1.62 V, -40 C | 65.89 dB | 9.96 and 9.92 ns | 0.147 to 1.433 V | 139.2 MHz, 52.8 degrees |

These figures came first from signoff's extraction with one transistor a finger. The joined netlists that `signoff/dsm.toml` now names give the same gain, settling, range, unity-gain frequency and phase margin at the three corners to every printed digit, and the same preamp gain and decision times (`signoff run signoff/dsm.toml` at the loop's commit).

The rows are at least 50 dB and at most 17 ns, so the worst margins are 15.6 dB and 4.8 ns, both at ss, 125 C. `benches/dsm_ota.sp` measures the gain at 10 Hz on the OTA with a DC servo (a huge inductor from OUT to INN and a huge capacitor to ground), the unity-gain frequency and phase margin with the first integrator's phase-2 load at ss (1.1 pF) on OUT, and the output range by moving the servo's DC point in 10 mV steps until that gain falls to 50 dB. Only the gain and the settling are rows. The settling bench puts the extracted `dsm_int1_caps` round the OTA (Ci1 from OUT to INN, Cs1 from INN to a source) and steps the source by 0.8 V each way, so OUT moves 0.2 V, the first integrator's full-scale step. The time runs from the edge's 50% point to the last time OUT is more than 0.1% of the step from its value at the end of a 60 ns window. Halving the transient's step moved the figure by under 0.3 ps. The extraction holds the wiring's capacitance as Magic gives it, typical at every corner, and no wiring resistance (signoff's "c"); the longest line, OUT's met3 of about 75 um, is some 7 ohm, not simulated. The bench loads OUT only with the first integrator's own capacitors, as phase 2 does, and leaves out the summing node's switch and the wiring of the loop that does not exist yet.

### Second methods

- DC gain: by hand from the operating point of the schematic cell, gm1 / (gds2 + gds4) times gm6 / (gds6 + gds7), 65.46 dB at ss, 125 C (61.4 and 30.5 V/V), 68.39 dB at tt, 70.00 dB at ff, -40 C and 65.79 dB at ss, -40 C, against 65.59, 68.33, 69.55 and 65.89 dB from the bench (`design/dsm_ota/hand_gain.sh CORNER VDD TEMP`, which feeds `design/dsm_sizing.tcl -op`).
- Settling: the open-loop unity-gain frequency of the extracted OTA with the phase-2 load of 1.115 pF is 104.3 MHz at ss, 125 C (phase -125.7 degrees there, from a run apart from the bench, which reads 104.6 MHz with 1.1 pF). A single pole at that frequency with the feedback factor of 0.786 gives a time constant of 1.94 ns and 0.1% in 13.4 ns, against 12.18 ns simulated. The sizing program's estimate from gm1/Cc with slewing, 9.3 ns, leaves the second pole out and reads low by 24%.

## Cost

One run of the OTA bench (settling both ways, the gain and the range sweep) on the extracted cells took 59, 48 and 76 CPU-s at tt, ss and ff, timed alone, with one transistor a finger. A run of the preamp bench took 9.0 CPU-s (ss, 125 C) and a Monte Carlo sample of the offset bench 6.3 CPU-s. On the joined netlists the whole `signoff run signoff/dsm.toml` without the loop took 102 CPU-s, against 6.1 CPU minutes before. A 100-period transient of the first integrator alone (`design/dsm_ota/integrator.sh`) took 16.6 CPU-s at tt on the schematic cells and 77.4 CPU-s on the extraction with one transistor a finger. The loop's cost is under Loop below.

## Comparator

The quantiser is the preamp `dsm_preamp`, drawn in transistors, followed by a latch and an output register that are XSPICE digital models in the benches. The preamp compares the second integrator's output with VCM. Through phase 1 the latch follows the preamp's bridge and it holds through phase 2; the register takes the decision at the start of phase 2 and holds the loop's bit for a whole period.

### How small an input must be decided

A decision that the preamp has not made by the end of phase 1 leaves the latch on the previous bit, because the preamp's output starts from the rail of that bit. The loop then behaves as if its comparator kept the last decision for inputs within a dead zone. `design/dsm_sizing.tcl` runs the ideal loop with such a comparator (same eight input bins): 84.88 dB of SQNR with 1 mV, 84.26 dB with 3 mV and 81.08 dB with 10 mV, against 85.19 dB with none. We set the preamp to decide 3 mV, which costs 0.9 dB of SQNR and leaves the SNDR row 18 dB of room, within phase 1, after an input of 200 mV of the other sign (the second integrator's largest excursion is 0.21 V).

### The preamp

The preamp is the OTA's first stage with a small second stage and no Miller capacitor, so that it swings between the rails in open loop. Its parts, all drawn as in the OTA:

| part | cell | devices | current at tt, 27 C |
|---|---|---|---|
| input pair | `matched_pair -type n -fingers 8 -width 4.0 -length 0.5 -order cc` (the OTA's) | 2 x 8 x 4/0.5 um | 51.6 uA each, gm/Id 17.5 |
| load | `current_mirror -type p -ratio 1 -fingers 4 -width 4.0 -length 0.5` (the OTA's) | 2 x 4 x 4/0.5 um | 51.6 uA each |
| tail | `current_mirror -type n -ratio 6 -fingers 2 -width 2.0 -length 1.0` | 2 + 12 x 2/1 um | 103 uA |
| second stage | `dsm_device -type p -fingers 4 -width 4.0 -length 0.3` | 4 x 4/0.3 um | 121 uA |
| sink | the tail's cell | 2 + 12 x 2/1 um | 121 uA |

It draws 264 uA with its 40 uA of bias and is 28.5 x 47.6 um inside its guard ring (1378 um2 by signoff's measure), with the OTA's pins. `xschem/dsm_preamp.sch` holds the same cells.

The first sizing shared the OTA's tail ratio (1:4) and had a 1:4 sink. It decided 3 mV in 15.1 ns at ss, 125 C and 16.2 ns at ff, 1.98 V, 125 C on its extraction, too near phase 1's 18.2 ns, because the first stage's output recovers slowly from the rail. Ratios of 1:6 for both mirrors bring the worst to 11.7 ns.

The latch's bridge (an adc_bridge) decides within 0.5 mV of VDD/2. With a gain of at least 61.6 dB at that point, the bridge's window is under 0.42 uV at the input, against an offset sigma of 1.9 mV. Every bridge in the benches has rise and fall delays of 10 ps, written in their models, where ngspice's default is 1 ns, a tenth of a half period.

### Results

`benches/dsm_preamp.sp`, run by `signoff run signoff/dsm.toml` on the extracted preamp at the three corners and at -40, 27 and 125 C each. The gain and its 3 dB bandwidth are taken open loop with OUT held by a DC servo at VDD/2, less the preamp's offset. The decision time runs from the 50% point of an input step, from 200 mV on one side to 3 mV on the other at the start of phase 1, to the latch bridge's output, and the register must hold the new bit after phase 1. The row `preamp_decision` (at most 17 ns) is our own.

| corner | gain | bandwidth | decision, up and down |
|---|---|---|---|
| tt, 1.8 V, -40 C | 66.71 dB | 17.4 MHz | 9.92 and 5.62 ns |
| tt, 1.8 V, 27 C | 66.12 dB | 16.1 MHz | 10.44 and 6.94 ns |
| tt, 1.8 V, 125 C | 65.05 dB | 14.9 MHz | 10.86 and 9.20 ns |
| ss, 1.62 V, -40 C | 61.56 dB | 26.4 MHz | 10.60 and 2.82 ns |
| ss, 1.62 V, 27 C | 62.49 dB | 21.4 MHz | 11.14 and 4.06 ns |
| ss, 1.62 V, 125 C | 62.74 dB | 17.4 MHz | 11.74 and 6.34 ns |
| ff, 1.98 V, -40 C | 67.80 dB | 16.5 MHz | 9.02 and 7.48 ns |
| ff, 1.98 V, 27 C | 67.06 dB | 15.5 MHz | 9.50 and 8.90 ns |
| ff, 1.98 V, 125 C | 65.78 dB | 14.7 MHz | 9.86 and 11.16 ns |

### Offset

`benches/dsm_offset.sp` holds the preamp's input still from the operating point, lets the latch and register take the decision through phase 1, and halves a search window of plus and minus 20 mV twelve times, about 10 uV a step, keeping the sample's mismatch through every step. A register that does not go from 0 to 1 across the window gives no figure, which fails the run. Where the preamp's output lies within the bridge's 1 mV window the bridge reads unknown and the search counts it as 0, so a preamp of gain A reads up to 0.5 mV / A high: 0.4 uV for the drawn one, 50 uV for a made-up preamp of gain 10. signoff runs it as 30 fixed-seed Monte Carlo samples at tt. On the extraction with one transistor a finger, each finger carrying its own mismatch:

| figure | value |
|---|---|
| sigma of 30 samples | 1.92 mV |
| mean | 0.03 mV |
| least and greatest | -3.71 and 3.72 mV |
| samples in each mV from -4 to 4 | 2, 3, 5, 4, 5, 8, 1, 2 |
| without mismatch | 0.04 mV |

The joined netlist gives each device one draw with the kit's mult set to its fingers, whose threshold spread the kit divides by the square root of mult, as N fingers in parallel have. Its 30 samples are other draws: sigma 2.38 mV, mean 0.37 mV, from -4.90 to 5.11 mV. Both sigmas lie within two of their own standard errors (about 13%) of the estimate below.

By Pelgrom's law with the kit's mismatch parameters, one 4/0.5 um nfet finger has a threshold sigma of 3.356 mV um / sqrt(2 um2) times the model's size factor of 1.180, 2.80 mV, so each 8-finger input device has 0.99 mV and the pair 1.40 mV. A 4/0.5 um pfet finger of the load has 5.856 mV um / sqrt(2 um2) = 4.14 mV, each 4-finger device 2.07 mV and the pair 2.93 mV, which the input sees times gm3/gm1 = 0.445/0.902, as 1.45 mV. Together that is 2.01 mV, against 1.92 mV and 2.38 mV from the two sets of 30 samples. The kit varies only the threshold, so the estimate and the samples both leave out the devices' current factor.

The planted bug `tests/faults/offset_5mv.patch` puts 5 mV in series with the preamp's INP in a copy of the bench. On three samples of the preamp's schematic netlist, each offset moved by -5.000 mV (`tests/test_dsm_offset.tcl`, which allows 0.3 mV). That netlist gives each device a single mismatch draw for all its fingers, so its samples (5.2 to 10.2 mV) are larger than the extracted cell's.

## Loop

The loop lives in its testbench, `xschem/dsm_tb.sch`, which `make schematic` netlists and `tools/bench_deck.tcl` turns into `benches/dsm_sndr.sp` (`make deck` copies it there, and the test `bench_deck_sndr_current` holds the two equal). It places the drawn OTA twice, both drawn arrays and the drawn preamp, with every switch a low-threshold kit transistor. The nets that the bench drives (the input, VCM, the references, the gate drives and the bias currents) are the schematic's input pins and its integrator outputs and the preamp's output its output pins, so the next release can make the same drawing a cell. The bench's own parts are in three code blocks: supplies, references, bias and the input; the XSPICE clock phases, latch and register with their bridges; and the `.control` block.

Each integrator works as in Loop and capacitors above. Cs2 and Cd2 share their top plate and its two switches. The phases come from an XSPICE generator clocked by a 26 MHz source: phase 1 while the clock is low, each delayed phase rising with its phase and falling 0.5 ns after it, and each phase rising only 1 ns after the other's delayed phase falls (test `dsm_phases_apart`: 1.05 and 1.05 ns from a delayed phase's fall to the other phase's rise, 1.55 ns between the phases themselves). The top-plate switches open on the phases and the bottom-plate switches on the delayed phases. The latch follows the preamp through phase 1 and the register takes its decision as delayed phase 1 falls, so the reference selects (delayed phase 2 and the bit, or its complement) are steady before phase 2 rises. Every gate is driven by a dac_bridge through 1 kohm and 100 fF.

### Switches

A minimum transmission gate of regular devices (nfet 5/0.15 and pfet 10/0.15 um) opens at mid-rail at ss, -40 C, 1.62 V, as the plan found (R9). Our run of `design/dsm_loop/switches.sp` reads it worse still: 0.42/0.15 um gates of low-threshold devices measure 85 kohm at 0.84 V there. Every switch is therefore a low-threshold device (nfet_01v8_lvt at 0.15 um, pfet_01v8_lvt at its least length of 0.35 um), sized at that crossing:

| switch | nfet / pfet, um | worst on-resistance at ss, -40 C, 1.62 V | at ss, 125 C |
|---|---|---|---|
| first integrator's input (0.7 to 1.1 V) | 60 / 120 | 191 ohm | 101 ohm |
| its summing-node switch (VCM) | 20 / 40 | 578 ohm | 305 ohm |
| its VCM switch, and every transmission gate of the second integrator (VCM, 0.63 to 1.17 V) | 10 / 20 | 1171 ohm | 612 ohm |
| VREFP, first and second integrator | pfet 20, pfet 10 | 313, 628 ohm | 385, 773 ohm |
| VREFN, first and second integrator | nfet 10, nfet 5 | 128, 268 ohm | 219, 427 ohm |

With the high corner's capacitors, the first integrator samples through its input and VCM switches with a time constant of 1.54 ns at ss, -40 C (11.5 of them in phase 1), and the second through two of its gates with 1.98 ns. The switch in series with Cs1 on phase 2 adds 1.0 ns to the OTA's own 1.94 ns.

The first drawing had the VCM switch of the first integrator at 20/40 um and its input switch at 20/40 um. It gave 63.1 dB at ss, 125 C, limited by a second harmonic at -67.8 dBc (its centre bin, as every harmonic figure here). Supplying either OTA from 1.8 V, doubling the first OTA's bias, or making the second integrator's switches three times wider moved that harmonic by under 1 dB. Three times the input switch took it to -69.6 dBc, and a 200 ps gate edge in place of 100 ps made it 6 dB worse. We read this as the VCM switch's channel charge, which divides between VCM and the top plate as the switch opens, through the input switch's on-resistance, which follows the input. Halving the VCM switch and tripling the input switch took the harmonic to -79.9 dBc (74.2 dB of SNDR with 200 ps edges) and a quarter-size VCM switch to -91.5 dBc, which would leave only 6.3 time constants of sampling at ss, -40 C. We kept the half size.

### SNDR bench

`benches/dsm_sndr.sp` runs 4096 clock periods after 256 of settling, with a sine of 0.2 V amplitude (-6 dBFS) at 5 cycles in the record (31.7 kHz, so its second and third harmonics fall in the band). It writes the bit in the middle of each phase 1 as one line a period (`bits.txt` in `$SIGNOFF_DIR`), and `benches/fft.py` runs as its post: a periodic Hann window, the signal in bins K-2 to K+2, bins 0 to 2 dropped, and every other bin to the band's top, floor(N / 2 OSR) = 15, as noise and distortion, scaled to the whole band (the rule of `band_sndr` in `design/dsm_sizing.tcl`). It refuses a record of the wrong length, a time column that does not step evenly, a value that is not a bit, a strongest in-band bin other than the signal's, and a signal that leaks more than -50 dBc three bins off.

The bench prints `int_swing_v`, the larger excursion of either integrator's output from VCM in the last 2 ns of each phase, where its OTA has settled: the integrators' state, as the ideal loop counts it. It also prints `int_peak_v`, the excursion at every time point, which adds the kick that each OTA takes as a phase begins; no row judges it, and at every corner it lies within the OTA's output range at its supply.

A transient holds no device noise, so each sampling capacitor's kT/C, sampling and transfer phases together, enters as sqrt(2kT/C) in series with its input: a trrandom gaussian of unit sigma, one value a period, changed in the middle of phase 2, scaled by a B-source at the run's temperature. The test `dsm_ktc_sigma` runs the bench's own lines alone over 2000 periods at 27 and 125 C and finds each sigma within 5% of its intended value (90.6 uV against 91.3 uV for Cs1 at 27 C), and `dsm_ktc_repeats` finds the same draws from the same seed. The values use the typical capacitors, so at the high corner they are 6% high.

The transient's tolerances are ngspice's defaults with ten times the default charge tolerance (chgtol 1e-13 C). On 64 periods that took 28% of the time points away, and on the whole record of the first drawing at ss, 125 C it moved the second harmonic by 0.2 dB.

### Results

`signoff sim signoff/dsm.toml sndr` at the three corners, on the joined extractions of the drawn cells:

| corner | SNDR | swing (state) | peak with the kicks | OTA output range at that corner |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 80.22 dB | 0.265 V | 0.318 V | 0.160 to 1.611 V |
| ss, 1.62 V, 125 C | 78.02 dB | 0.276 V | 0.306 V | 0.212 to 1.394 V |
| ff, 1.98 V, -40 C | 75.77 dB | 0.281 V | 0.337 V | 0.129 to 1.814 V |
| row | stretch, at least 66 dB | at most 0.40 V | | |

### Full form

`signoff sim signoff/dsm_full.toml sndr --corner tt --at periods=16384 --at cycles=13 --at amplitude=...` ran the same bench outside CI over 16384 periods after 256, with 13 cycles of input (20.6 kHz) and 56 noise bins in the band, one run a level, five at once on five cores:

| input | SNDR | swing (state) | peak with the kicks |
|---|---|---|---|
| -40 dBFS (0.004 V) | 48.22 dB | 0.168 V | 0.277 V |
| -20 dBFS (0.04 V) | 67.98 dB | 0.189 V | 0.290 V |
| -10 dBFS (0.1265 V) | 76.52 dB | 0.228 V | 0.302 V |
| -6 dBFS (0.2 V) | 79.72 dB | 0.271 V | 0.327 V |
| -3 dBFS (0.283 V) | 81.18 dB | 0.303 V | 0.343 V |

From -40 to -10 dBFS the SNDR rises with the input at a floor of about 88 dB under full scale, and it bends over above -10 dBFS. At -6 dBFS it reads 0.5 dB under the 4096-period figure, and the ideal loop on the same record reads 85.17 dB. Each run took about 2025 CPU-s.

### Ideal loop

`design/dsm_sizing.tcl -bits FILE -periods 4096 -cycles 5` runs the ideal loop with the same coefficients on the same record and writes its bits in the bench's format. Through the same `fft.py` it reads 81.98 dB, equal to the sizing program's own Goertzel figure to four decimals, 2.7 dB under the plan's 84.7 dB, which is a mean over input bins (single bins scatter from 81.8 to 92.8 dB at this length). The ideal loop's swings are 0.261 V (first) and 0.188 V (second). `make ideal-check` (`tools/ideal_check.tcl`) holds every corner's SNDR at or under the ideal loop's SQNR and prints each swing against the ideal one: 0.265 to 0.281 V against 0.261 V, 1.01 to 1.07 times.

### Noise budget

| part | SNR against -6 dBFS, tt, 27 C | ss, 125 C | source |
|---|---|---|---|
| quantisation, this record | 81.98 dB | 81.98 dB | ideal loop through `fft.py` |
| kT/C of Cs1, both phases | 84.94 dB | 84.26 dB | `design/dsm_sizing.tcl` (high corner's Cs1 at ss) |
| both, expected in the transient | 80.20 dB | 79.96 dB | |
| transient SNDR | 80.22 dB | 78.02 dB | the bench |
| first OTA's thermal noise, sampled and folded | 77.54 dB | 76.23 dB | `design/dsm_loop/ota_noise.sp` |
| first OTA's flicker noise, 6 to 100 kHz | 76.42 dB | 76.01 dB | the same |
| everything | 73.0 dB | 72.3 dB | |

The transient meets its expected floor at tt and sits 1.9 dB under it at ss, where distortion remains. The OTA's noise is outside the transient, so the bench's SNDR leaves it out. The budget puts it in: with it the modulator is expected at 73.0 dB at tt and 72.3 dB at ss, 6 dB over the stretch row. `ota_noise.sp` takes the first OTA in its integrating phase with Cs1, Ci1 and Cs2 round it, and the noise at the summing node as the input's, because Cs1 leaves phase 2 holding the summing node's voltage: 214 uV sampled at tt (249 uV at ss), whose 1/OSR share falls in band, and 21.4 uV (22.4 uV) of flicker noise between 6 and 100 kHz, which stays in band. The second integrator's and the comparator's noise are shaped by the loop and left out.

### Cost

| run | CPU |
|---|---|
| the bench at tt, ss and ff, three at once on three cores (`signoff sim`, 553 s of wall) | 1576 CPU-s, about 525 s each |

Two changes brought the loop's time points down by 37% on 64 periods: the delayed phases rise with their phases, which puts two of the eight edge clusters of a period together, and the charge tolerance above. The phase change was not run apart on the whole record. The gates' 1 kohm and 100 fF edges had already taken 28% away against the bridges' bare 100 ps ramps. Most of the remaining points fall within 2 ns of the switches' edges. A run is still close to twice the plan's 300 CPU-s, which `doc/ci_time.md` counts.

## Open points

- The SNDR row is a stretch row, met at the three corners by the transient, which holds no device noise. The noise budget above puts the first OTA's noise back at 73.0 dB (tt).
- The loop is not a cell, so it has no layout and no LVS in this release; its switches and their wiring are not extracted.
- The kT/C sources use the typical capacitors at every corner.
- The comparator's noise is not simulated; the loop shapes it.
- `dsm_device` is a block-level generator, not one of the six primitives, so the random draws do not reach it. It is checked only at the sets that the OTA and preamp use.
- The loop costs about 525 CPU-s a corner, timed three runs at once on three cores, against the plan's target of 300 CPU-s.
