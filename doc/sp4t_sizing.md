# SP4T arm sizing

Each arm of the switch is a `switch_stack` of three nfet_01v8 (L 0.15) with 16 um fingers and 25 kohm gate, body and drain-source resistors, drawn as `doc/stack_wiring.md` describes, with each p-well island cut down to its device and body taps and the gate and body resistors outside the deep n-well (the second drawing, below). We chose series devices of 36 fingers (576 um) and shunt devices of 5 fingers (80 um), the `switch_stack_arm` set. Eight extracted arms assembled as the switch give a worst insertion loss of 1.290 dB at ss, 1.62 V, 125 C in the honest view, which adds to the extraction the kit's well junctions, each point's wiring corner and temperature, and the bias resistors' temperature law. That meets the arms' target of 1.30 dB (R17) by 0.01 dB, which leaves 0.10 dB of the 1.5 dB row for the switch's RF routing and 0.10 dB of margin. Isolation is 26.45 dB and |S11| -12.22 dB at the same point.

The first drawing, which the sizing step chose, read 1.408 dB with only the wiring scaled and 1.603 dB in the honest view. The honest view and the two attempts that brought it down are at the end of this note. The sections from "Device figures" to "Predicted figures" are the sizing program's view, and their tables are those of the first drawing unless they say otherwise.

The figures come from two steps. An ngspice deck gives the device's figures per um of width at the nine points, and a Tcl program builds the switch from them and from a wiring model, solves it as a network and picks the sizes. The program's network agrees with an ngspice deck of the same switch built from the kit's devices within 0.02 dB of insertion loss at every point.

## Device figures

`design/device_fom.sp` simulates one device of 30 x 16 um as `switch_stack` writes it (AD and AS of 2.352 um2 a finger), with its three 25 kohm res_xhigh_po_0p35 of L 3.435 um (the length that `pontoon::xres_length 25000` gives). The gate and body resistors have their substrate terminal on ground and the drain-source resistor on the deep n-well, as the second drawing places them. The device's p-well island sits on a deep n-well node through the kit's pw2dn junction, and the deck also gives the device's third of the deep n-well's ps2dn junction to the substrate. Their sizes per um of device come from a drawing that `device_fom.sh` names. The table below is of the first drawing (`design/device_fom.sh build/sizing big`), scaled from `switch_stack_big` at 390 um2 and 116 um of perimeter per 320 um of device and 1417 um2 and 158.8 um per three devices (`doc/junction_p1db.md`). It was made with every resistor's substrate terminal on the body, and with today's terminals the ss, 125 C row moves by 0.2% at most. The default is the second drawing's arm, 289.9 um2 and 68.1 um per 576 um, and 1508.2 um2 and 168.1 um per three devices. Both kit diodes are copied with rs set to zero. With the kit's rs of 900e-12 ohm for 1 um2, the AC solution was so stiff that the shunt figures moved by several percent with the solver and with unrelated instances in the deck.

`design/device_fom.sh` runs the deck at the nine points, three at a time on one thread each, and writes `build/sizing/device_fom.txt`. A process corner takes the resistor and capacitor corner that `signoff/sp4t.limits.toml` pairs with it, so ss gets high R and C and ff gets low R and C. The kit's hh and ll sections hold tt devices, so the driver builds each point's models from the kit's ss or ff section with the files of hh or ll (`parameters_res_high.spice`, `rescap/res_high__cap_high*.spice` and their low twins) in place of the nominal ones. This is the same set of files that signoff includes for its corners.

| column | what it is |
|---|---|
| ron_ohm_um | DC resistance D to S times W, 10 mV on D, gate at vdd and body at 0 V behind their 25 kohm, with the 25 kohm drain-source resistor in parallel (it moves Ron by 0.006%). No wiring. |
| coff_ff_um | off device (gate and body at 0 V behind their resistors), D to S branch of the three-port D, S, NW at 1.9 GHz, over W. It includes the channel, overlap and junction capacitance and the floating gate and body. It excludes the metal coupling, which the program adds, and the island's path to the deep n-well. |
| island_off_ff_um, island_on_ff_um | branch from D (and likewise from S) to the deep n-well node through the body and the island junction, off and on device, over W |
| well_ff_um | the deep n-well junction to the substrate at NW = vdd, per um of device |
| rbias_ohm | the 25 kohm resistor as simulated at the point |

We measure the device as a three-port because the three islands of an arm share one deep n-well. A device with a well node of its own would miss the path from one island to the next through that well, which costs the arm loss and isolation. The branches are the imaginary parts of the three-port's admittance matrix from three AC runs, driving D, S and NW in turn. The branches from D, S or NW straight to ground are under 0.0003 fF/um and are left out. The kit's model is not reciprocal at Vds = 0 (at ss, 125 C the D to S branch is 6% apart between the two drives, and the island branches of D and S 11%), so each figure is the mean of D and S and of Yij and Yji.

| point | ron (ohm um) | coff (fF/um) | island off (fF/um) | island on (fF/um) | well (fF/um) | rbias (ohm) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 593.5 | 0.2690 | 0.1371 | 0.1413 | 0.1526 | 25118 |
| tt, 1.8 V, 27 C | 759.3 | 0.2737 | 0.1424 | 0.1468 | 0.1561 | 25123 |
| tt, 1.8 V, 125 C | 967.9 | 0.2931 | 0.1439 | 0.1480 | 0.1525 | 25085 |
| ss, 1.62 V, -40 C | 742.6 | 0.2825 | 0.1653 | 0.1703 | 0.1860 | 28880 |
| ss, 1.62 V, 27 C | 913.7 | 0.2884 | 0.1718 | 0.1772 | 0.1905 | 28886 |
| ss, 1.62 V, 125 C | 1165.5 | 0.3121 | 0.1742 | 0.1790 | 0.1865 | 28843 |
| ff, 1.98 V, -40 C | 414.2 | 0.2525 | 0.1090 | 0.1123 | 0.1206 | 21355 |
| ff, 1.98 V, 27 C | 677.8 | 0.2560 | 0.1132 | 0.1166 | 0.1232 | 21360 |
| ff, 1.98 V, 125 C | 925.6 | 0.2703 | 0.1139 | 0.1172 | 0.1202 | 21327 |

The driver also writes `build/sizing/device_fom_linear.txt`, with Magic's linear well capacitance in place of the kit diodes (50 fF for the 390 um2 island and 190.4 fF for the 1417 um2 deep n-well, as `switch_stack_big` extracts). There, coff is 0.274 to 0.364 fF/um, the island branch 0.067 to 0.070 fF/um and the well 0.198 fF/um. At reverse bias the kit's junction is about three times Magic's, which is what separates the two tables.

The bias resistors barely move with temperature in simulation (25085 to 25123 ohm at tt), although the kit gives the res_xhigh_po body a tc1 of -2.47e-3/K. The model writes the body as a voltage-dependent resistance, and in ngspice 45 that resistance does not follow the model's tc, where a plain resistor on the same kind of model does. The program uses the simulated values, as the benches will.

## Wiring model

The program holds the arm's wiring as parts, each given in ohm an arm at tt, 27 C for 20 x 16 um fingers, with how it scales and the kit element whose corner and temperature coefficient it follows. The table sits at the top of `design/sp4t_sizing.tcl` and is meant to be replaced by the split of a new drawing.

| part | first drawing (ohm an arm) | kept drawing (ohm an arm) | scales as | kit element (tt / high / low, tc1) |
|---|---|---|---|---|
| licon | 2.31 | 2.31 | 1/W | rcn 182 / 296.1 / 103.6 ohm, 2.254e-4 |
| n+ gate edge to cut | 0.32 | 0.32 | 1/W | rdn 120 / 128.4 / 111.6 ohm/sq, 1.422e-3 |
| li, mcon, vias | 0.22 | 0.22 | 1/W | rcl1 9.3 / 18.61 / 3.91 ohm, 1.067e-3 |
| strips | 0.63 | 0.27 | 1/W | rm1 0.125 / 0.139 / 0.111 ohm/sq, 3.179e-3 |
| bus crossings | 0.97 | 0.70 | 1/bus width | rm1 |
| bus along the fingers | 0.74 | 0 | fingers/bus width | rm1 |
| total at 20 x 16 um | 5.19 | 3.82 | | |
| D to S metal coupling a device | 0.29 fF/um | 0.249 fF/um | W | `cap_vpp_finger__cor` 1.0 / 1.2 / 0.8 |

The first drawing's parts are the "as extracted" split of the 3x20x16 stack in `doc/stack_wiring.md`. Licon by geometry gives the same, 3 x 2 x 182 ohm x 0.68 um / 320 um = 2.32 ohm. The bus is fitted to the split's two three-stacks (1.34 ohm at 10 fingers, 1.71 ohm at 20), and its whole row is scaled by the bus width, strip ends included. The kept drawing has only totals (3.82 ohm at 20 x 16 um, 2.78 ohm at 30 x 16 um), so licon, n+ and contacts are taken over and the rest is split into strips that scale as 1/W and buses that do not. Its buses stay at 2.9 um, which met2's wide-metal spacing sets. The coupling is Magic's C-only extraction (0.29 fF/um from the plan's Sizing section and R14, 0.249 fF/um from `doc/stack_wiring.md`).

The corner values come from the kit's `rescap/res_typical__cap_typical.spice`, `res_high__cap_high.spice` and `res_low__cap_low.spice`, and tc1, tc2 and tref (30 C) from `continuous/models_resistors.spice`. Each part is scaled by the ratio of its element's corner value to tt and by its temperature factor over the factor at 27 C. The contacts row carries mcon's scaling (2.1 times at high R and 125 C), and the metal rows met1's (met3 differs little, 1.134 at high against 1.112). Metal width tolerances are not applied. The coupling takes the corner factor of the kit's vpp finger capacitor, which has no temperature coefficient. At ss, 125 C the first drawing's 5.19 ohm becomes 8.1 ohm, and 480 um devices carry 2.54 ohm of licon, the figure of R17.

## Switch model

The switch is solved as a nodal network at one frequency, with throw 1 on. The other throws are alike and the model holds no routing, so one state stands for all four. Each arm has two inner nodes and its own deep n-well node.

- An on device is its Ron over W plus a third of the arm's wiring. An off device is its coff plus the metal coupling, times W. The wiring of off devices is left out.
- Each device has its island branch from D and from S to the arm's deep n-well node. That node reaches ground through the well junction of three devices and through its 25 kohm feed.
- Each gate and body resistor is a conductance of 1/R to ground from the mean of the device's D and S, where a floating gate or body sits (R16). Each drain-source resistor is a conductance across its device. R is the table's simulated value, scaled from 25 kohm to the chosen value.
- Every port is 50 ohm. Insertion loss is -20 log |2 V(RF1) / Vs|, isolation is the same at an off throw, and |S11| is 20 log |2 V(RFC) / Vs - 1|.

Insertion loss and |S11| are taken at 925, 960, 1805, 1880, 1930, 1990, 2110 and 2170 MHz, and isolation at 2170 MHz. The sweeps use 925 and 2170 MHz only, where the worst values fell in every full-band run.

`-check DIR` writes the modelled switch as an ngspice deck at each point, with the kit's nfet_01v8, res_xhigh_po and junctions, the wiring as one resistor and the coupling as one capacitor a device, and compares it with the program at 925 and 2170 MHz. The program reads at most 0.019 dB more loss, 0.21 dB less isolation and 0.14 dB lower |S11| than ngspice, for both drawings at every point.

## Choice

Finger width stays at 16 um, which the wiring study found best. For each bus width the program sweeps the series device from 160 to 960 um in steps of two fingers, with the shunt device a quarter of it, and takes the narrowest width whose worst loss is within 0.01 dB of the least. The model holds no bus capacitance or area, so a wider bus always looks better, and we stop at the narrowest bus within 0.03 dB of the widest one tried.

| bus width (first drawing) | best series width | worst insertion loss |
|---|---|---|
| 0.8 um | 448 um | 1.663 dB |
| 1.2 um | 480 um | 1.575 dB |
| 1.6 um | 480 um | 1.533 dB |
| 2.4 um (chosen) | 480 um | 1.492 dB |
| 3.2 um | 480 um | 1.471 dB |

| series width, 2.4 um buses | 320 um | 384 um | 448 um | 480 um | 512 um | 576 um | 640 um | 768 um |
|---|---|---|---|---|---|---|---|---|
| worst insertion loss (dB) | 1.702 | 1.571 | 1.506 | 1.492 | 1.486 | 1.501 | 1.540 | 1.677 |

The bottom is flat from 448 to 576 um. Below it the on resistance dominates, above it the off capacitance of three arms at RFC. The worst case is ss, 1.62 V, 125 C at every width. The shunt arm is sized for isolation and area, since it barely touches the loss. We keep a quarter (128 um), which gives 28.5 dB, 8.5 dB above the row. For the kept drawing the buses are fixed at 2.9 um, and the same rule gives 512 um, 0.010 dB better than 480 um.

| shunt width at 480 um series | 64 um | 96 um | 128 um | 160 um | 192 um | 256 um |
|---|---|---|---|---|---|---|
| worst insertion loss (dB) | 1.489 | 1.489 | 1.492 | 1.496 | 1.502 | 1.514 |
| worst isolation (dB) | 25.83 | 27.29 | 28.54 | 29.62 | 30.57 | 32.18 |

The resistors stay at 25 kohm (R16). At 12.5 kohm the worst loss rises to 1.599 dB and at 8.3 kohm to 1.706 dB.

## Predicted figures

First drawing, 3 x 480 um series arms, 3 x 128 um shunt arms, 2.4 um buses, 25 kohm resistors. The on arm is devices plus wiring, and the off arm is the capacitance one off series arm puts on RFC at 2170 MHz with its throw grounded.

| point | on arm (ohm) | wiring (ohm) | off arm (fF) | insertion loss (dB) | isolation (dB) | S11 (dB) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 6.42 | 2.71 | 160.7 | 0.918 | 33.72 | -12.89 |
| tt, 1.8 V, 27 C | 7.76 | 3.01 | 163.9 | 1.043 | 32.44 | -12.61 |
| tt, 1.8 V, 125 C | 9.47 | 3.43 | 167.1 | 1.197 | 30.96 | -12.34 |
| ss, 1.62 V, -40 C | 8.54 | 3.90 | 186.8 | 1.171 | 30.88 | -11.46 |
| ss, 1.62 V, 27 C | 9.98 | 4.27 | 190.6 | 1.307 | 29.88 | -11.18 |
| ss, 1.62 V, 125 C | 12.02 | 4.74 | 194.9 | 1.492 | 28.54 | -10.89 |
| ff, 1.98 V, -40 C | 4.46 | 1.87 | 134.4 | 0.697 | 37.55 | -14.61 |
| ff, 1.98 V, 27 C | 6.36 | 2.13 | 136.8 | 0.868 | 34.99 | -14.28 |
| ff, 1.98 V, 125 C | 8.27 | 2.48 | 139.0 | 1.035 | 33.08 | -13.99 |

| case | series, shunt | worst insertion loss | worst isolation | worst S11 |
|---|---|---|---|---|
| first drawing, kit junctions | 480 um, 128 um | 1.492 dB | 28.54 dB | -10.89 dB |
| first drawing, Magic's linear wells | 480 um, 128 um | 1.363 dB | 29.11 dB | -12.49 dB |
| kept drawing, kit junctions | 512 um, 128 um | 1.427 dB | 28.76 dB | -10.78 dB |
| kept drawing, Magic's linear wells | 512 um, 128 um | 1.289 dB | 29.37 dB | -12.48 dB |

Every worst figure falls at ss, 1.62 V, 125 C. Isolation and |S11| meet their rows, but with less margin than the plan expected (30 dB and -13 dB). Three off series arms put 0.58 pF on RFC at ss, 125 C, against the plan's 0.3 pF, and 0.27 pF of that is the island junctions' path through the deep n-well. Magic's linear well capacitance, which signoff's extraction carries, reads 0.13 to 0.14 dB less loss and 1.6 to 1.7 dB lower |S11| than the kit's junctions.

The program also prints the worst loss with one thing changed. For the first drawing, halving the metal coupling gives 1.400 dB, removing it 1.316 dB, halving the licon part (a second column, whose junction capacitance is not counted) 1.386 dB, and both halvings together 1.295 dB. For the kept drawing the same rows read 1.341, 1.262, 1.326 and 1.242 dB. So with the kit's junctions the 1.30 dB target needs about half the coupling and half the licon of today's drawings.

## Extracted-arm switch

This section is the first drawing as the sizing step measured it.

`design/sp4t_arms/table.sh` builds the series and shunt cells, extracts them with `signoff extract` (parasitics "rc"), assembles the switch from eight of them with throw 1 selected and runs ngspice `sp` over 925 to 2170 MHz at the nine points (`design/sp4t_arms/README.md`). Its "scaled" netlists are extracted at each point with a copy of Magic's technology file in which every wiring layer and contact carries the kit's resistor corner and temperature law, so each extracted resistor follows its own layer. At ss, 125 C that takes the series arm's wiring from 2.79 to 4.44 ohm (480 um). "Extracted" is `signoff extract` as installed, with Magic's typical values at every point, and "schematic" the devices alone as `switch_stack` emits them.

Chosen sizes, 3 x 576 um series and 3 x 80 um shunt arms (`SERIES="-stack 3 -fingers 36 -width 16.0 ..." SHUNT="-stack 3 -fingers 5 -width 16.0 ..." design/sp4t_arms/table.sh`), beside the sizing program at the same sizes with Magic's linear wells (`tclsh design/sp4t_sizing.tcl -table build/sizing/device_fom_linear.txt -drawing kept -series 36 -shunt 5`):

| point | IL scaled | IL extracted | IL schematic | IL program | isolation scaled / program | S11 scaled / program |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.953 | 0.976 | 0.426 | 0.813 | 31.23 / 31.26 | -13.17 / -13.18 |
| tt, 1.8 V, 27 C | 1.057 | 1.057 | 0.502 | 0.914 | 30.12 / 30.16 | -13.05 / -13.03 |
| tt, 1.8 V, 125 C | 1.198 | 1.160 | 0.601 | 1.047 | 28.81 / 28.90 | -12.81 / -12.74 |
| ss, 1.62 V, -40 C | 1.127 | 1.051 | 0.481 | 0.995 | 29.28 / 28.51 | -12.87 / -12.42 |
| ss, 1.62 V, 27 C | 1.238 | 1.135 | 0.559 | 1.102 | 28.41 / 27.67 | -12.72 / -12.25 |
| ss, 1.62 V, 125 C | 1.408 | 1.272 | 0.678 | 1.261 | 27.33 / 26.53 | -12.39 / -11.92 |
| ff, 1.98 V, -40 C | 0.792 | 0.888 | 0.362 | 0.651 | 33.96 / 34.99 | -13.48 / -14.02 |
| ff, 1.98 V, 27 C | 0.938 | 1.015 | 0.483 | 0.792 | 31.69 / 32.72 | -13.37 / -13.85 |
| ff, 1.98 V, 125 C | 1.087 | 1.139 | 0.596 | 0.936 | 30.05 / 31.07 | -13.16 / -13.58 |

Insertion loss is the worst over the band (always at 2170 MHz), isolation the worst off throw at 2170 MHz, |S11| the worst over the band, all in dB. The worst of every column falls at ss, 1.62 V, 125 C.

The program reads 0.13 to 0.15 dB less loss than the scaled extracted arms at every point, more than the 0.1 dB the plan allows, and the cause was found. An extracted arm's drain and source each carry about 60 fF and 200 to 235 uS to AC ground at 2170 MHz (ss, 125 C), against 0.5 fF and about 100 uS in the schematic (one arm between two 50 ohm ports, admittances from `sp`). The path runs through the device's junctions into its p-well island, whose sheet resistance Magic extracts, and from the island through its capacitance to the deep n-well, which the n-well's 282 fF to the substrate holds near ground. The program's island branch is a pure capacitance. With every resistor inside the three body nets of the extracted arms set to 1 mohm, the switch at ss, 125 C reads 1.267 dB, 0.006 dB from the program's 1.261 dB, and |S11| -11.74 dB (program -11.92 dB). So the p-well's resistance costs 0.141 dB, and the program, which leaves it out, is that much optimistic. Its isolation stays 0.6 to 0.8 dB pessimistic at ss and 1 dB optimistic at ff, which the 7 dB of margin makes no matter; that difference was not traced. Shorting the n-well's resistance instead changed nothing (1.446 against 1.447 dB at 480 um).

### Attempts at 1.30 dB

Every figure is the scaled extracted switch's worst insertion loss, at ss, 1.62 V, 125 C, from `design/sp4t_arms/table.sh` or `bias.sh` with the sizes named.

| attempt | worst IL | isolation | S11 |
|---|---|---|---|
| first drawing, 480 um series, 120 um shunt | 1.626 dB | 28.74 dB | -12.85 dB |
| first drawing, 320 um series | 1.838 dB | 31.90 dB | -13.80 dB |
| present drawing (met2 and met3 straps, 2.9 um buses), 480 um, 120 um | 1.447 dB | 29.57 dB | -13.19 dB |
| 320 um, 120 um | 1.705 dB | 32.68 dB | -14.20 dB |
| 640 um, 120 um | 1.410 dB | 27.40 dB | -11.73 dB |
| 480 um, 80 um | 1.445 dB | 28.72 dB | -13.27 dB |
| 576 um, 80 um (chosen) | 1.408 dB | 27.33 dB | -12.39 dB |
| 480 um, gate and body resistors 12.5 kohm | 1.498 dB | | |
| 480 um, 8.3 kohm | 1.573 dB | | |
| 480 um, 50 kohm | 1.477 dB | | |
| 480 um, 100 kohm | 1.549 dB | | |
| 480 um, 120 um, a body tap every 10 fingers | 1.451 dB | 29.70 dB | -12.58 dB |
| 480 um, 120 um, a body tap every 6 fingers | 1.468 dB | 28.87 dB | -12.17 dB |

What limits the loss at ss, 1.62 V, 125 C, for the chosen sizes:

- The devices alone give 0.678 dB.
- The wiring, the p-well and the metal coupling at Magic's typical values take the extracted switch to 1.272 dB. The resistor corner and 125 C raise the wiring by about 1.6 times and add 0.136 dB more, to 1.408 dB. The licon column alone is about 2.1 ohm of the arm's wiring there (1.28 ohm at 576 um by geometry, times 1.63 for the high corner's rcn).
- The p-well's resistance under the devices costs 0.141 dB. More body taps inside the device shorten that path, but each tap breaks the diffusion, adds junction and island area, and the loss rose rather than fell.
- Wider series devices stop paying at about 576 um, where the three off arms' capacitance at RFC outweighs the falling on resistance; the shunt width barely matters.
- Larger bias resistors lower the schematic's loss but raise the extracted switch's, because their longer bodies widen the islands; smaller ones cost what R16 expected.

Not tried at this step: a second licon column, moving the bias resistors out of the islands, strapping the body taps in metal, and low-threshold devices. The second drawing (below) moved the resistors out, and the second licon column was tried on the honest netlist.

### What the signed-off figure contains

The switch's insertion loss row will be judged by signoff on Magic's extraction, whose wiring resistors carry Magic's typical values at every corner and temperature. On these arms that reads 1.272 dB at ss, 1.62 V, 125 C against 1.408 dB with the kit's corner and temperature, 0.136 dB optimistic, so a switch that passes on Magic's netlist with less margin than that can fail in silicon. Two ways close it: our own extracted netlist given to signoff through `extracted = "path"`, whose wiring resistors follow the kit's corner parameters and temperature law as the scaled netlists here do, or a `tool:` row for the insertion loss with the scaled run standing in as our own check. We take the first, because `design/sp4t_arms` already writes such netlists from Magic itself, each matching the schematic and holding all of Magic's capacitance. It is trusted only through an own check that comes with it (R14): `sp` at the nine points on it and on Magic's netlist with the same resistor scaling applied to both, within 0.05 dB, each device's coupling at least 95% of Magic's, and a planted fault that removes the coupling. Each layout fault must rebuild it in its copy (R18). That check and the switch's configuration come with the switch's schematic and layout, in a later issue.

Two things that the extraction itself leaves out stay outside both netlists. Magic's well capacitance is linear and about a third of the kit's junction at reverse bias: with the kit's junctions the sizing program reads 0.14 dB more loss (1.427 against 1.289 dB at 512 um). And the bias resistors carry no temperature coefficient in ngspice 45 (about 0.03 dB). Both raise the loss that silicon would show above any figure here, so the margin to the 1.5 dB row at ss, 125 C is smaller than 0.09 dB, and may be none.

## Honest view

The honest view is the scaled extraction of each point with two things put back that neither Magic's netlist nor ngspice holds. `tools/honest.tcl` builds it from each extracted arm and the arm's layout, and `table.sh` runs it as its first column.

- Magic writes each p-well island's capacitance to the deep n-well as a few linear capacitors (0.12 fF/um2 of area, no sidewall) on nodes of the island's extracted p-well network, and the deep n-well's capacitance to the substrate likewise on a few NW nodes. Each of those capacitors becomes the kit's junction on the same two nodes, `sky130_fd_pr__model__parasitic__diode_pw2dn` from the island node to NW or `sky130_fd_pr__model__parasitic__diode_ps2dn` from VSS to NW. Each junction carries the capacitor's share of its island's or well's area and perimeter, which `tools/wells.tcl` measures on the cell's layout (the deep n-well less the n-well for each island, the deep n-well with its n-well band for the well). So the p-well's resistance stays in series with the junction (R23). The diodes' rs is set to zero, as in `design/device_fom.sh`.
- Every gate, body and drain-source resistor, and the deep n-well feeds, use a copy of the kit's res_xhigh_po whose body carries the kit's temperature law, 1 + tc1 (T - 25) + tc2 (T - 25)^2 with tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 (`write_honest_models` in `tools/kit.sh`). The kit's own body ignores its model's tc in ngspice 45, because its value holds v(). A 25 kohm resistor reads 28.88 kohm at ss at every temperature as the kit has it, and 34.08, 28.74 and 22.11 kohm at -40, 27 and 125 C in the copy.

Each honest run also prints its junctions' operating point (`show d : vd`), and `table.sh` prints the largest junction voltage over the nine points, with a warning if it is above zero. In every run here the largest was -1.62 V, at ss, so no junction was forward biased at the operating point. This is a DC check. The junction under a large RF swing is for the P1dB bench (R7).

The junction capacitance that the view adds was compared once with a hand calculation, in the test `honest_junction_hand`. The junctions on the first island of the extracted `switch_stack_arm`, with the island at 0 V and the deep n-well at 1.62 V, ss, 125 C, draw their capacitance from one AC source at 1 MHz. By hand, cj (1 + cta dT) / (1 + V / (pb - tpb dT))^mj with the pw2dn model's parameters (dT = 95 K) gives 0.2970 fF/um2, and the sidewall term 0.3302 fF/um.

| drawing | island | hand | ngspice | with area and perimeter swapped |
|---|---|---|---|---|
| first | 728.4 um2, 114.8 um | 254.22 fF | 253.81 fF | 274.62 fF |
| second | 289.9 um2, 68.1 um | 108.58 fF | 108.42 fF | 115.96 fF |

The test holds the two within 1%, and the swapped value lies 7 to 8% away. Magic's linear capacitance for the same islands is 91.3 and 37.0 fF, so at the slow, hot point the kit's junction is 2.8 to 2.9 times Magic's.

### The first drawing in the honest view

`design/sp4t_arms/table.sh` on the first drawing at the chosen sizes, worst figures at ss, 1.62 V, 125 C, and `design/sp4t_arms/split.sh`, which takes the view apart at that point:

| netlist | insertion loss | isolation | S11 |
|---|---|---|---|
| scaled (wiring at the point's corner and temperature) | 1.408 dB | 27.33 dB | -12.39 dB |
| scaled, resistors with their temperature law | 1.436 dB | 27.36 dB | -12.44 dB |
| scaled, the kit's junctions | 1.577 dB | 27.26 dB | -11.67 dB |
| honest (both) | 1.603 dB | 27.28 dB | -11.71 dB |
| scaled, p-well resistors shorted | 1.267 dB | 27.13 dB | -11.74 dB |
| honest, p-well resistors shorted | 1.405 dB | 26.31 dB | -10.59 dB |

So the honest figure of the first drawing was 1.603 dB. The estimate of about 1.58 dB in the plan held, and R23's fear of up to 1.9 dB did not come true: the p-well's resistance cost 0.198 dB with the kit's junctions against 0.141 dB with Magic's.

## Second drawing

The levers were tried first on the honest netlists of the first drawing, by scaling parts of the netlist at ss, 125 C (`design/sp4t_arms/levers.sh`). That tells what each lever can buy before anything is drawn.

| change to the honest netlist | first drawing | second drawing |
|---|---|---|
| none | 1.603 dB | 1.290 dB |
| coupling across the devices halved | -0.078 dB | -0.073 dB |
| wiring of the channel nets halved | -0.173 dB | -0.167 dB |
| wiring of the channel nets 1.406 times | +0.138 dB | +0.133 dB |
| coupling 0.474 times, wiring 1.406 times (the best coupling probe below) | +0.053 dB | +0.054 dB |
| drain and source junction area 2.214 times | +0.138 dB | +0.106 dB |
| a second licon column: wiring 0.72 times, junction area 2.214 times | +0.039 dB | +0.011 dB |
| island and well junctions 0.6 times | -0.193 dB | -0.064 dB |

Wiring is the dearest part, at about 0.09 dB an ohm an arm at ss, 125 C. So the coupling cannot be bought with wiring. In a probe of five strip drawings on the 3 x 30 x 16 um stack (`make -C design/wiring`), every drawing that halved the coupling raised the wiring. Dropping the drain strips' met2 strap and the source strips' full met1 gave 0.118 fF/um at 3.91 ohm, against 0.249 fF/um at 2.78 ohm. Pads every 1 um on the source strips gave 0.200 fF/um at 2.98 ohm. On the netlist the first of these costs 0.053 dB and the second is a wash, so neither was drawn. Of the remaining 0.118 fF/um, 0.070 fF/um is the li strips themselves. A second licon column halves the licon part but more than doubles the drain and source junctions, and it loses on both drawings. The wells were the lever.

Two drawings were made and recorded, each built and run through `table.sh` at the chosen sizes. Wiring and coupling are Magic's, at tt, 27 C, on the 3 x 30 x 16 um stack (`make -C design/wiring SHAPES="3x30x16"`). Island and well sizes are `wells.tcl` on the arm.

| drawing | honest IL | isolation | S11 | scaled IL | wiring | coupling | island | deep n-well and band |
|---|---|---|---|---|---|---|---|---|
| first (the sizing step's) | 1.603 dB | 27.28 dB | -11.71 dB | 1.408 dB | 2.78 ohm | 0.249 fF/um | 728.4 um2, 114.8 um | 2535.4 um2, 205.4 um |
| attempt 1: gate and body resistors over the substrate outside the deep n-well's ring, routed across it on met2 | 1.340 dB | 26.32 dB | -11.87 dB | 1.210 dB | 2.77 ohm | 0.249 fF/um | 429.4 um2, 83.4 um | 1565.7 um2, 172.5 um |
| attempt 2 (kept): each island cut to its device and body taps; buses, route landings and drain-source resistors over the n-well | 1.290 dB | 26.45 dB | -12.22 dB | 1.184 dB | 2.74 ohm | 0.249 fF/um | 289.9 um2, 68.1 um | 1508.2 um2, 168.1 um |

All figures are worst at ss, 1.62 V, 125 C, with 3 x 576 um series and 3 x 80 um shunt arms. The first attempt did more than the netlist trial promised (-0.263 dB against -0.193 dB), because the p-well that it removed lay under the resistors, far from the devices behind the most p-well resistance. With it gone, the p-well's resistance costs 0.028 dB in the honest view, and 0.011 dB after the second attempt. The third attempt allowed was not made, because the second met the target.

Three levers of the issue were not drawn. Strapping the body taps in metal attacks the p-well's resistance, which now costs 0.011 dB. One deep n-well a device would add two rings of sidewall, and the well junction's sidewall (0.75 fF/um at 1.62 V reverse, ss, 125 C, by the ps2dn model's equations) is what dominates the well's capacitance to the substrate (126 of 190 fF on the kept arm, against 0.043 fF/um2 of area). Buses on met4 and met5 were probed with met4 alone, which left the extracted Ron unchanged; Magic would not stack via4 on via3 over the same area.

The kept drawing taken apart at ss, 125 C (`split.sh`):

| netlist | insertion loss | isolation | S11 |
|---|---|---|---|
| scaled | 1.184 dB | 26.57 dB | -13.28 dB |
| scaled, resistors with their temperature law | 1.216 dB | 26.60 dB | -13.34 dB |
| scaled, the kit's junctions | 1.261 dB | 26.41 dB | -12.17 dB |
| honest | 1.290 dB | 26.45 dB | -12.22 dB |
| honest, p-well resistors shorted | 1.279 dB | 26.41 dB | -12.14 dB |

### Widths

The sizing program was run again with the kept drawing's wells (`design/device_fom.sh`, whose default is now the second drawing's wells; `big` gives the first drawing's). The wiring and coupling of the kept drawing are within 1.5% of the program's `kept` column (2.74 against 2.78 ohm at 30 x 16 um, 0.249 fF/um), so that column stands. The program's sweep has its least worst loss at 640 um (1.236 dB) and picks 576 um (1.246 dB), the narrowest within 0.01 dB. For the shunt it takes a quarter of the series width, but 80 um reads 1.248 dB against 1.246 dB. We keep 576 and 80 um. The extracted arms agree:

| series width | honest worst IL | isolation | S11 |
|---|---|---|---|
| 480 um, attempt 1 | 1.376 dB | 27.70 dB | -12.63 dB |
| 576 um, attempt 1 | 1.340 dB | 26.32 dB | -11.87 dB |
| 672 um, attempt 1 | 1.349 dB | 25.25 dB | -11.16 dB |
| 528 um, kept | 1.312 dB | 27.15 dB | -12.61 dB |
| 576 um, kept | 1.290 dB | 26.45 dB | -12.22 dB |
| 640 um, kept | 1.285 dB | 25.69 dB | -11.76 dB |

640 um is 0.005 dB better than 576 um, for 0.8 dB less isolation, 0.5 dB worse |S11| and 11% more area. The program reads 0.04 dB less loss than the honest view at 576 um (1.248 against 1.290 dB), because it leaves out the p-well's resistance and the bias resistors' temperature law.

### The kept drawing at the nine points

`SERIES="-stack 3 -fingers 36 -width 16.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000" SHUNT="-stack 3 -fingers 5 -width 16.0 ..." design/sp4t_arms/table.sh` on the drawing of commit d647265, which `layout/` holds unchanged:

| point | IL honest | IL scaled | IL extracted | IL schematic | isolation honest | S11 honest |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.788 | 0.764 | 0.784 | 0.426 | 30.20 | -13.59 |
| tt, 1.8 V, 27 C | 0.909 | 0.863 | 0.864 | 0.503 | 29.12 | -13.39 |
| tt, 1.8 V, 125 C | 1.068 | 0.993 | 0.970 | 0.600 | 27.93 | -13.21 |
| ss, 1.62 V, -40 C | 0.980 | 0.921 | 0.851 | 0.482 | 28.37 | -12.68 |
| ss, 1.62 V, 27 C | 1.108 | 1.026 | 0.933 | 0.560 | 27.55 | -12.45 |
| ss, 1.62 V, 125 C | 1.290 | 1.184 | 1.062 | 0.677 | 26.45 | -12.22 |
| ff, 1.98 V, -40 C | 0.618 | 0.623 | 0.707 | 0.362 | 32.80 | -14.61 |
| ff, 1.98 V, 27 C | 0.782 | 0.764 | 0.831 | 0.483 | 30.57 | -14.39 |
| ff, 1.98 V, 125 C | 0.956 | 0.907 | 0.952 | 0.596 | 29.02 | -14.21 |

All in dB; insertion loss is the worst of the band, always at 2170 MHz. Every worst figure falls at ss, 1.62 V, 125 C. Magic's own extraction, which signoff judges, reads 0.228 dB less than the honest view there, so a switch that passes signoff's row with less margin than that can miss it in silicon. At ff the honest view reads a little less than the extraction, because the low corner and -40 C lower the wiring.

## The laid-out switch

`design/sp4t_arms/layout.sh` runs the honest view on the whole switch as `layout/blocks/sp4t.tcl` draws it: the sp bench of `signoff/sp4t.toml` (four states) on the layout's own extraction at each point, with the wiring at the point's corner and temperature, the kit's junctions on all 24 islands and 8 deep n-wells, and every res_xhigh_po with its temperature law, the 8 deep n-well feeds included. Beside it are the scaled extraction alone and Magic's extraction as signoff makes it. It extracts through `signoff/sp4t_magic.toml`, since `signoff/sp4t.toml` now names our reduced netlist. The run below used the sources of commit c2311b4, whose bench holds the ports a few mV above VSS (next section), at 28 frequencies:

| point | IL honest | IL scaled | IL extracted | isolation honest | isolation extracted | S11 honest | S11 extracted |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.834 | 0.808 | 0.837 | 25.72 | 25.62 | -13.39 | -14.14 |
| tt, 1.8 V, 27 C | 0.969 | 0.916 | 0.916 | 25.11 | 25.34 | -13.25 | -13.98 |
| tt, 1.8 V, 125 C | 1.140 | 1.055 | 1.023 | 24.32 | 24.89 | -13.03 | -13.68 |
| ss, 1.62 V, -40 C | 1.045 | 0.977 | 0.904 | 24.84 | 25.05 | -12.58 | -13.79 |
| ss, 1.62 V, 27 C | 1.183 | 1.091 | 0.986 | 24.27 | 24.76 | -12.34 | -13.62 |
| ss, 1.62 V, 125 C | 1.380 | 1.256 | 1.115 | 23.51 | 24.24 | -12.06 | -13.26 |
| ff, 1.98 V, -40 C | 0.656 | 0.660 | 0.760 | 26.91 | 26.30 | -14.38 | -14.54 |
| ff, 1.98 V, 27 C | 0.824 | 0.804 | 0.882 | 26.02 | 25.93 | -14.16 | -14.35 |
| ff, 1.98 V, 125 C | 1.006 | 0.953 | 1.002 | 25.15 | 25.49 | -13.96 | -14.06 |

All in dB. The largest junction voltage at any operating point was -1.619 V, so no junction was forward biased. The honest worst insertion loss is 1.380 dB, which meets the 1.5 dB row with 0.12 dB to spare. The same run at commit 60550d8, before the ports were biased, read 1.367 dB; each of its figures could move by a few hundredths of a dB on the rounding described below. Isolation keeps 3.5 dB to its row in the honest view. No row that signoff passes is missed by the honest view, so no `honest:` row stands.

Isolation lost about 3 dB to the routing (24.2 dB on Magic's extraction against 27.2 dB for the arms alone). The VSS wiring carries most of it. On Magic's network at ss, 1.62 V, 125 C with the reduced netlist's physics (below), every VSS resistor scaled by 1e-4 raised isolation from 22.67 to 25.79 dB, while the same on the RF nets moved it by 0.12 dB and on the gates by 0.001 dB (`design/sp4t_arms/scale_nets.sh VSS 1e-4`, then `'RFC|RF[1-4]'` and `'x(series|shunt)[1-4]_g[1-3]'`, on the sources of commit c2311b4). Each shunt arm returns to the VSS pin through the guard ring, so some ohms of ring sit in series with every shunt arm, and the three grounded throws share them.

## The reduced netlist

`signoff/sp4t.toml` simulates our own netlist of the switch (`tools/reduced.sh`, `make reduced`). It is Magic's rc network of the laid-out switch at the high resistor corner and Magic's maximum wiring capacitance, with the kit junction's small-signal capacitance at ss, 125 C and 1.62 V of reverse bias in place of Magic's island and deep n-well capacitors, reduced by `tools/reduce.tcl`:

| | Magic's network | reduced at commit c2311b4 | reduced since 48410d9 |
|---|---|---|---|
| transistors | 492 fingers | the same 492 | 168 instances of up to three fingers |
| wiring resistors | 16815 (typical), 16799 to 16831 (high corner, three temperatures) | 820, each with tc1 and tc2 | 481, each with tc1 and tc2 |
| capacitors | 2009 | 5396 | 3328 |
| wiring capacitance | 4542 fF (typical) | 6595 fF, 2809 fF of it the wells' junctions (Magic's linear wells: 1613 fF) | the same |
| `sp` at ss, 1.62 V, 125 C | 14 to 16 CPU-s on the converted network with KLU | 5.8 CPU-s | 2.5 CPU-s with KLU |
| largest agreement gap over the nine points | | 0.013 dB | 0.027 dB |

The fingers of one device share one node on its drain, source and gate nets. Up to six neighbouring fingers, found along the chain that their body nodes form in the p-well (about 113 ohm between neighbours), make one run; the run is one instance for each way round that Magic wrote its fingers, with the fingers' mean junction areas and its body on the run's middle finger. Those bodies, the ports and the well junctions' nodes stay, and everything else on a net is eliminated exactly, so what is left of RFC is six resistors among its pin and the four arms' merged drains, each gate net is one resistor to its gate resistor's pin, and each body net is the chain between the runs' bodies and the junctions' nodes. The resistors' own pins hang on one resistor each. A capacitor on an eliminated node moves to the node's neighbours in proportion to their conductance, leaving out neighbours of under 5% of it.

We tried coarser and finer forms on Magic's network at ss, 1.62 V, 125 C with the reduced netlist's physics and the biased bench, with scripts that were not kept. One node for each device's body (as one instance of 36 fingers would have) moved |S11| by 0.167 dB and isolation by 0.08 dB, and joining the bodies of neighbouring pairs still moved |S11| by 0.061 dB, because the p-well's 113 ohm between fingers sits in series with the junctions of every finger. With each finger an instance and its own body (commit c2311b4) every gap stayed within 0.014 dB, but a P1dB staircase cost 831 CPU-s. Runs of six with the body on the middle finger cut the transients by about three (with KLU) and stay within 0.027 dB. Joining the fingers on the drain and source nets moved isolation by 0.010 dB and the loss by 0.004 dB, and on the gate nets by 0.001 dB. A star of the VSS net round its pin, which drops the resistance that the grounded throws share, read isolation 1.2 dB high at tt, 27 C in a run before the bench was biased.

The netlist holds plain numbers, as signoff needs. Each resistor's value at 27 C and its tc1 and tc2 come from three extractions at -40, 27 and 125 C, each with Magic's technology scaled to the kit's high corner and temperature law layer by layer, so at those three temperatures the netlist gives exactly the reduction of that temperature's network. Between them the fit is quadratic, where the kit's law for each layer is quadratic too. Magic numbers the eliminated nodes afresh in each extraction, and resistors' pins and deep n-well nodes too, so each resistor pin is named by its device and pin (`VSS__X12_2`) and each deep n-well junction node by the bodies and VSS across its junctions (`NET__j1`) before the three are matched; two nodes with the same junctions stop the reduction. The capacitors are placed by the 27 C network. The three netlists' devices, terminals and edges must agree, or the reduction stops. One node of each net bears the net's name, as in signoff's own extractions, so that a bench probes `xdut.xseries2.n1` on the schematic and on this netlist alike.

Every point carries the slow, hot junction and the high-corner wiring, so the netlist is exact only at ss, 125 C, where every worst figure falls, and pessimistic elsewhere. The capacitance is Magic's maximum corner (the `hrhc` variant of its technology), not a factor: at that corner met1's area term rises from 25.78 to 35.7 aF/um2 and its sidewall term falls from 44 to 37.6 aF/um.

### Agreement with Magic's network

The reduction is checked against the network it came from, converted with the same physics: Magic's network of the same temperature with the same resistor values, the same capacitors and the same junction capacitors on the same nodes, and the kit's bias resistors as ngspice simulates them. `make agreement` runs the sp bench on both at ss, 1.62 V, 125 C in CI and compares each device's drain-source capacitance with Magic's before any corner factor; `design/sp4t_arms/agreement.sh` runs the same at the nine points. On the sources of commit 48410d9:

| point | loss reduced | loss Magic | gap | isolation reduced | isolation Magic | gap | S11 reduced | S11 Magic | gap |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 1.035 | 1.033 | +0.0025 | 24.54 | 24.51 | +0.0253 | -12.45 | -12.44 | -0.0075 |
| tt, 1.8 V, 27 C | 1.148 | 1.145 | +0.0033 | 23.94 | 23.92 | +0.0250 | -12.30 | -12.29 | -0.0123 |
| tt, 1.8 V, 125 C | 1.298 | 1.294 | +0.0040 | 23.23 | 23.21 | +0.0229 | -12.03 | -12.00 | -0.0244 |
| ss, 1.62 V, -40 C | 1.108 | 1.104 | +0.0037 | 24.02 | 24.00 | +0.0266 | -12.17 | -12.16 | -0.0085 |
| ss, 1.62 V, 27 C | 1.225 | 1.220 | +0.0045 | 23.44 | 23.41 | +0.0263 | -12.00 | -11.99 | -0.0135 |
| ss, 1.62 V, 125 C | 1.397 | 1.392 | +0.0053 | 22.69 | 22.66 | +0.0247 | -11.67 | -11.65 | -0.0253 |
| ff, 1.98 V, -40 C | 0.950 | 0.949 | +0.0011 | 25.17 | 25.14 | +0.0239 | -12.79 | -12.78 | -0.0064 |
| ff, 1.98 V, 27 C | 1.107 | 1.105 | +0.0019 | 24.46 | 24.44 | +0.0229 | -12.61 | -12.60 | -0.0115 |
| ff, 1.98 V, 125 C | 1.269 | 1.266 | +0.0025 | 23.75 | 23.73 | +0.0202 | -12.35 | -12.33 | -0.0243 |

All in dB. Every gap is within 0.027 dB, about half the 0.05 dB limit; the runs of fingers read slightly more loss and isolation than Magic's network, and a little more |S11|. At commit c2311b4, with each finger apart, the largest gap was 0.013 dB and the loss read 0.009 dB low. Each of the 24 devices keeps 100.0% of Magic's drain-source capacitance, 173 fF across each series device and 24 to 25 fF across each shunt device.

Beside the honest run of the previous section, the reduced netlist reads 1.397 against 1.380 dB of loss at ss, 1.62 V, 125 C, and 22.69 against 23.51 dB of isolation and -11.67 against -12.06 dB of |S11|, where the honest view keeps Magic's typical wiring capacitance and the bias resistors follow their temperature law. So signoff's figure is the honest one or worse at the worst point. The reduced netlist leaves out the junctions' dependence on the RF swing and the bias resistors' temperature law.

### Rounding at zero drain-source voltage

While the reduction was being checked, the sp figures of both netlists moved by up to 0.007 dB of loss, 0.05 dB of isolation and 0.03 dB of |S11| when any group of resistors was scaled by 1.0001, and not at all when the same netlist was run again. The cause is the kit's nfet_01v8 at exactly zero drain-source voltage, where every device of the bench sat: it takes its source from the sign of a rounding residue near 1e-21 V, and the drain admittance of an off finger at 2 GHz is 12% larger one way than the other (`-1.656e-4` against `-1.463e-4` S imaginary at ss, 125 C). The schematic, whose devices see no residue, did not move. The sp bench now holds RFC 2 mV and each throw 1 mV above VSS, so every device has a definite sign, and with it the figures moved by under 0.0001 dB on the same perturbations. The figures that signoff judged on Magic's network before this change carry that rounding, a few hundredths of a dB.

## Transient rows

The three transient benches run on the reduced netlist at every point that signoff gives them, throw 1 selected, with signoff's reltol 1e-4 and KLU.

`benches/sp4t_p1db.sp` measures the bias poles first, where it runs: an AC current into each floating node of an off and an on series arm and an off shunt arm (gates, bodies and the first middle node, all of which a stack of two has too), and the frequency where each node's impedance has fallen 3 dB. The largest gives the time constant. It then runs one staircase at 1.9 GHz with a 10 ps step: the first level, 0 dBm of available power, lasts two time constants and a window of five cycles, and every later level three time constants and the window, each with two cycles more. The gain of each level is 20 log(2 |V(RF1, f0)| / A) from ngspice `fourier` over its last five whole cycles, which end a cycle before the level does, and the level counts only where that gain lies within 0.05 dB of the same window two time constants earlier. P1dB is interpolated where the gain first falls 1 dB below the first level's, or the top level is printed as a lower bound. A level that does not settle, a pole that is not found or a transient that stops short leaves the figure out. Holding later levels for two time constants only, the step from 0 to 17 dBm drifted by 0.099 dB at ff, 1.98 V, 125 C, so they hold three. A window that ended on the next level's step once read 143 dB, from the cubic interpolation of ngspice's fourier grid across the tiny steps round the step of the source, so the windows stop a cycle short.

`benches/sp4t_switching.sp` drives a 0 dBm carrier at 925 MHz and steps the controls from throw 2 to throw 1 and back, each transient from the operating point of the state it leaves, with a 100 ps edge 10 ns after the carrier starts and 100 ns after it. RF1's amplitude in each whole cycle comes from a single-bin DFT on a grid of 40 points a cycle filled by cubic interpolation; the on-state amplitude is the mean of the last four cycles before the turn-off edge. The time runs from the edge's middle to where that amplitude crosses 90% (on) or 10% (off), interpolated between cycles, and the slower edge is the figure.

`benches/sp4t_iip3.sp` drives two tones at 1.88 and 1.90 GHz, both whole harmonics of 20 MHz with their products at 1.86 and 1.92 GHz, so one 50 ns window holds each exactly. It steps from 3 to 9 dBm a tone, settling 50 ns before each window, and the intercept is P + (P_tone - P_product) / 2 at the upper level, where the tones rise 1:1 within 0.1 and the products 3:1 within 0.3. At 6 and 12 dBm (18 dBm at the peaks of the envelope) the products rose 6:1 at tt, 27 C, as the floating bodies and gates began to move, and at 0 dBm they sank into the simulation's floor near -90 dBc. 50 and 150 ns of settling gave the same intercept within 0.01 dB.

From `signoff run signoff/sp4t.toml` at commit 48410d9:

| point | bias pole | gain at 0, 15, 17 dBm | P1dB | switching on, off | IIP3 |
|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 24.4 ns | -0.953, -0.959, -0.989 dB | above 17 dBm | 21.8, 21.7 ns | |
| tt, 1.8 V, 27 C | 24.6 ns | -1.063, -1.073, -1.132 dB | above 17 dBm | 23.5, 23.5 ns | 46.0 dBm |
| tt, 1.8 V, 125 C | 25.4 ns | -1.199, -1.225, -1.298 dB | above 17 dBm | 25.7, 26.0 ns | |
| ss, 1.62 V, -40 C | 30.3 ns | -1.021, -1.028, -1.043 dB | above 17 dBm | 21.9, 21.2 ns | |
| ss, 1.62 V, 27 C | 30.5 ns | -1.133, -1.143, -1.175 dB | above 17 dBm | 23.6, 23.0 ns | |
| ss, 1.62 V, 125 C | 30.9 ns | -1.289, -1.305, -1.344 dB | above 17 dBm | 25.8, 25.6 ns | 43.0 dBm |
| ff, 1.98 V, -40 C | 20.5 ns | -0.874, -0.879, -0.927 dB | above 17 dBm | 21.4, 21.3 ns | 48.1 dBm |
| ff, 1.98 V, 27 C | 20.4 ns | -1.027, -1.043, -1.126 dB | above 17 dBm | 22.5, 22.7 ns | |
| ff, 1.98 V, 125 C | 20.4 ns | -1.180, -1.225, -1.334 dB | above 17 dBm | 24.5, 24.9 ns | |

Every level settled within 0.026 dB. The small-signal gain at 1.9 GHz is the sp bench's loss at that frequency: on the schematic at tt, 27 C, -0.49524 against 0.49500 dB (test `p1db_gain_is_insertion_loss`).

### Our P1dB target and the stack fault

A stack of two still meets the 15 dBm row, so the fault `stack_two` is judged by our own row `p1db_target`: at least 20.5 dBm at ff, 1.98 V, 125 C, from levels of 0, 17, 19, 21 and 23 dBm. Full staircases on the reduced netlists of both, with scripts that were not kept, put the three-stack at 22.93 dBm at tt, 27 C, 22.14 dBm at ff, 125 C and above 23 dBm at ss, 125 C (0.83 dB at 23 dBm), and the two-stack at 20.03, 19.27 and 20.90 dBm; both compress first at ff, 125 C. signoff's own runs at commit 48410d9 read 22.14 dBm for the switch and 19.27 dBm for the copy with stacks of two, so the row sits 1.6 dB under the switch and 1.2 dB over the fault. The two-stack layout needed one change to the switch's drawing: with an even stack the shunt arm's drain bus does not line up with the series arm's source bus, so met4 now spans both where they differ in height (the three-stack `sp4t.mag` came out identical). The two-stack switch is clean in LVS but fails met5.2 in DRC, which the fault does not run; the switch itself is only drawn with stacks of three.

### The junction

The reduced netlist carries the junction's capacitance, not its non-linearity. `design/sp4t_arms/junction_p1db.sh` runs the same P1dB bench on the honest view of the laid-out switch, with the kit's diodes on every island node and deep n-well and the bias resistors' temperature law, at the nine points (4559 CPU-s, four at a time):

| point | bias pole | small-signal gain | gain at 17 dBm | P1dB |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | 27.0 ns | -0.773 dB | -0.799 dB | above 17 dBm |
| tt, 1.8 V, 27 C | 23.4 ns | -0.903 dB | -0.957 dB | above 17 dBm |
| tt, 1.8 V, 125 C | 18.9 ns | -1.063 dB | -1.147 dB | above 17 dBm |
| ss, 1.62 V, -40 C | 34.8 ns | -0.970 dB | -0.996 dB | above 17 dBm |
| ss, 1.62 V, 27 C | 29.9 ns | -1.101 dB | -1.148 dB | above 17 dBm |
| ss, 1.62 V, 125 C | 23.5 ns | -1.284 dB | -1.344 dB | above 17 dBm |
| ff, 1.98 V, -40 C | 22.8 ns | -0.608 dB | -0.630 dB | above 17 dBm |
| ff, 1.98 V, 27 C | 19.5 ns | -0.772 dB | -0.829 dB | above 17 dBm |
| ff, 1.98 V, 125 C | 15.4 ns | -0.947 dB | -1.062 dB | above 17 dBm |

With levels to 23 dBm (`LEVELS="levels=5 dbm1=17 dbm2=19 dbm3=21 dbm4=23"`), the honest view compressed 1 dB at 22.32 dBm at ff, 125 C, against 22.14 dBm on the reduced netlist, and 0.82 dB at 23 dBm at ss, 125 C, against 0.83 dB. Its run at tt, 27 C stopped at 275 ns ("tran simulation(s) aborted") and gives no figure. So the junction costs no P1dB measurable here on this drawing, and no `honest:p1db` row stands. The honest bias poles are largest when cold (34.8 ns at ss, -40 C), because the bias resistors follow their temperature law there; the reduced netlist, which ngspice simulates without that law, puts the largest at 125 C (30.9 ns), so signoff's guard at -40 C looks back about 15% less far than the honest one would.

### Second methods

- Small-signal gain: the sp bench's loss at 1.9 GHz, within 0.0002 dB (above).
- Switching time: by hand, the on arm's gate charges through its 25 kohm with the pole that the P1dB bench measures at its node (26.6 ns at ss, 125 C), and throw 1 passes 90% of its on-state amplitude at 925 MHz with its gate near 0.92 V of 1.62 V (an AC sweep of the gate on the reduced netlist), so 26.6 ln(1.62 / 0.70) = 22.3 ns against 25.8 ns simulated. Turning off, 10% is reached near 0.49 V, 31.8 ns by the same hand rule against 25.6 ns, because throw 2's turning on pulls RF1 down too.
- IIP3: the usual rule of P1dB + 9.6 dB does not hold for this switch: it would give about 32 dBm at ff, 125 C, where the two tones on the reduced netlist give 43 to 48 dBm. The switch barely bends at small signals; it compresses when the floating bodies and gates move, as the products' 6:1 rise at 12 dBm a tone shows. The full form outside CI put the tones 1 MHz apart, at 1.899 and 1.900 GHz, at 3 and 9 dBm a tone, on a copy of the bench with that spacing, on the reduced netlist at tt, 1.8 V, 27 C (2319 CPU-s, 4 us of simulated time): the fundamentals rose 0.999 dB a dB but the products 3.74 dB a dB, outside the bench's 3 +/- 0.3, so the bench gives no figure there. The intercepts that each level would give are 44.5 dBm (3 dBm) and 42.3 dBm (9 dBm), against 46.0 dBm from the short form at 20 MHz at the same point. We read this as the floating gates and bodies, whose bias poles lie near 6 MHz, following the 1 MHz beat of the two tones and not the 20 MHz one; we did not run a spacing between them to show it. Both forms lie far above the 24 dBm stretch row, but the short form's figure is an upper estimate for tones closer than the bias poles. Only two levels were run; the plan's full form with more levels was not.

## Open points

- The arms' honest figure meets 1.30 dB by 0.01 dB, and the switch's routing took 0.077 dB of its 0.10 dB.
- The routing costs about 3 dB of isolation, most of it in the VSS wiring that the shunt arms return through; not yet mended.
- The P1dB row is met by a lower bound of 17 dBm at every point; the 1 dB point itself is known only where the target row and the full staircases measured it.
- The switch is drawn only with stacks of three; a stack of two is clean in LVS and not in DRC.
- The sizing program leaves out the p-well's resistance and the bias resistors' temperature law, and reads 0.04 dB optimistic on the kept drawing. Its wiring column is the earlier drawing's, 1.5% above the kept one.
- The honest view keeps Magic's wiring capacitance at typical values at every corner. The substrate is one ideal node in every netlist here, so its resistance is in none of them.
- Magic's island capacitance runs 4 to 21% above its 0.12 fF/um2 of drawn area (more on the small shunt islands). We did not trace the extra, which is replaced by the kit's junction in the honest view.
- met4 over the 2.9 um buses, tried on the 3 x 30 x 16 um stack, left the extracted Ron unchanged at 7.516 ohm, which we did not explain. It was not kept.

## Commands

From the project's root:

```
design/device_fom.sh                      # the kept drawing's wells; "design/device_fom.sh build/sizing big" for the first
tclsh design/sp4t_sizing.tcl -check build/sizing/check
tclsh design/sp4t_sizing.tcl -drawing kept -check build/sizing/check_kept
tclsh design/sp4t_sizing.tcl -table build/sizing/device_fom_linear.txt -series 30 -bus 2.4
tclsh design/sp4t_sizing.tcl -drawing kept -table build/sizing/device_fom_linear.txt -series 32
for fingers in 20 30 40; do tclsh design/sp4t_sizing.tcl -table build/sizing/device_fom_linear.txt -series $fingers -bus 0.8; done
tclsh tests/run.tcl -only '*sizing*'
SERIES="-stack 3 -fingers 36 -width 16.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000" \
  SHUNT="-stack 3 -fingers 5 -width 16.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000" \
  sh -c 'design/sp4t_arms/table.sh && design/sp4t_arms/split.sh && design/sp4t_arms/levers.sh'
make layout schematic && design/sp4t_arms/layout.sh
tclsh tests/run.tcl -only '*honest*'
make agreement && design/sp4t_arms/agreement.sh
design/sp4t_arms/scale_nets.sh VSS 1e-4
TAU_NS=26.0 design/sp4t_cost/run.sh top build/netlist/sp4t_reduced.spice
```

The driver takes about 3 s. The program takes about 30 s with its sweeps, 3 s with `-series`, and 25 s more with `-check`. It exits 1 when the worst figures miss the 1.30 dB target or a row, and 2 on a missing or garbled table. The outputs of these runs are in `build/sizing/`.
