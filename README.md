# pontoon-cells

pontoon-cells is a library of parameterised layout primitives for the SKY130 1.8 V devices, written as Magic Tcl procs. One call of a primitive draws a cell and writes its SPICE subcircuit from the same parameters, so LVS compares two descriptions that were made apart. The library is proved by two receiver blocks drawn from it: an SP4T receive switch (925 to 2170 MHz) and a second-order switched-capacitor delta-sigma modulator.

All six primitives are built and signed off: `pontoon::switch_stack`, the stacked deep n-well switch that each arm of the SP4T is made of, the two rings that every device sits in, `pontoon::ptap_ring` and `pontoon::dnw_ring`, and the modulator's analog core and capacitors, `pontoon::matched_pair`, `pontoon::current_mirror` and `pontoon::mim_array`. The SP4T switch is drawn from them, clean in DRC and LVS, and meets every row of its specification (insertion loss, isolation, return loss, P1dB, switching time and area) on our own reduced netlist of its layout. The modulator's integrator OTA, comparator preamp and capacitor arrays are drawn from them too, and meet the OTA's gain and settling rows and our own decision-time row; its loop is not built yet. What is still open is listed, one item a row, in `signoff/pending`.

## Commands

On a fresh machine with the tools below, from the project's root:

| command | does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` and runs `signoff run` on every configuration |
| `make test` | the same, plus the project's own tests (`tclsh tests/run.tcl`), the ring check, the centroid check, the agreement check and the ideal-loop check; CI runs it as `make -j2 test`, so that the modulator's sign-off runs beside the switch's reduction, the tests and the other sign-offs |
| `make layout` | only the layouts and netlists of the named sets |
| `make ring-check` | the ring closure check on every built cell that holds a ring |
| `make cell ARGS="ptap_ring -width 20 -height 10 -rows 2"` | one cell with chosen parameters, into `build/cell/` |
| `make schematic` | the blocks' schematic netlists, `build/netlist/sp4t.spice`, `dsm_ota.spice` and `dsm_preamp.spice`, and the modulator's SNDR deck from its testbench schematic, `build/bench/dsm_sndr.sp` |
| `make deck` | copies that deck to `benches/dsm_sndr.sp`, after an edit of `xschem/dsm_tb.sch` |
| `make joined` | the modulator's cells as `signoff/dsm.toml` simulates them, Magic's extraction with each device's fingers joined, `build/netlist/CELL_joined.spice` |
| `make reduced` | the SP4T's reduced netlist, `build/netlist/sp4t_reduced.spice`, from three rc extractions (about 2 minutes) |
| `make agreement` | the reduced netlist against Magic's network: each device's coupling, and the sp bench at ss, 1.62 V, 125 C |
| `make ideal-check` | after `signoff run signoff/dsm.toml`: the SNDR at each corner against the ideal loop on the same record |
| `signoff sim signoff/dsm_full.toml sndr --corner tt --at periods=16384 --at cycles=13 --at amplitude=0.2` | the SNDR bench's full form, outside CI |
| `make picture` | a PNG of the SP4T's layout, `build/sp4t.png` |
| `make lef` | the SP4T's LEF, `build/views/sp4t.lef`, of which `views/sp4t.lef` is the committed copy |
| `make random-sets SEED=1 COUNT=16` | a score, not a gate: COUNT random legal sets of each primitive through drc and lvs (`tools/random_sets.tcl`) |
| `tclsh tests/run.tcl -only input_ptap_kit` | one test, or a glob of tests (`-only '*ring*'`); run `make layout` first |
| `bash .ci/run` | CI: installs what is missing, runs `make -j2 test`, prints the open items |

The build writes `build/mag/CELL.mag`, `build/gds/CELL.gds` and `build/netlist/CELL.spice` for each cell. Nothing under `build/` is committed.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the kit's DRC and LVS, extracts parasitics, simulates the benches at the corners and holds each figure to the locked limits in `signoff/*.limits.toml`. A configuration is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Primitives

Every primitive is called the same way, from Magic with the library loaded (`source layout/pontoon.tcl`):

    pontoon::ptap_ring -width 20 -height 10 -rows 2 -out build/mine

Each call checks every parameter first. A parameter set that the primitive cannot draw cleanly is refused with a message that starts with the primitive's name and names the parameter and the rule, and nothing is written. Otherwise the call writes `OUT/mag/CELL.mag`, `OUT/gds/CELL.gds` and `OUT/netlist/CELL.spice` and returns the cell's name. Three parameters are common to all:

| parameter | default | meaning |
|---|---|---|
| `-name` | made from the parameters, e.g. `ptap_ring_20p000x10p000_r2_g0p500` | cell name |
| `-out` | `build` | output folder |
| `-kit` | the loaded technology | must be `sky130A` |

Sizes are in um and must lie on the 0.005 um grid. Resistor values are in ohm at tt and 27 C, and the drawn length comes from the kit model's effective width, not from the drawn squares. The named sets of each primitive are in `layout/params.tcl`, and every one of them is built by `make layout` and judged by `signoff/primitives.toml`.

### switch_stack

N stacked nfet_01v8 in one deep n-well, each device in its own p-well island with body taps on both sides, and an optional res_xhigh_po drain-source resistor on the n-well beside each island. Each device's res_xhigh_po gate resistor sits above the deep n-well's ring and its res_xhigh_po body resistor below it, over the substrate, and both reach the device across the ring on met2. The buses and the landings of those routes lie over the n-well around the islands, so that an island holds only its device and body taps. The gate and body resistors have their substrate terminal on VSS, and the drain-source resistors on NW. Every drain and source strip is met1; the strips that run to the top bus are strapped on met2 and those that run to the bottom bus on met3, so that neighbouring strips share no strap metal, and the buses are 2.9 um of met1, met2 and met3 (`doc/stack_wiring.md`). The deep n-well ring and the p-tap guard ring are drawn by the same code as the ring primitives.

| port | layer | use |
|---|---|---|
| D | met1 | drain of the first device |
| S | met1 | source of the last device |
| G | met2 | common end of the gate resistors |
| B | met2 | common end of the body resistors |
| NW | met1 | n-well ring and deep n-well, and the n-well under the drain-source resistors |
| VSS | met1 | p-tap guard ring, and the substrate under the gate and body resistors |

| parameter | unit | default | bound | rule |
|---|---|---|---|---|
| `-stack` | devices | none | 1 or more | |
| `-fingers` | fingers a device | none | 1 or more, and no n-diffusion more than 14.915 um from a body tap contact (67 at L 0.15, 65 at L 0.16) | LU.2.1 as Magic's full deck measures it |
| `-width` | um a finger | none | 0.42 or more | difftap.2 |
| `-length` | um | 0.15 | 0.15 or more | poly.1a |
| `-gate_ohms`, `-body_ohms` | ohm | none | 3515 or more (a body at least 0.35 um long) | P+poly.1a |
| `-ds_ohms` | ohm | none (no resistor) | 3515 or more | P+poly.1a |
| `-tap_fingers` | fingers | none (taps at the two ends only) | 1 or more: a body tap between every run of this many fingers, each run within LU.2.1 of a tap | LU.2.1 |

Sets: `min` (1 x 1 x 0.42 um), `mid` (2 x 4 x 2 um), `big` (3 x 10 x 32 um, 25 kohm, extracted with wire resistance), and the regression sets `edge1` (a random set whose resistor column fell on half a grid step), `edge2` (65 fingers at L 0.16, the most that LU.2.1 allows), `edge3` (the `min` device with 3515 ohm resistors, the smallest accepted), `edge4` (a random set whose long drain-source resistor reached past its island), `edge5` (the same with the shortest gate and body resistors on a one-finger device) and `edge6` (runs of 8, 8 and 5 fingers between body taps). `arm` is the SP4T's series arm, three devices of 36 x 16 um (`doc/sp4t_sizing.md`).

The `arm` set's figures, with wiring at Magic's typical values (tt, 27 C) and the wells as drawn:

| figure | value | run |
|---|---|---|
| wiring, D to S, three devices (RC extraction less schematic Ron) | 2.42 ohm (3.94 ohm of devices) | `make -C design/wiring SHAPES="3x30x16 3x36x16"` |
| metal coupling across each device (C-only extraction) | 0.249 fF/um | the same |
| each p-well island | 289.9 um2, 68.1 um of edge | `tclsh tools/wells.tcl build/mag/switch_stack_arm.mag` |
| deep n-well with its n-well band | 1508.2 um2, 168.1 um of edge | the same |
| SP4T of eight such arms (80 um shunt arms), worst insertion loss at ss, 1.62 V, 125 C, honest view | 1.290 dB | `design/sp4t_arms/table.sh`, `doc/sp4t_sizing.md` |

At 30 x 16 um fingers the same drawing gives 2.74 ohm and 0.249 fF/um, against 2.78 ohm and 0.249 fF/um before the resistors left the islands.

### ptap_ring

A closed p-tap guard ring (psubdiff, licon, li, mcon, met1) around an inner box, drawn around one nfet_01v8 of the smallest size, whose body is the ring's net. The device sits at the inner box's lower left corner, so that it stays within LU.2 of the ring however large the box is.

| port | layer | use |
|---|---|---|
| D, G, S | met1 | the device's drain, gate and source |
| VSS | met1 | the ring, and the device's body |

| parameter | unit | default | bound | rule |
|---|---|---|---|---|
| `-width`, `-height` | um, inner box | none | 0.99 and 1.025 or more (the device, with its diffusion 0.14 um and its poly contact 0.105 um further from the box edge) | difftap.3, licon.9 + psdm.5a, each less the least gap |
| `-rows` | contact rows in the tap | 1 | 1 or more | |
| `-gap` | um, inner box to tap | 0.5 | 0.13 to 14.235, whatever the rows | difftap.11; LU.2 for the device's far diffusion corner, to the inner row of cuts |

Each row of contacts is drawn as a loop of its own, one cut wide. Magic's full deck measures LU.2 from the contact cuts that it reads back from GDS, and it cuts a contact area wider than one cut on an array centred on the whole connected area, keeping only the cuts that fall inside. A tap of three rows drawn as one band came out with two rows under the device and its inner row 0.205 um short, so the set `edge1`, 14.88 um from the contact area by our count, was 15.085 um from the cuts and failed LU.2. A loop one cut wide is cut exactly across its width, so every row is cut and the bound holds for any number of rows. In `signoff`'s DRC, 40 random boxes with one to three rows were clean at gaps of 14.23 and 14.235 um, and boxes with one, two and three rows drawn at 14.24 um with the bound lifted failed LU.2.

Sets: `min` (0.99 x 1.025 um, one row, gap 0.13 um), `mid` (10 x 8 um, one row), `big` (60 x 60 um, two rows), and the regression sets `edge1` (2.675 x 14.98 um, three rows, gap 14.2 um, a random set that failed LU.2 when the rows were one band) and `edge2` (the same box at the largest gap, 14.235 um).

### dnw_ring

A deep n-well under the inner box, with its n-well ring and a closed n-tap loop on met1, drawn around one nfet_01v8 of the smallest size in its own p-well island with a body tap. The inner box is the hole in the n-well, and the deep n-well reaches nwell.7 under the ring.

| port | layer | use |
|---|---|---|
| D, G, S | met1 | the device's drain, gate and source |
| B | met1 | the device's body tap, in the p-well island |
| NW | met1 | the n-well ring and the deep n-well |

| parameter | unit | default | bound | rule |
|---|---|---|---|---|
| `-width` | um, inner box | none | 1.86 or more (the device and its tap, n-diffusion 0.34 um and p-tap 0.13 um from the n-well) | difftap.9, difftap.11 |
| `-height` | um, inner box | none | 1.27 or more | nwell.2a |
| `-rows` | contact rows in the tap, each a loop of its own as in `ptap_ring` | 1 | 1 or more; the n-well band widens past two rows | difftap.10 |

Sets: `min` (1.86 x 1.27 um), `mid` (10 x 8 um), `big` (60 x 60 um, two rows).

### matched_pair

Two nfet_01v8 or pfet_01v8 (devices A and B) with a common source, in rows of fingers that share their diffusion: interleaved ABBA in one row (order `abba`), or ABBA over BAAB in two rows (order `cc`), which puts both devices on one centroid. Each row ends in a dummy finger on a diffusion of its own, with gate, source and drain on S. A's gates join a poly bar above their row and B's a bar below, and the sources and drains run on met1 to met2 buses. A p-tap ring (nfet) or an n-well with an n-tap ring (pfet) holds the devices and is the body. `doc/matching.md` has the offset.

| port | layer | use |
|---|---|---|
| D1, G1 | met2, met1 | drain and gate of A |
| D2, G2 | met2, met1 | drain and gate of B |
| S | met2 | common source, and every dummy |
| B | met1 | the ring: body of both devices |

| parameter | unit | default | bound | rule |
|---|---|---|---|---|
| `-type` | | n | n or p | |
| `-fingers` | fingers a device | none | 1 or more; even in order `cc` | |
| `-width` | um a finger | none | 0.42 or more, and no diffusion more than 14.915 um from the ring's contacts | difftap.2; LU.2 (nfet) or LU.3 (pfet) |
| `-length` | um | none | 0.15 or more | poly.1a |
| `-order` | | abba | abba or cc | |

Sets: `min` (nfet, one finger of 0.42 / 0.15 um a side, one row), `mid` (pfet, 4 fingers of 2 / 0.3 um, one row), `big` (nfet, 8 fingers of 5 / 0.5 um, order cc, the size expected for the OTA's input pair).

### current_mirror

A 1:K mirror of unit nfet_01v8 or pfet_01v8 in one row of fingers that share their diffusion. The input's fingers sit in the middle with the output's fingers split on both sides, and the input is diode-connected inside the cell: its drain strips contact the common gate bar where they cross it. Dummies and ring are as in `matched_pair`.

| port | layer | use |
|---|---|---|
| IN | met2 | drain and gate of the input, gate of the output |
| OUT | met2 | drain of the output |
| S | met2 | common source, and every dummy |
| B | met1 | the ring: body |

| parameter | unit | default | bound | rule |
|---|---|---|---|---|
| `-type` | | n | n or p | |
| `-ratio` | K | none | 1 or more | |
| `-fingers` | fingers a unit | none | 2 or more, even (the input's fingers share their drains in pairs, so that sources lie on both sides of it) | |
| `-width` | um a finger | none | 0.42 or more, and no diffusion more than 14.915 um from the ring's contacts | difftap.2; LU.2 or LU.3 |
| `-length` | um | none | 0.15 or more | poly.1a |

Sets: `min` (nfet 1:1, units of 2 fingers of 0.42 / 0.15 um), `mid` (pfet 1:3, 2 fingers of 2 / 0.5 um), `big` (nfet 1:4, 2 fingers of 2 / 1 um).

### mim_array

Equal square cap_mim_m3_1 units in named groups, placed by `pontoon::mim_placement` so that every group has its centroid at the middle of the array, inside a ring of dummy units. Each unit's bottom plate (met3) drops a tab to its group's met2 line in the channel below its row, and its top plate (met4) a tab to its line in the channel above. Every channel holds the lines of every net, so each net's wiring is the same, and no line crosses a plate. Met1 spines on the left join the lines and carry the ports.

| port | layer | use |
|---|---|---|
| TOP_g, BOT_g | met1 | top (capm) and bottom (met3) plates of group g, one pair for each group |
| DUMMY | met1 | both plates of every dummy |

| parameter | unit | default | bound | rule |
|---|---|---|---|---|
| `-side` | um, a unit's capm side | none | 1.0 to 30.0 | capm.1; the kit's cap_mim_m3_1 generator (wmax, lmax) |
| `-groups` | names and unit counts, e.g. `{A 1 B 2 C 4}` | none | names of a letter then letters or digits, none twice, not DUMMY; counts of 1 or more | |

Sets: `min` (one unit of 1 um and its eight dummies), `mid` (4 um units, A 1 and B 2), `big` (5 um units, A 1, B 2 and C 4, 53 fF a unit at tt), and the regression set `edge1` (1.47 um units, A 1 and B 9), whose tabs once came a sliver apart. The bench `benches/mim_ratio.sp` gives each group's capacitance between its plates on the extracted `big` array at every corner; `doc/matching.md` has the figures.

### Results

From `signoff run signoff/primitives.toml` on this machine, after the low-loss drawing of the stack and the MiM array landed, the stack's gate and body resistors moved out of the deep n-well and its islands were cut to the devices and their taps. Area is the cell's bounding box. Wiring capacitance is the sum of the extracted capacitors (parasitics "c", and "rc" for `switch_stack_big`). No bench runs on the stacks and rings in this configuration, so they have no figure per corner; the pair, mirror and MiM array figures follow the table.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| switch_stack_min | 161.39 | 15.79 |
| switch_stack_mid | 357.29 | 48.81 |
| switch_stack_big | 1576.6 | 563.0 |
| switch_stack_edge1 | 684.29 | 119.6 |
| switch_stack_edge2 | 835.79 | 99.28 |
| switch_stack_edge3 | 158.49 | 15.82 |
| switch_stack_edge4 | 1676.5 | 211.3 |
| switch_stack_edge5 | 341.71 | 43.94 |
| switch_stack_edge6 | 819.41 | 128.1 |
| switch_stack_arm | 2601.9 | 901.5 |
| ptap_ring_min | 5.46 | 0.59 |
| ptap_ring_mid | 121.54 | 0.46 |
| ptap_ring_big | 3937.6 | 0.46 |
| dnw_ring_min | 19.49 | 4.07 |
| dnw_ring_mid | 139.66 | 31.69 |
| dnw_ring_big | 3951.4 | 939.4 |
| matched_pair_min | 34.30 | 3.11 |
| matched_pair_mid | 75.83 | 22.12 |
| matched_pair_big | 226.07 | 38.04 |
| current_mirror_min | 30.90 | 3.31 |
| current_mirror_mid | 77.81 | 20.69 |
| current_mirror_big | 125.73 | 12.17 |
| mim_array_min | 142.42 | 12.83 |
| mim_array_mid | 862.59 | 62.09 |
| mim_array_big | 2238.0 | 186.5 |
| mim_array_edge1 | 754.03 | 71.95 |

The Monte Carlo rows, 30 fixed-seed samples at tt on the extracted cells: `pair_offset_sigma` 1.277 mV for `matched_pair_big` (100 uA tail) and `mirror_error_sigma` 2.512% for `current_mirror_big` (20 uA in). They are stretch rows and gate nothing. `mim_array_big` gives 55.70 fF for its one-unit group A at tt (48.14 to 64.00 fF over the three corners), ratios of 1.9942 and 3.9899 for B and C, and 0.29% for the worst group's departure from its nominal ratio (0.25 to 0.34% over the corners).

The ring's own capacitance to the substrate does not show in `ptap_ring`, because the substrate is the ring's net. In `dnw_ring` most of the figure is the deep n-well's junction to the p-well island, which Magic extracts as a linear capacitance.

### Adding a primitive

Primitives made of rows of fingers describe their rows, bars and buses to `rowed_draw` in `layout/rows.tcl`, as `matched_pair` and `current_mirror` do, and size their ring from a dry run of the same drawing (`measure`). A primitive NAME lives in `layout/NAME.tcl` (or beside a related one) in the `pontoon` namespace, and provides four procs that `pontoon::make` (`layout/primitive.tcl`) calls in order: `NAME_defaults` (its parameters and their defaults), `NAME_check` (every bound, through the shared `need_count`, `need_size` and `need_ohms`, and the cell name through `with_name`), `NAME_netlist` (the subcircuit text) and `NAME_draw` (the paint, into the current cell). `proc NAME {args} {return [make NAME $args]}` makes it callable. Rule values go in `layout/rules.tcl` under the kit's names, never as bare numbers in a proc. Add the file to `layout/pontoon.tcl`, its `min`, `mid` and `big` sets to `layout/params.tcl` (and its name to `ringed` if it draws a ring), its cells to `signoff/primitives.toml`, and its netlist counts and bad inputs to `tests/test_netlist.tcl` and `tests/test_inputs.tcl`.

## SP4T receive switch

The switch connects its common port RFC to one of four throws. Each throw has a series arm from RFC and a shunt arm to VSS, each a `switch_stack` of three devices with floating gates and bodies behind 25 kohm: 3 x 576 um series and 3 x 80 um shunt devices (`doc/sp4t_sizing.md`). A selected throw has its series arm on and its shunt arm off, and the other throws are grounded through their shunt arms. Each arm sits in its own deep n-well, fed from NW through a 25 kohm res_xhigh_po so that the well follows the bodies at RF. The control decoder comes later, so all eight controls are pins.

| pin | use |
|---|---|
| RFC | common port, 50 ohm, at 0 V DC; a biased LNA input is coupled through a capacitor |
| RF1 to RF4 | throws for EGSM 900, DCS 1800, PCS 1900 and WCDMA, at 0 V DC |
| C1 to C4 | series arm gates, 1.8 V, one high at a time |
| C1B to C4B | shunt arm gates, the complements of C1 to C4 |
| NW | deep n-well bias, tied to VDD outside |
| VSS | substrate, guard ring and body bias |

The arms hold every RF node at VSS through their 25 kohm drain-source resistors, so a DC level on a port takes gate drive from the selected series arm and raises its loss.

The schematic is `xschem/sp4t.sch`, with its symbol `xschem/sp4t.sym`. Each arm is an instance of `xschem/switch_stack.sym` naming the cell that `layout/blocks/sp4t.tcl` builds from the arm's parameters, so the arms are the primitive's own subcircuits and no cell is a black box. To open it, and to export its netlist:

    xschem --rcfile xschem/xschemrc xschem/sp4t.sch
    make schematic

`xschem/xschemrc` reads the kit's xschemrc in place and adds this folder to the symbol path. `make schematic` builds the arm cells (`make layout`), netlists the schematic in batch into `build/xschem/sp4t.spice`, and `tools/schematic_netlist.tcl` joins it with the arms' subcircuits into `build/netlist/sp4t.spice`, which signoff reads. Nothing of it is committed.

The bench `benches/sp4t_sp.sp` runs ngspice `sp` with five 50 ohm ports (port 1 RFC, ports 2 to 5 RF1 to RF4) for each of the four states, at 14 frequencies from 925 to 2170 MHz (every worst figure falls at 2170 MHz, and 28 frequencies gave the same figures on the schematic). It prints the worst insertion loss (`il_db`, -dB S(k+1,1) with throw k on), the worst isolation at 2170 MHz over every off throw and state (`iso_db`) and the worst |S11| (`s11_db`). An `.ac` run of each state, with RFC driven through its 50 ohm, gives the same insertion loss as 20 log(2 |V(RFk)|), the reflection at RFC from its source's voltage and current, and the isolation to the next throw; `xcheck_gap_db` is the largest gap between each of these and its `sp` twin. One point on the schematic:

    signoff sim signoff/sp4t.toml sp --schematic --corner ss

Before the layout landed, `signoff run signoff/sp4t.toml` judged these rows on the schematic only (their `ROW/schematic` items). From that run on this machine at commit 0c77854 (worst of the band and the four states, in dB):

| corner | insertion loss | isolation | S11 | cross-check gap |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | 0.426 | 37.40 | -22.85 | 1.4e-14 |
| tt, 1.8 V, 27 C | 0.503 | 35.72 | -22.41 | 1.8e-14 |
| tt, 1.8 V, 125 C | 0.600 | 33.86 | -21.58 | 1.4e-14 |
| ss, 1.62 V, -40 C | 0.482 | 35.36 | -21.93 | 1.4e-14 |
| ss, 1.62 V, 27 C | 0.560 | 33.96 | -21.43 | 1.8e-14 |
| ss, 1.62 V, 125 C | 0.677 | 32.11 | -20.47 | 1.4e-14 |
| ff, 1.98 V, -40 C | 0.362 | 40.58 | -23.88 | 1.4e-14 |
| ff, 1.98 V, 27 C | 0.483 | 37.26 | -23.41 | 1.4e-14 |
| ff, 1.98 V, 125 C | 0.598 | 35.07 | -22.58 | 1.8e-14 |

The schematic holds the devices and resistors alone. The extracted arms add about 0.39 dB at ss, 125 C, and the kit's junctions and wiring corner 0.23 dB more (`doc/sp4t_sizing.md`). On the schematic, `sp` and `.ac` are one linear solution, so the gap is rounding. The cross-check is there to catch a wrong port number or dB sign in the deck, and the three planted faults (`port_swap_throws`, `port_swap_common`, `db_sign`) move it to 38.9, 39.9 and 0.72 dB or more. The insertion loss was checked once against a hand calculation at tt, 27 C (test `schematic_sp_hand`: 0.503 dB against 0.478 dB by hand).

### Layout

`layout/blocks/sp4t.tcl` draws the top cell `sp4t` from the two arm cells and one feed resistor cell, and `make layout` writes `build/mag/sp4t.mag` and `build/gds/sp4t.gds`. The four series arms sit in two rows round RFC, each turned so that its drain bus faces the middle. RFC is a met4 and met5 bar over the drain buses of each row, joined by met5 down the middle. Each shunt arm sits beside its series arm's source bus, where one met4 and met5 bar makes the throw, and its own source bus drops to VSS on met4 and a via stack on the outer guard ring. The gate buses reach the control pins on met2 jogs and met1 tracks, the series arms' in the channel between the rows and the shunt arms' in the outer channels. Each arm's n-well ring reaches its own 25 kohm res_xhigh_po in the outer channels on met2, and the far ends of the eight resistors meet on a met3 bus, the NW pin. One p-tap ring, VSS, holds it all. `make picture` renders the layout to `build/sp4t.png` with KLayout.

| pin | layer | place |
|---|---|---|
| RFC | met5 | the middle |
| RF1 to RF4 | met5 | between each series arm and its shunt arm |
| C1 to C4, C1B to C4B | met2 | the left (1, 2) and right (3, 4) edges, across the guard ring |
| NW | met3 | the left channel |
| VSS | met1 | the guard ring |

`make lef` writes the switch's LEF, `build/views/sp4t.lef`, with Magic's `lef write -hide` (`layout/blocks/write_lef.tcl`): the 15 pins on their metal and one obstruction a layer over the rest, 183.51 x 110.84 um. `views/sp4t.lef` is the committed copy, which `signoff/sp4t.toml` checks for size, pins and cover and holds equal to the one just built.

From `signoff run signoff/sp4t.toml` on this machine at commit 48410d9: DRC clean in the kit's KLayout deck and Magic's, LVS matches 104 devices and 15 ports, 20386 um2 of bounding box. Every row runs on our own reduced netlist (next section), whose wiring carries the high resistor corner with its temperature law and Magic's maximum capacitance, and whose wells carry the kit junction's capacitance at ss, 125 C and 1.62 V, at every one of the nine points. Worst of the band and the four states, in dB, with Magic's own extraction and the honest view of the same layout beside it (`design/sp4t_arms/layout.sh`, `doc/sp4t_sizing.md`):

| corner | insertion loss | Magic's network | honest view | isolation | honest view | S11 | honest view |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 1.035 | 0.837 | 0.834 | 24.54 | 25.72 | -12.45 | -13.39 |
| tt, 1.8 V, 27 C | 1.148 | 0.916 | 0.969 | 23.94 | 25.11 | -12.30 | -13.25 |
| tt, 1.8 V, 125 C | 1.298 | 1.023 | 1.140 | 23.23 | 24.32 | -12.03 | -13.03 |
| ss, 1.62 V, -40 C | 1.108 | 0.904 | 1.045 | 24.02 | 24.84 | -12.17 | -12.58 |
| ss, 1.62 V, 27 C | 1.225 | 0.986 | 1.183 | 23.44 | 24.27 | -12.00 | -12.34 |
| ss, 1.62 V, 125 C | 1.397 | 1.115 | 1.380 | 22.69 | 23.51 | -11.67 | -12.06 |
| ff, 1.98 V, -40 C | 0.950 | 0.760 | 0.656 | 25.17 | 26.91 | -12.79 | -14.38 |
| ff, 1.98 V, 27 C | 1.107 | 0.882 | 0.824 | 24.46 | 26.02 | -12.61 | -14.16 |
| ff, 1.98 V, 125 C | 1.269 | 1.002 | 1.006 | 23.75 | 25.15 | -12.35 | -13.96 |

Every signed-off point carries the slow, hot junction and the high-corner wiring, so the signed-off figures are exact at ss, 1.62 V, 125 C, where every worst figure falls, and pessimistic at the other points. Magic's network keeps typical wiring at every point and a linear well capacitance of about a third of the kit's junction, and reads 0.28 dB less loss at the worst point. The honest view puts the kit's junction diodes and the bias resistors' temperature law into Magic's network with the point's own wiring corner and temperature, and keeps Magic's typical capacitance: 1.380 dB worst, against 1.397 dB signed off. The honest view and the signed-off netlist both meet every `sp` row, so no `honest:` row stands. The signed-off netlist leaves out the junctions' dependence on the RF swing and the bias resistors' temperature law, which ngspice 45 drops.

The bench holds RFC 2 mV and each throw 1 mV above VSS. With the ports at exactly 0 V every device sat at zero drain-source voltage, where the kit's nfet takes its source from the sign of a rounding residue, and the extracted figures moved by up to 0.05 dB when a resistor changed by a part in 10^4 (`doc/sp4t_sizing.md`, Rounding at zero drain-source voltage).

The transient rows, from the same run, throw 1 selected:

| corner | P1dB at 1.9 GHz | switching time, on and off | bias pole |
|---|---|---|---|
| tt, 1.8 V, -40 C | above 17 dBm (0.04 dB at 17) | 21.8 and 21.7 ns | 24.4 ns |
| tt, 1.8 V, 27 C | above 17 dBm (0.07 dB) | 23.5 and 23.5 ns | 24.6 ns |
| tt, 1.8 V, 125 C | above 17 dBm (0.10 dB) | 25.7 and 26.0 ns | 25.4 ns |
| ss, 1.62 V, -40 C | above 17 dBm (0.02 dB) | 21.9 and 21.2 ns | 30.3 ns |
| ss, 1.62 V, 27 C | above 17 dBm (0.04 dB) | 23.6 and 23.0 ns | 30.5 ns |
| ss, 1.62 V, 125 C | above 17 dBm (0.06 dB) | 25.8 and 25.6 ns | 30.9 ns |
| ff, 1.98 V, -40 C | above 17 dBm (0.05 dB) | 21.4 and 21.3 ns | 20.5 ns |
| ff, 1.98 V, 27 C | above 17 dBm (0.10 dB) | 22.5 and 22.7 ns | 20.4 ns |
| ff, 1.98 V, 125 C | above 17 dBm (0.15 dB) | 24.5 and 24.9 ns | 20.4 ns |

P1dB comes from one staircase of 0, 15 and 17 dBm of available power (`benches/sp4t_p1db.sp`), whose 1 dB point lies above its top level at every point, so it prints 17 dBm as a lower bound against the 15 dBm row. The compression at 17 dBm is in brackets. Our own row `p1db_target`, at least 20.5 dBm at ff, 1.98 V, 125 C, with levels to 23 dBm, reads 22.14 dBm; a switch of stacks of two reads 19.27 dBm there, and the planted fault `stack_two` is caught by that row. The switching time runs from 50% of a 100 ps control edge to 90% (on) or 10% (off) of RF1's on-state amplitude at 925 MHz (`benches/sp4t_switching.sp`); the row is 2 us. IIP3, a stretch row, from two tones of 3 and 9 dBm 20 MHz apart round 1.9 GHz (`benches/sp4t_iip3.sp`): 46.0 dBm at tt, 27 C, 43.0 dBm at ss, 125 C and 48.1 dBm at ff, -40 C, against 24 dBm. These are the reduced netlist's intercepts. The reduction is compared with Magic's network on the sp rows only, and Magic's network gives a lower intercept with the same bench. With the tones 1 MHz apart (outside CI, tt, 27 C) the products rose 3.74 dB a dB and the bench gave no figure; each level's intercept was 42.3 to 44.5 dBm, so the 20 MHz figure is an upper estimate for closer tones. With the kit's junction diodes in Magic's network (`design/sp4t_arms/junction_p1db.sh`), every point also compressed less than 0.12 dB at 17 dBm, and P1dB was 22.32 dBm at ff, 1.98 V, 125 C, so no `honest:p1db` row stands (`doc/sp4t_sizing.md`, Transient rows).

### Reduced netlist

`make reduced` extracts the laid-out switch three times through `signoff/sp4t_magic.toml` (Magic's rc network at the high resistor corner and maximum capacitance, at -40, 27 and 125 C), and `tools/reduce.tcl` writes `build/netlist/sp4t_reduced.spice`, which `signoff/sp4t.toml` names as the switch's `extracted`. It joins each device's fingers on its drain, source and gate nets, takes up to six neighbouring fingers as one instance each way round that Magic wrote them, with the body on the run's middle finger, keeps the bodies' chain in the p-well, and eliminates the rest of the wiring exactly: 168 transistor instances for Magic's 492 fingers, 481 resistors with tc1 and tc2 and 3328 capacitors where Magic's network has 16815 resistors, and `sp` at one point in 2.5 CPU-s against about 15. Nothing of it is committed.

| figure at ss, 1.62 V, 125 C | reduced | Magic's network, same physics | limit |
|---|---|---|---|
| worst insertion loss | 1.3968 dB | 1.3916 dB | within 0.05 dB |
| worst isolation | 22.6897 dB | 22.6650 dB | within 0.05 dB |
| worst S11 | -11.6743 dB | -11.6490 dB | within 0.05 dB |
| drain-source capacitance of each of the 24 devices | 100.0% of Magic's | | 95% to 105% |

`make agreement` makes this comparison in CI and fails past either limit (`tools/agreement.tcl`), and `design/sp4t_arms/agreement.sh` makes it at the nine points, where the largest gap is 0.027 dB (`doc/sp4t_sizing.md`). The planted fault `coupling_dropped` leaves the coupling capacitors out of the reduction, and the coupling comparison catches it without a simulation.

## Delta-sigma modulator

The modulator is a second-order, single-bit, discrete-time switched-capacitor loop for the 200 kHz GSM channel: 26 MHz clock, OSR 130, VCM 0.9 V, references 0.9 V plus and minus 0.4 V, integrator gains 0.25 (input and feedback) and 0.5 and 0.25. This release draws its integrator OTA, `dsm_ota`, the comparator's preamp, `dsm_preamp`, and both integrators' capacitor arrays, `dsm_int1_caps` and `dsm_int2_caps`, and closes the loop in its testbench, `xschem/dsm_tb.sch`, with low-threshold kit switches and XSPICE clock phases, latch and register. `signoff/dsm.toml` signs the OTA off for its gain and settling rows, the preamp for our own decision-time row and the loop for the integrators' swing, and measures the SNDR and the comparator's offset. It simulates Magic's extraction of each cell with each device's fingers joined into one instance (`make joined`), which keeps every extracted capacitor and each device's mismatch spread. The hand analysis, the sizes and every figure below are in `doc/dsm.md`.

### Modulator datasheet

| figure | tt, 1.8 V, 27 C | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | row |
|---|---|---|---|---|
| SNDR, -6 dBFS at 31.7 kHz, 100 kHz band, 4096 periods | 80.22 dB | 78.02 dB | 75.77 dB | stretch, at least 66 dB |
| the same with the first OTA's noise added by the noise budget | 73.0 dB | 72.3 dB | | |
| SNDR over 16384 periods at -40, -20, -10, -6 and -3 dBFS (outside CI, `signoff/dsm_full.toml`) | 48.22, 67.98, 76.52, 79.72, 81.18 dB | | | |
| the same at the crossings ss, 1.62 V, -40 C and ff, 1.62 V, 125 C (4096 periods, `doc/crossings.md`) | | 81.55 dB | 74.91 dB | |
| integrators' swing from VCM (state, end of each phase) | 0.265 V | 0.276 V | 0.281 V | at most 0.40 V |
| integrators' peak with each phase's kick | 0.318 V | 0.306 V | 0.337 V | |
| ideal loop on the same record | 81.98 dB, 0.261 V | | | SNDR at or under it (`make ideal-check`) |

The SNDR and swing come from `signoff sim signoff/dsm.toml sndr` at the loop's commit (`benches/dsm_sndr.sp`, netlisted from the testbench schematic, with `benches/fft.py` as its post). The transient holds the kT/C of each sampling capacitor as a trrandom source but no device noise, so its SNDR leaves out the OTAs' and the comparator's noise; the second row adds the first OTA's from an ngspice noise analysis (`design/dsm_loop/ota_noise.sp`). The switches and their wiring are not extracted, because the loop is not a cell in this release.

| testbench pin | use |
|---|---|
| in | analog input, about VCM |
| vcm, vrefp, vrefn | 0.9 V, 1.3 V, 0.5 V |
| p1, p1_b, p1d, p1d_b, p2, p2_b, p2d, p2d_b | clock phases and their complements; p1d and p2d fall 0.5 ns after p1 and p2 |
| high_b, low | reference selects, delayed phase 2 with the bit and its complement |
| ibias1, ibias2, ibias3 | 40 uA each for the two OTAs and the preamp |
| out1, out2 | integrator outputs |
| decide | preamp output, into the latch's bridge |

### Integrator OTA

A two-stage Miller OTA, single-ended, with an NMOS input pair (`matched_pair`), a PMOS mirror load and NMOS tail and sink mirrors (`current_mirror`), a PMOS second stage of 29 x 4/0.3 um that `layout/blocks/dsm.tcl` draws as one row of its own, and a 0.59 pF Miller capacitor (`mim_array`, one 17 um unit). It is 100.0 x 77.5 um inside its p-tap guard ring, and draws about 0.6 mA from VDD with its 40 uA of bias. `xschem/dsm_ota.sch` and its symbol hold the same cells.

| pin | use |
|---|---|
| INP | non-inverting input, at VCM in the integrator |
| INN | inverting input, the integrator's summing node |
| OUT | output |
| IBIAS | bias input, sinks 40 uA from a reference (the two mirrors' diodes share it) |
| VDD | 1.8 V supply |
| VSS | ground, guard ring and substrate |

Results of `signoff run signoff/dsm.toml` at the commit that added the OTA, on signoff's extraction of the drawn cells, with the schematic's figure beside each (`signoff sim signoff/dsm.toml ota --corner CORNER --schematic`). The joined netlists give the same figures to every printed digit:

| corner | DC gain, extracted | schematic | settling to 0.1%, extracted | schematic | output range (gain above 50 dB), extracted |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 68.33 dB | 68.33 dB | 11.99 ns | 9.59 ns | 0.160 to 1.611 V |
| ss, 1.62 V, 125 C | 65.59 dB | 65.59 dB | 12.18 ns | 10.04 ns | 0.212 to 1.394 V |
| ff, 1.98 V, -40 C | 69.55 dB | 69.55 dB | 9.94 ns | 8.24 ns | 0.129 to 1.814 V |
| ss, 1.62 V, -40 C (outside CI) | 65.89 dB | | 9.96 ns | | 0.147 to 1.433 V |
| row | at least 50 dB | | at most 17 ns | | covers 0.63 to 1.17 V, the first integrator's swing |

The bench also prints the unity-gain frequency and phase margin with 1.1 pF on OUT, the first integrator's phase-2 load at ss, which no row judges: 140.1 MHz and 50.2 degrees at tt, 104.6 MHz and 54.4 degrees at ss, 178.2 MHz and 46.8 degrees at ff. `benches/dsm_ota.sp` measures the gain at 10 Hz with a DC servo round the OTA, the output range by moving the servo's DC point until that gain falls to 50 dB, and the settling with the extracted first array round the OTA (Ci1 from OUT to INN, Cs1 from INN to a source that steps 0.8 V each way, so OUT moves 0.2 V), from the edge's 50% point, the slower of the two steps. The extracted figures include the wiring's capacitance as Magic extracts it, typical at every corner, and the MiM capacitors at each corner's capacitor corner, but not the wiring's resistance, because signoff extracts the OTA with "c"; the longest line, OUT's met3 of about 75 um, is some 7 ohm. The hand gain from the operating point is within 0.5 dB of the bench at every corner, and a single pole at the OTA's measured unity-gain frequency predicts 13.4 ns of settling at ss, 125 C against 12.18 ns.

### Comparator

The preamp is the OTA's first stage (the same pair and load) with 1:6 tail and sink mirrors and a PMOS second stage of 4 x 4/0.3 um, with no Miller capacitor, 28.5 x 47.6 um inside its guard ring, 264 uA with its bias, and the OTA's pins. In the benches its output goes through an adc_bridge that decides within 0.5 mV of VDD/2 to an XSPICE d_dlatch, open through phase 1, and a d_dff register clocked at the start of phase 2, from an XSPICE two-phase generator at 26 MHz with 1 ns between the phases. Every bridge has rise and fall delays of 10 ps.

| figure | tt, 27 C | ss, 1.62 V, 125 C | ff, 1.98 V, -40 C | worst of the nine points | row |
|---|---|---|---|---|---|
| gain at the latch's threshold | 66.12 dB | 62.74 dB | 67.80 dB | 61.56 dB (ss, -40 C) | |
| decision, 3 mV after 200 mV of the other sign | 10.44 ns | 11.74 ns | 9.02 ns | 11.74 ns (ss, 125 C) | at most 17 ns, our own |
| offset sigma, 30 Monte Carlo samples | 2.38 mV (1.92 mV with one transistor a finger) | | | | stretch, no limit |

These are from `signoff run signoff/dsm.toml` on the extracted preamp (`benches/dsm_preamp.sp` at the three corners and -40, 27 and 125 C, `benches/dsm_offset.sp` at tt). The 3 mV input is the dead zone that the ideal loop tolerates for 0.9 dB of SQNR (`design/dsm_sizing.tcl`), and phase 1 lasts 18.2 ns. The offset's Pelgrom estimate for the drawn pair and load is 2.01 mV, and the planted bug `offset_5mv` (5 mV in series with INP) moves every sample by -5.000 mV (`doc/dsm.md`).

### Capacitor arrays

| array | groups of 11 um units (about 0.25 pF) | size |
|---|---|---|
| `dsm_int1_caps` | S 4 (Cs1, 1 pF), I 16 (Ci1, 4 pF) | 90.3 x 101.6 um |
| `dsm_int2_caps` | S 2 (Cs2), D 1 (Cd2), I 4 (Ci2) | 66.9 x 90.6 um |

Both are signed off for DRC and LVS in `signoff/dsm.toml`. The first array is the settling bench's load, and both are the loop's.

## Own checks

| check | command | fails on |
|---|---|---|
| ring closure and connection | `make ring-check` (`layout/check/ring_check.tcl CELL.mag ...` in Magic batch) | a tap diffusion, li, mcon or met1 loop that is not one closed piece around the devices, a contact loop (one a row) that is not closed around them, a ring without its port label, a missing or unreadable cell, a cell without a ring |
| common centroid | `make centroid-check` (`tclsh layout/check/centroid.tcl CELL.mag ...`) | a group whose centroid is more than half a unit pitch from the array's middle, a ring place that is not a dummy or holds no unit, a hole inside, a unit without its label, a missing or garbled cell |
| worst corner | `make worst-corner`, after every `signoff run` (`tclsh tools/worst_corner.tcl VALUES.csv CONFIG.toml`) | a missing or garbled values file, configuration or include, a row that no configuration names, a point missing for a row, a unit that differs; it prints each row's worst value, where it falls and its margin, and a missed row as such |
| schematic netlist | `make schematic` (`tclsh tools/schematic_netlist.tcl`) | a symbol that xschem did not find, a cell with no subcircuit among the primitives' netlists, a netlist that is not one top cell |
| reduced netlist | `make reduced` (`tools/reduce.tcl`) | an input whose first line is not Magic's extraction, a resistor or capacitor value it cannot read, extractions whose devices, terminals or edges disagree, a missing or garbled junction file, and every failure of the honest view's well capacitors below |
| transient figures | `benches/sp4t_p1db.sp`, `sp4t_switching.sp`, `sp4t_iip3.sp`, run by signoff; tests `p1db_*`, `switching_*`, `iip3_*` on made-up switches | a level whose last window is more than 0.05 dB from the window two bias poles earlier, a bias pole not found, a transient that stops short, an edge that never crosses its level in the window, tones whose products do not rise 3:1 within 0.3 or whose fundamentals do not rise 1:1 within 0.1; each gives no figure |
| agreement | `make agreement` (`tclsh tools/agreement.tcl coupling` and `sp`) | a device whose drain-source capacitance in the reduced netlist is outside 95% to 105% of Magic's, on either side; insertion loss, isolation or S11 more than 0.05 dB from Magic's network at ss, 1.62 V, 125 C; a reference whose first line is not exactly the one that `tools/reduce.tcl` writes on Magic's network converted at the run's temperature (so the reduced netlist is refused as its own reference), a reduced netlist whose first line is not the reduction's, two inputs with the same text, a missing netlist, a figure missing, printed twice or not a number |
| comparator figures | `benches/dsm_preamp.sp` and `benches/dsm_offset.sp`, run by signoff; tests `dsm_comparator_*` on made-up preamps, `dsm_offset_planted_5mv` | a register that does not turn from 0 to 1 across the offset search's 20 mV each way, a latch bridge or register that does not follow the decision step, a transient that stops short, a gain that never falls 3 dB; each gives no figure |
| OTA figures | `benches/dsm_ota.sp`, run by signoff; tests `dsm_ota_*` on made-up OTAs | a settling step that is off its 0.2 V by more than 20%, an output still moving in the window's last 10 ns, a transient that stops short, a gain that never falls to 50 dB within the sweep on a side; each gives no figure |
| modulator SNDR | `benches/fft.py`, the SNDR bench's post; tests `fft_*`, three planted faults (`fft_window_twice`, `fft_band_half`, `fft_signal_as_noise`) | a record of the wrong length, a time column that does not step evenly, a value that is not a bit, a missing file or argument, a strongest in-band bin other than the signal's, a signal leaking more than -50 dBc three bins off; each gives no figure |
| integrators' swing and bit stream | the SNDR bench's `.control` block; tests `dsm_sndr_*` on made-up outputs | a transient that stops short gives no figure |
| ideal loop | `make ideal-check` (`tclsh tools/ideal_check.tcl VALUES.csv IDEAL.txt`); tests `ideal_check_*` | an SNDR above the ideal loop's SQNR on the same record, a missing corner or row, a garbled value or figure file |
| joined netlists | `make joined` (`tclsh tools/join_fingers.tcl`); tests `join_fingers_*` | an input that is not Magic's extraction, a device of another model, a pin count or parameter that does not fit, an unreadable element, no whole subcircuit |
| testbench deck | `make schematic` (`tclsh tools/bench_deck.tcl`); tests `bench_deck_*` | a netlist with no top level or no `.control` block; a committed deck that differs from the schematic's |
| kT/C sources and phases | tests `dsm_ktc_*`, `dsm_phases_apart` on the bench's own lines | a sigma more than 5% from sqrt(2kT/C), draws that differ under one seed, phases less than 1 ns apart |
| modulator hand analysis | `tclsh design/dsm_sizing.tcl ?-op FILE?`; tests `dsm_sizing_*` | settling over 17 ns, a swing over 0.40 V or a hand gain under 50 dB (exit 1); a missing, garbled or incomplete operating-point file (exit 2) |
| honest view | `tools/honest.tcl`: its well capacitors run in `make reduced`, the whole view in the studies `design/sp4t_arms/table.sh` and `layout.sh` | a device body with no island in the layout, an island or deep n-well whose Magic capacitance is more than 40% from 0.12 fF/um2 of its drawn area, a net that holds islands of two deep n-wells, a missing capacitor |

A ring with one side missing passes DRC and LVS, because the device inside keeps its body through the other sides, so the ring check is the only check that sees it (planted fault `ring_segment_deleted`).

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | drawing, GDS, extraction (through signoff), the ring check |
| netgen | LVS (through signoff) |
| KLayout with the kit's DRC deck | DRC (through signoff) |
| ngspice 45 with XSPICE | benches and the resistor test; the comparator's latch and register and the modulator's clock phases are XSPICE digital models |
| xschem 3.4 | the SP4T's, the OTA's and the preamp's schematics and symbols, and the modulator's testbench; `make schematic` netlists them in batch |
| tclsh 8.6 | the test runner and the own checks |
| Python 3 with numpy | `benches/fft.py`, the SNDR bench's FFT, alone |
| tcllib | JSON reading in `tools/random_sets.tcl` (not used by CI) |
| SKY130 kit (`sky130A` under `$PDK_ROOT`) | rules, models, Magic technology |

`.ci/run` installs a missing tool from Debian's packages. Debian names netgen `netgen-lvs`, and its Magic and netgen may be older than the 8.3.629 and 1.5.321 builds this project was run with. The kit, xschem and `signoff` are not in Debian's packages; CI stops with a message where one is missing.

## Layout

| folder | holds |
|---|---|
| `layout/` | `rules.tcl` (every rule value once, under the kit's name), drawing helpers, `primitive.tcl` (the steps every primitive shares), the primitives, `params.tcl` (the named sets), `build.tcl`, `cell.tcl` |
| `views/` | the hand-over views that the build writes and that are committed: the SP4T's LEF |
| `layout/check/` | the ring check and the centroid check |
| `layout/blocks/` | the blocks drawn from the primitives: `sp4t.tcl` (the SP4T's arm sizes, cells and layout), `dsm.tcl` (the modulator's OTA and preamp, their second-stage device rows and the integrators' arrays), `write_gds.tcl` and `write_lef.tcl` |
| `xschem/` | the SP4T's, the OTA's and the preamp's schematics and symbols, and the xschemrc that reads the kit's |
| `signoff/` | the configurations, the locked limits copies and `pending`; `sp4t_magic.toml` extracts Magic's own network of the switch for the reduction and is never signed off |
| `benches/` | ngspice decks: `pair_offset.sp`, `mirror_ratio.sp`, `mim_ratio.sp`, `sp4t_sp.sp`, `sp4t_p1db.sp`, `sp4t_switching.sp`, `sp4t_iip3.sp`, `dsm_ota.sp`, `dsm_preamp.sp`, `dsm_offset.sp` |
| `design/` | the SP4T's device figures (`device_fom.sp`) and sizing program (`sp4t_sizing.tcl`), and studies: the extracted-arm switch at the nine points (`sp4t_arms/`), the P1dB cost (`sp4t_cost/`), the junction P1dB runs, the wiring resistance and coupling runs, the mirror's gm/Id, the MiM unit against the kit's model, the modulator's hand analysis (`dsm_sizing.tcl`) and the OTA's hand gain and integrator timing (`dsm_ota/`) |
| `tools/` | the flow's own steps: the schematic netlist, the switch's reduced netlist (`reduced.sh` with `kit.sh`, `reduce.tcl`, the wells and honest view it uses, `wiring_tech.tcl`), the agreement check, the worst corner, the random sets and the layout picture |
| `tests/` | `run.tcl`, the tests, `cases/` (inputs we wrote), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |
| `doc/` | design notes, CI times and the design review table |
