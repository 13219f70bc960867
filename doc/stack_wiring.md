# Wiring resistance of switch_stack

Each finger of `pontoon::switch_stack` reaches its bus through one column of licon cuts (185 ohm a cut at 0.34 um pitch), an li strip, an mcon column, a 0.26 um met1 strip strapped on met2, and the 0.8 um met1+met2 bus. At 320 um a device, this wiring adds 1.3 to 2.5 ohm to a device Ron of 2.37 ohm. By the split further down, most of it is real and will be in silicon, and only about 0.5 ohm a device at 32 um fingers comes from the way Magic lumps a finger's terminal.

## Runs

All devices are nfet_01v8, L 0.15, 320 um a device, with 25 kohm gate, body and D-S resistors. Ron is DC at tt, 27 C, gate at 1.8 V, 10 mV on D, with S, B and VSS at 0 V and NW at 1.8 V (ngspice `op`, one thread). The wiring part is RC minus schematic.

The table is made by `make -C design/wiring` from the project's root. Cell names end in `_l0p150_rg25000_rb25000_rds25000`.

| cell | fingers x width | schematic (ohm) | C only (ohm) | RC (ohm) | wiring (ohm) |
|---|---|---|---|---|---|
| switch_stack_1x10x32p000_... | 10 x 32 um | 2.367 | 2.367 | 4.886 | 2.52 |
| switch_stack_1x20x16p000_... | 20 x 16 um | 2.373 | 2.373 | 3.696 | 1.32 |
| switch_stack_1x40x8p000_... | 40 x 8 um | 2.384 | 2.384 | 3.645 | 1.26 |
| switch_stack_3x10x32p000_... (big) | 10 x 32 um | 7.080 | 7.080 | 15.523 | 8.44 |
| switch_stack_3x20x16p000_... | 20 x 16 um | 7.096 | 7.096 | 12.290 | 5.19 |
| switch_stack_3x40x8p000_... | 40 x 8 um | 7.128 | 7.128 | 12.806 | 5.68 |

Every figure matches the earlier run to the digits it gave (15.52, 12.29 and 12.81 ohm for the three-stacks), so no old figure is kept. The changes to the drawing since then did not move any of them.

| file in design/wiring | holds |
|---|---|
| `cells.tcl` | Magic batch that draws the six cells with `pontoon::switch_stack -out build/wiring` |
| `wiring_c.toml`, `wiring_rc.toml` | signoff configurations for `signoff extract`, parasitics "c" and "rc", on the locked limits of the primitives |
| `ron.sp` | the DC deck |
| `Makefile` | builds, extracts with both configurations, runs the deck on the schematic and both extractions (18 runs, three at a time) and prints the table |

Every output goes to build/wiring. The cells are in `mag/`, `gds/` and `netlist/`, the netlists that the deck runs on in `schematic/`, `c/` and `rc/` (both extractions write build/extracted/CELL.spice, so each set is copied away before the next), one folder a run in `ron/`, and the table in `table.md`. A whole run takes 65 to 80 s on the eight-core machine shared with other jobs (140 to 170 s of CPU). About half a minute of it is the rc extraction, and most of the rest is ngspice loading the kit's library 18 times.

The 3x10x32 cell is `switch_stack_big` under another name (the two drawings are identical), so the big stack's RC Ron is 15.52 ohm. The 16.5 ohm of the big stack quoted in doc/design_review.rst was measured before the source and drain strips were strapped on met2. design/wiring draws only the current layout and cannot rerun that figure.

## Where the resistance is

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

## What the large resistors are

Magic treats the S/D columns in two ways. On a column between two gates, each terminal hangs on one diffusion node through 120 x 0.14 / W ohm (0.525 ohm at 32 um), and every licon cut of the column goes from that node to li. Only at 32 um fingers, and only on the two outer columns of each device, Magic draws the n+ under the cuts as a ladder of 145.7 ohm steps (0.34 um of 0.28 um wide n+ at 120 ohm/sq) and places the terminal at mid-height. The regenerated raw networks hold 180 such steps a device at 32 um fingers and none at 16 or 8 um. Worked out from its values, that ladder with a 185 ohm cut on every step is about 90 ohm from the terminal, against about 2 ohm for the whole cut column. The outer fingers carry less current, and by the split the device loses about 0.5 ohm (as extracted against spread). In signoff's reduced netlist of the big stack (build/wiring/rc/ for the 3x10x32 cell), this ladder shows up as the 185 to 213 ohm resistors on D's two outer terminals (t3, t8) and as the 110 to 700 ohm ones on four n2 terminals (t0, t1, t12, t19), because n2 holds the outer columns of the second and third devices. The other 60 to 700 ohm and kohm resistors, on n1 and the remaining n2 terminals, are links that node elimination leaves between terminals. In the raw network those terminals sit on their diffusion node through 0.525 ohm, so the links are not layout elements and carry little current.

So the lumping is a property of the extractor. By the split it is small (1.5 of the 8.44 ohm in the big stack), and at 16 um fingers, where there is no ladder, the spread estimate is within 0.05 ohm of the extraction. The remaining wiring is a property of the drawn layout. By the split, the signed-off figure for 32 um fingers is pessimistic by about 0.5 ohm a device.

## For the sizing step

- Use 20 x 16 um fingers. The three-stack drops from 15.52 to 12.29 ohm with the same device width, and 40 x 8 um is no better.
- Budget 0.8 ohm of licon per 320 um of device (2.3 ohm for the arm) as fixed. The 3x20x16 wiring is 5.19 ohm, which is over the plan's 3 to 4.5 ohm.
- By the split, the buses are the largest part after licon at 20 x 16 (1.7 ohm), and the 1.2 ohm that the stack adds over three single devices is in the n1 and n2 crossings. Wider or doubled inter-device buses should recover most of that 1.2 ohm. A second licon column would halve the licon part, but at the cost of a wider S/D strip and more junction capacitance. Neither change has been measured.
- Keep Magic's rc extraction for sign-off. A finger-merged netlist through `extracted` would have to keep the licon, strip and bus resistance to be honest, and by the split the only part it could remove is the edge ladder, which 16 um fingers already avoid.

The wiring capacitance on the D and S nets of the C-only extractions is 117 to 120 fF for every single-device shape (the sum of the capacitors touching D or S in build/wiring/c/CELL.spice). Insertion loss, isolation, corners other than tt and layout changes beyond finger shape were not simulated.
