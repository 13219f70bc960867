# Wiring resistance of switch_stack

Each finger of `pontoon::switch_stack` reaches its bus through one column of licon cuts (185 ohm a cut at 0.34 um pitch), an li strip, an mcon column, a 0.26 um met1 strip strapped on met2, and the 0.8 um met1+met2 bus. At 320 um a device, this wiring adds 1.3 to 2.5 ohm to a device Ron of 2.37 ohm. Most of it is real and will be in silicon. Only about 0.5 ohm a device at 32 um fingers comes from the way Magic lumps a finger's terminal.

## Runs

All devices are nfet_01v8, L 0.15, 320 um a device, with 25 kohm gate, body and D-S resistors. Ron is DC at tt, 27 C, gate at 1.8 V, 10 mV on D, with S, B and VSS at 0 V and NW at 1.8 V (ngspice `op`, one thread). The wiring part is RC minus schematic.

| cell | fingers x width | schematic (ohm) | C only (ohm) | RC (ohm) | wiring (ohm) |
|---|---|---|---|---|---|
| switch_stack_1x10x32p000_... | 10 x 32 um | 2.367 | 2.367 | 4.886 | 2.52 |
| switch_stack_1x20x16p000_... | 20 x 16 um | 2.373 | 2.373 | 3.696 | 1.32 |
| switch_stack_1x40x8p000_... | 40 x 8 um | 2.384 | 2.384 | 3.645 | 1.26 |
| switch_stack_3x10x32p000_... (big) | 10 x 32 um | 7.080 | 7.080 | 15.52 | 8.44 |
| switch_stack_3x20x16p000_... | 20 x 16 um | 7.096 | 7.096 | 12.29 | 5.19 |
| switch_stack_3x40x8p000_... | 40 x 8 um | 7.128 | 7.128 | 12.81 | 5.68 |

The cells were made in a Magic batch (`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc`) with

    pontoon::switch_stack -out /work/main/build/wiring -stack 3 -fingers 20 -width 16.0 -length 0.15 \
        -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000

and extracted with `signoff extract build/wiring/wiring.toml CELL` (`parasitics = "rc"`) and with `build/wiring/wiring_c.toml` (`"c"`). The netlists, decks and logs are in build/wiring/. The 3x20x16 and 3x40x8 cells were built after the netlist gained AD, AS, PD and PS. The drawing is the same, and junction sizes do not move a DC Ron. The 16.5 ohm of the big stack quoted elsewhere was measured before the source and drain strips were strapped on met2. With the straps, `signoff extract signoff/primitives.toml switch_stack_big` gives 15.52 ohm.

## Where the resistance is

To split the total, we read Magic's unsimplified network (build/wiring/extracted/raw/CELL.res.ext, about 15,000 resistors for one device), put a linear resistor of the schematic's finger Ron in place of each finger, and solved D to S (build/wiring/network.py). This gives the ngspice RC figure to within 0.01 ohm. The power in each group of resistors, over the current squared, splits the total exactly. "As extracted" is Magic's network. "Spread" cuts every finger into slices that enter the diffusion at each licon cut, which is how the channel current reaches the contacts in silicon. Spread is our estimate of silicon and has not been measured.

| part (ohm) | 1x10x32 as extracted / spread | 1x20x16 | 1x40x8 | 3x10x32 as extracted / spread | 3x20x16 as extracted |
|---|---|---|---|---|---|
| licon | 1.04 / 0.76 | 0.77 / 0.79 | 0.79 / 0.81 | 3.13 / 2.26 | 2.31 |
| met1+met2 strips over the device | 0.73 / 0.94 | 0.21 / 0.24 | 0.06 / 0.06 | 2.18 / 2.80 | 0.63 |
| buses and strip ends | 0.15 / 0.15 | 0.17 / 0.17 | 0.24 / 0.24 | 1.34 / 1.30 | 1.71 |
| n+ from gate edge to cut (0.14 um) | 0.12 / 0.11 | 0.11 / 0.11 | 0.11 / 0.11 | 0.35 / 0.32 | 0.32 |
| li, mcon, via1 | 0.10 / 0.07 | 0.07 / 0.07 | 0.07 / 0.07 | 0.29 / 0.21 | 0.22 |
| edge ladder and uneven finger current | 0.39 / 0.02 | 0.00 / 0.01 | 0.00 / 0.01 | 1.16 / 0.05 | 0.01 |
| total wiring | 2.52 / 2.03 | 1.32 / 1.37 | 1.26 / 1.30 | 8.44 / 6.93 | 5.19 |

The licon column is the floor. Every S/D strip has one column of cuts and serves two fingers, so a device of total width W has about W/0.68 cuts on each side, and the licon part is close to 2 x 185 x 0.68 / W = 0.79 ohm at 320 um whatever the finger shape. That is a third of the device's own Ron. The strips scale as the finger width squared at fixed total width (0.94, 0.24 and 0.06 ohm spread), so 32 um fingers pay for their long strips. The buses grow with the finger count. In a stack, the n1 and n2 buses carry the whole current across an island to the next device. The three-stack's wiring is 0.9, 1.2 and 1.9 ohm above three single devices at 10, 20 and 40 fingers, and at 10 and 20 fingers the split puts all of that in the buses. This is why 40 x 8 is worse than 20 x 16 in the stack.

## What the large resistors are

Magic treats the S/D columns in two ways. On a column between two gates, each terminal hangs on one diffusion node through 120 x 0.14 / W ohm (0.525 ohm at 32 um), and every licon cut of the column goes from that node to li. Only at 32 um fingers, and only on the two outer columns of each device, Magic draws the n+ under the cuts as a ladder of 145.7 ohm steps (0.34 um of 0.28 um wide n+ at 120 ohm/sq) and places the terminal at mid-height. Worked out from its values, that ladder with a 185 ohm cut on every step is about 90 ohm from the terminal, against about 2 ohm for the whole cut column. The outer fingers carry less current, and the device loses about 0.5 ohm (as extracted against spread). In signoff's reduced netlist of the big stack, this ladder shows up as the 185 to 213 ohm resistors on D's two outer terminals (t3, t8) and as the 110 to 700 ohm ones on four n2 terminals (t0, t1, t12, t19), because n2 holds the outer columns of the second and third devices. The other 60 to 700 ohm and kohm resistors, on n1 and the remaining n2 terminals, are links that node elimination leaves between terminals. In the raw network those terminals sit on their diffusion node through 0.525 ohm, so the links are not layout elements and carry little current.

So the lumping is a property of the extractor, but it is small (1.5 of the 8.44 ohm in the big stack) and it disappears at 16 um fingers, where the spread estimate is within 0.05 ohm of the extraction. The remaining wiring is a property of the drawn layout. For 32 um fingers the signed-off figure is pessimistic by about 0.5 ohm a device. For 16 um fingers, our spread estimate and the extraction agree.

## For the sizing step

- Use 20 x 16 um fingers. The three-stack drops from 15.52 to 12.29 ohm with the same device width, and 40 x 8 um is no better.
- Budget 0.8 ohm of licon per 320 um of device (2.3 ohm for the arm) as fixed. The measured 3x20x16 wiring is 5.19 ohm, which is over the plan's 3 to 4.5 ohm.
- The buses are the largest part after licon at 20 x 16 (1.7 ohm, of which 1.2 ohm is the n1 and n2 crossings). We expect wider or doubled inter-device buses to recover most of the 1.2 ohm they add over single devices. A second licon column would halve the licon part, but at the cost of a wider S/D strip and more junction capacitance. We have measured neither change.
- Keep Magic's rc extraction for sign-off. A finger-merged netlist through `extracted` would have to keep the licon, strip and bus resistance to be honest, and the only part it could remove is the edge ladder, which 16 um fingers already avoid.

The wiring capacitance on the D and S nets of the C-only extractions is 117 to 120 fF for every single-device shape (sum of extracted capacitors touching D or S). We did not simulate insertion loss or isolation, any other corner than tt, or any layout change beyond finger shape.
