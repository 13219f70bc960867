# Wiring resistance and coupling of switch_stack

Each finger of `pontoon::switch_stack` reaches its buses through one column of licon cuts (185 ohm a cut at 0.34 um pitch), an li strip, an mcon column and a met1 strip. The strips that run to the top bus are strapped on met2 over their length. The strips that run to the bottom bus are strapped on met3 instead, through a via1 and via2 stack on a narrow met2 pad every 2 um, so that no two neighbouring strips, which are a drain and a source, share a strap metal. Both buses are 2.9 um of met1, met2 and met3 joined by via arrays, and a bus shared by two devices (n1, n2) is drawn as one piece across both. For three 480 um devices this wiring adds 2.74 ohm to the devices' 4.73 ohm, and the metal couples 0.249 fF/um across each device. The resistors and buses have since left the p-well islands (`doc/sp4t_sizing.md`, Second drawing), which moved the wiring by 0.04 ohm and the coupling not at all.

## Runs

All devices are nfet_01v8, L 0.15, with 25 kohm gate, body and D-S resistors. Ron is DC at tt, 27 C, gate at 1.8 V, 10 mV on D, with S, B and VSS at 0 V and NW at 1.8 V (ngspice `op`, one thread). The wiring part is RC minus schematic. The coupling is the sum of the C-only extraction's capacitors across each device (D to n1, n1 to n2, n2 to S, or D to S for one device), over the stack's device count and each device's width.

The table is made by `make -C design/wiring` from the project's root (`SHAPES="3x40x12 ..."` gives other stacks). Cell names end in `_l0p150_rg25000_rb25000_rds25000`.

| cell | fingers x width | schematic (ohm) | C only (ohm) | RC (ohm) | wiring (ohm) | coupling (fF/um) |
|---|---|---|---|---|---|---|
| switch_stack_1x10x32p000_... | 10 x 32 um | 2.367 | 2.367 | 4.640 | 2.27 | 0.248 |
| switch_stack_1x20x16p000_... | 20 x 16 um | 2.373 | 2.373 | 3.562 | 1.19 | 0.249 |
| switch_stack_1x40x8p000_... | 40 x 8 um | 2.384 | 2.384 | 3.474 | 1.09 | 0.254 |
| switch_stack_3x10x32p000_... (big) | 10 x 32 um | 7.080 | 7.080 | 14.063 | 6.98 | 0.248 |
| switch_stack_3x20x16p000_... | 20 x 16 um | 7.096 | 7.096 | 10.919 | 3.82 | 0.250 |
| switch_stack_3x40x8p000_... | 40 x 8 um | 7.128 | 7.128 | 10.813 | 3.68 | 0.254 |
| switch_stack_3x30x16p000_... (480 um) | 30 x 16 um | 4.731 | 4.731 | 7.516 | 2.78 | 0.249 |

The table above is of the drawing before the second one. On the second drawing, `SHAPES="3x30x16 3x36x16"` gave 7.473 ohm RC, 2.74 ohm of wiring and 0.249 fF/um for 30 x 16 um, and 6.360 ohm RC, 2.42 ohm and 0.249 fF/um for the arm's 36 x 16 um; the other rows were not run again.

At 480 um a device, 40 x 12 um fingers gave 2.74 ohm and 0.251 fF/um, 60 x 8 um 2.85 ohm and 0.254 fF/um, and 24 x 20 um 3.34 ohm and 0.248 fF/um (`SHAPES="3x40x12 3x60x8 3x24x20"`).

## How the drawing got there

Each step below was built and measured on the 480 um arm (3 x 30 x 16 um) with `make -C design/wiring SHAPES="3x30x16"`, and the kept drawing is the last row. Only that drawing remains in `layout/switch_stack.tcl`.

| drawing | wiring (ohm) | coupling (fF/um) |
|---|---|---|
| first drawing: 0.26 um met1 strips strapped on met2, 0.8 um met1+met2 buses | 4.50 | 0.287 |
| 2.0 um met1+met2+met3 buses, strips on met1 alone (0.23 um) | 4.68 | 0.172 |
| 2.0 um buses, strips strapped on met2 | 3.25 | 0.288 |
| 2.0 um buses, only the top-bus strips strapped on met2 | 3.97 | 0.198 |
| 2.0 um buses, top-bus strips on met2, bottom-bus strips on met3 | 2.98 | 0.249 |
| 3.0 um buses, the same, a via stack every 1 um | 2.73 | 0.263 |
| 3.0 um buses, a via stack every 2 um | 2.77 | 0.249 |
| 4.0 um buses, a via stack every 2 um | 2.66 | 0.249 |
| 2.9 um buses, a via stack every 2 um | 2.78 | 0.249 |
| the same, bias resistors outside the deep n-well, buses over the n-well (second drawing, kept) | 2.74 | 0.249 |

Strapping every strip on one metal puts each drain strip 0.17 um from two source strips on both met1 and met2. Dropping the straps halves the coupling but doubles the strips' resistance, which at 16 um fingers costs more than the buses save. Putting the two kinds of strip on different metals keeps most of both gains. Buses of 3 um and more run into met2's wide-metal spacing (met2.3a, met2.3b), so they stay at 2.9 um. A second licon column, which would halve the licon floor (about 1.6 ohm an arm at 480 um and 27 C) at the cost of wider strips and more junction capacitance, was not drawn or measured.

| file in design/wiring | holds |
|---|---|
| `cells.tcl` | Magic batch that draws the cells named on its command line with `pontoon::switch_stack -out build/wiring` |
| `ron.sp` | the DC deck |
| `coupling.awk` | the sum of the capacitors across the devices of one extracted netlist |
| `Makefile` | builds, writes a configuration for each extraction and extracts with `signoff extract` (parasitics "c" and "rc"), runs the deck on the schematic and both extractions (three at a time) and prints the table |

Every output goes to build/wiring: the cells in `mag/`, `gds/` and `netlist/`, the netlists that the deck runs on in `schematic/`, `c/` and `rc/`, one folder a run in `ron/`, and the table in `table.md`. A run of the seven default cells took about a minute on the eight-core machine shared with other jobs, most of it the rc extraction and ngspice loading the kit's library 21 times.

## The first drawing, split by part

The rest of this note is about the first drawing (met2-strapped strips, 0.8 um met1+met2 buses), whose figures were:

| cell | fingers x width | schematic (ohm) | RC (ohm) | wiring (ohm) |
|---|---|---|---|---|
| 1x10x32 | 10 x 32 um | 2.367 | 4.886 | 2.52 |
| 1x20x16 | 20 x 16 um | 2.373 | 3.696 | 1.32 |
| 1x40x8 | 40 x 8 um | 2.384 | 3.645 | 1.26 |
| 3x10x32 | 10 x 32 um | 7.080 | 15.523 | 8.44 |
| 3x20x16 | 20 x 16 um | 7.096 | 12.290 | 5.19 |
| 3x40x8 | 40 x 8 um | 7.128 | 12.806 | 5.68 |

They were made by the same `make -C design/wiring` on that drawing, and the 16.5 ohm of the big stack quoted in doc/design_review.rst before the met2 straps cannot be rerun from the repository.

### Where the resistance was

This split cannot be reproduced from the repository. It was solved by a Python script, `network.py`, which was never committed and is gone. The table below, and every statement in this note given "by the split", rest on it alone. Its input is regenerated, because each rc extraction of `make -C design/wiring` leaves Magic's unsimplified network in build/wiring/extract_rc/cells/CELL/rc/flat.res.ext (15,029 resistors for the 1x10x32 cell).

The script put a linear resistor of the schematic's finger Ron in place of each finger and solved D to S. This matched the ngspice RC figure within 0.01 ohm. The power in each group of resistors, over the current squared, splits the total exactly. "As extracted" is Magic's network. "Spread" cuts every finger into slices that enter the diffusion at each licon cut, which is how the channel current reaches the contacts in silicon. Spread is our estimate of silicon and has not been measured.

| part (ohm) | 1x10x32 as extracted / spread | 1x20x16 | 1x40x8 | 3x10x32 as extracted / spread | 3x20x16 as extracted |
|---|---|---|---|---|---|
| licon | 1.04 / 0.76 | 0.77 / 0.79 | 0.79 / 0.81 | 3.13 / 2.26 | 2.31 |
| met1+met2 strips over the device | 0.73 / 0.94 | 0.21 / 0.24 | 0.06 / 0.06 | 2.18 / 2.80 | 0.63 |
| buses and strip ends | 0.15 / 0.15 | 0.17 / 0.17 | 0.24 / 0.24 | 1.34 / 1.30 | 1.71 |
| n+ from gate edge to cut (0.14 um) | 0.12 / 0.11 | 0.11 / 0.11 | 0.11 / 0.11 | 0.35 / 0.32 | 0.32 |
| li, mcon, via1 | 0.10 / 0.07 | 0.07 / 0.07 | 0.07 / 0.07 | 0.29 / 0.21 | 0.22 |
| edge ladder and uneven finger current | 0.39 / 0.02 | 0.00 / 0.01 | 0.00 / 0.01 | 1.16 / 0.05 | 0.01 |
| total wiring | 2.52 / 2.03 | 1.32 / 1.37 | 1.26 / 1.30 | 8.44 / 6.93 | 5.19 |

The licon column is the floor. Every S/D strip has one column of cuts and serves two fingers, so a device of total width W has about W/0.68 cuts on each side, and the licon part is close to 2 x 185 x 0.68 / W = 0.79 ohm at 320 um whatever the finger shape. That is a third of the device's own Ron. By the split, the strips scale as the finger width squared at fixed total width (0.94, 0.24 and 0.06 ohm spread), so 32 um fingers pay for their long strips, and the buses grow with the finger count. In a stack, the n1 and n2 buses carry the whole current across an island to the next device. From the first table, the three-stack's wiring is 0.9, 1.2 and 1.9 ohm above three single devices at 10, 20 and 40 fingers. By the split, at 10 and 20 fingers all of that is in the buses, which is why 40 x 8 is worse than 20 x 16 in the stack.

### What the large resistors are

Magic treats the S/D columns in two ways. On a column between two gates, each terminal hangs on one diffusion node through 120 x 0.14 / W ohm (0.525 ohm at 32 um), and every licon cut of the column goes from that node to li. Only at 32 um fingers, and only on the two outer columns of each device, Magic draws the n+ under the cuts as a ladder of 145.7 ohm steps (0.34 um of 0.28 um wide n+ at 120 ohm/sq) and places the terminal at mid-height. The regenerated raw networks hold 180 such steps a device at 32 um fingers and none at 16 or 8 um. Worked out from its values, that ladder with a 185 ohm cut on every step is about 90 ohm from the terminal, against about 2 ohm for the whole cut column. The outer fingers carry less current, and by the split the device loses about 0.5 ohm (as extracted against spread). In signoff's reduced netlist of the big stack (build/wiring/rc/ for the 3x10x32 cell), this ladder shows up as the 185 to 213 ohm resistors on D's two outer terminals (t3, t8) and as the 110 to 700 ohm ones on four n2 terminals (t0, t1, t12, t19), because n2 holds the outer columns of the second and third devices. The other 60 to 700 ohm and kohm resistors, on n1 and the remaining n2 terminals, are links that node elimination leaves between terminals. In the raw network those terminals sit on their diffusion node through 0.525 ohm, so the links are not layout elements and carry little current.

So the lumping is a property of the extractor. By the split it is small (1.5 of the 8.44 ohm in the big stack), and at 16 um fingers, where there is no ladder, the spread estimate is within 0.05 ohm of the extraction. The remaining wiring is a property of the drawn layout. By the split, the signed-off figure for 32 um fingers is pessimistic by about 0.5 ohm a device.

### What the first drawing taught

- 16 um fingers avoid the edge ladder, and 32 um fingers pay for their long strips.
- The licon column is a floor of about 0.8 ohm per 320 um of device.
- By the split, the buses were the largest part after licon at 20 x 16 um (1.7 ohm), most of it in the n1 and n2 crossings, which the wider three-metal buses of the present drawing took up.
- Magic's rc extraction stays the sign-off reference. A finger-merged netlist through `extracted` would have to keep the licon, strip and bus resistance to be honest.
