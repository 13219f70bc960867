# SP4T from eight extracted arms

These decks put the switch together from eight `switch_stack` cells and run ngspice `sp` at the nine points of `signoff/sp4t.limits.toml` (tt at 1.8 V, ss at 1.62 V with high R and C, ff at 1.98 V with low R and C, each at -40, 27 and 125 C). Throw 1 is selected. Its series arm has G at vdd and its shunt arm G at 0, while the other throws have series G at 0 and shunt G at vdd. B is 0 V, VSS is ground, and each arm's NW is fed from vdd through its own res_xhigh_po of 0.35 x 3.435 um (25 kohm), as in `design/junction`, defined as `well_feed` in each run's `setup.sp`. Ports are 50 ohm: RFC is port 1 and RF1 to RF4 are ports 2 to 5.

| figure | meaning |
|---|---|
| `il_db`, `il_mhz` | largest -dB(S21) over 925 to 2170 MHz (84 points), and where it falls |
| `iso_db` | smallest -dB(S(k+1,1)) of the three off throws at 2170 MHz |
| `s11_db` | largest dB(S11) over the band |

This folder holds studies, which CI never runs. The flow's own steps that they share live with the flow: the reduction and its shell (`tools/reduce.tcl`, `tools/reduced.sh`, run by `make reduced`), the honest view and the wells' geometry (`tools/honest.tcl`, `tools/wells.tcl`), the wiring's corner and temperature in Magic's technology (`tools/wiring_tech.tcl`), the models, kits and run queue (`tools/kit.sh`, which `common.sh` sources), and the configuration that extracts Magic's own network of the switch (`signoff/sp4t_magic.toml`, never signed off).

## How to run

From the project's root:

    design/sp4t_arms/table.sh
    SERIES="-stack 3 -fingers 20 -width 16.0 -length 0.15 -gate_ohms 25000 -body_ohms 25000 -ds_ohms 25000" design/sp4t_arms/table.sh
    design/sp4t_arms/bias.sh

`table.sh` prints one row a point with the loss, isolation and |S11| of four netlists, and the worst of each column:

- honest: the scaled netlist with the kit's well junctions in place of Magic's linear well capacitors, and bias resistors that follow the kit's temperature law (below),
- scaled: extracted arms whose wiring resistance is set for the point's resistor corner and temperature (next section),
- extracted: `signoff extract` as installed, whose wiring carries Magic's typical values at every point,
- schematic: the netlist that the primitive emits, devices alone.

It also prints the largest junction voltage that the honest runs saw at their operating point, which is above zero only where a junction is forward biased.

`split.sh` takes the honest view apart at one point (`POINT`, default ss_125) after a table run of the same `SERIES` and `SHUNT`: each of its two changes alone, and the p-well's resistors shorted in the scaled and honest views. `levers.sh` scales parts of the honest netlists at that point (the coupling across the devices, the wiring of the channel nets, the drain and source junction area, the well junctions) to tell what a drawing lever could buy before it is drawn.

`layout.sh` runs the same three views on the whole switch as `make layout schematic` built it (`build/mag/sp4t.mag`): the honest view, the scaled extraction and Magic's extraction of `sp4t` at the nine points, each with the sp bench of `signoff/sp4t.toml` (`benches/sp4t_sp.sp`, four states) behind this run's models. It flattens the layout for `tools/wells.tcl` first, and prints the worst of each view and the largest junction voltage. It writes `build/sp4t_arms/layout/`, and takes about 18 minutes of wall on three cores.

`bias.sh` rebuilds both arms with gate and body resistors of 25, 12.5 and 8.3 kohm (`BIAS_OHMS`), keeps the drain-source resistors at their value, and prints the worst loss of the scaled and schematic switch at ss, 1.62 V, 125 C (`BIAS_POINT`). Both take `SERIES` and `SHUNT` as `pontoon::switch_stack` parameters.

Each run first copies `layout/` into its folder and draws every cell from that copy, so a run stays consistent while the stack's drawing is being edited. `LAYOUT` names another copy to draw from, for example a commit's `layout/` written out with `git show`, and `TAG` is added to the run's folder name. Cells go to `build/sp4t_arms/cells` and are shared by name, so only one driver should run at a time.

## Wiring resistance at the corners

Magic extracts wiring with its typical sheet and contact values and no temperature coefficient. `signoff extract` has no setting for Magic's extraction style. Magic's own corner variants (`ngspice(hrhc)` and so on) differ from the kit's resistor corners (n-diffusion contact 280 against 296.1 ohm, met1 0.145 against 0.139 ohm/sq), and they also move the wiring capacitance. So we do not use them.

Instead, `tools/wiring_tech.tcl` writes a copy of `sky130A.tech` for each point. Every wiring layer and contact in the default style is multiplied by the kit's corner value over its typical value (`rescap/res_*__cap_*.spice`) and by the kit's temperature law 1 + tc1 (T - 30) + tc2 (T - 30)^2 (`continuous/models_resistors.spice`). `make_kit` in `tools/kit.sh` places that file in a private `PDK_ROOT` under `build/sp4t_arms/kits/POINT`, in which everything else is a link to the kit, and runs `signoff extract` with it. Magic therefore extracts each resistor from its own layer's value, and the capacitance stays exactly as in the typical extraction. The factors used are written to `kits/POINT/factors.txt`. At ss, 125 C they run from 1.21 (li) to 2.9 (via1), with met1 at 1.45 and the n-diffusion contact at 1.65. At ff, -40 C they run from 0.32 (via2) to 0.86, with met1 at 0.69 and the contact at 0.56. At tt, 27 C they are 0.99 to 1.00.

These are the parts that are not scaled:

- The wiring capacitance keeps Magic's typical values at the high and low C corners, as in sign-off.
- p-well and deep n-well resistance have no kit value and keep Magic's.
- Magic takes integer milliohms, so metal values are rounded by up to 0.3%.
- The kit's continuous parameter set, which the device models use, puts met1 at 0.143 ohm/sq at the high corner where `rescap` has 0.139. We follow `rescap`.

## Honest view

`tools/honest.tcl EXTRACTED.spice CELL.mag HONEST.spice` writes the honest netlist of one cell. `tools/wells.tcl CELL.mag` measures each p-well island (deep n-well not under n-well) and each deep n-well with its n-well band on the cell's layout, as area and perimeter. Magic puts each island's capacitance to the deep n-well on a few nodes of the island's p-well resistor network, and the deep n-well's capacitance to the substrate on a few NW nodes. Each of those capacitors becomes a kit diode on the same two nodes (`pw2dn` from the island to NW, `ps2dn` from VSS to NW) with the capacitor's share of the area and perimeter, so the p-well's resistance stays in series with the junction. The island of each device net is found from the well coordinates in Magic's node names, and Magic's total for each island and well must lie within 40% of 0.12 fF/um2 of the measured area, or the conversion stops. Every `sky130_fd_pr__res_xhigh_po_0p35` becomes `honest_xhigh_po_0p35`.

`write_honest_models` in `tools/kit.sh` writes `models/honest.spice` from the kit: both diodes with rs set to zero, and a copy of res_xhigh_po whose body multiplies its value by the kit's temperature law at `honest_celsius`, with the model's own tc zeroed. Every run loads it, and the honest runs feed the deep n-wells through the copy too. ngspice 45 ignores the tc of the kit's body, whose value depends on v().

## Reduced netlist

`tools/reduced.sh` makes the netlist that `signoff/sp4t.toml` simulates, `build/netlist/sp4t_reduced.spice`; `make reduced` runs it after `make layout schematic`. It extracts the laid-out switch three times through `signoff/sp4t_magic.toml` (the same layout and schematic as `signoff/sp4t.toml` with `parasitics = "rc"` and no `extracted`, because `signoff extract` on a configuration that names its own netlist copies that file back), each with a private kit whose Magic technology carries the high resistor corner at -40, 27 or 125 C and Magic's own maximum wiring capacitance (`tools/wiring_tech.tcl ... high`). It measures the kit junctions' capacitance a um2 and a um at ss, 125 C and 1.62 V of reverse bias with ngspice (`build/reduce/junction.txt`), and `tools/reduce.tcl` writes the reduced netlist and, for each temperature, Magic's network with only the well capacitors changed (`build/reduce/reference/sp4t_T.spice`).

`tools/reduce.tcl` keeps every device of Magic's netlist, one transistor a finger. It joins each device's fingers on its drain, source and gate nets into one node, keeps each finger's body, the ports and the nodes of the well capacitors, and eliminates every other node of the wiring exactly (Kron reduction). The pins of the gate, body, drain-source and feed resistors are eliminated too, after the rest, and each then hangs on its strongest neighbour by one resistor. A capacitor on an eliminated node moves to the node's neighbours in proportion to their conductance. Magic's island and deep n-well capacitors become the kit junction's capacitance of their share of the drawn area and perimeter (`honest::well_capacitors`). Each resistor's value at 27 C and its tc1 and tc2 come from the three extractions, whose reductions share their node names. `REDUCE_ONLY=1 tools/reduced.sh` (`make reduce`) reduces the last extractions again.

`scale_nets.sh PATTERN FACTOR` runs the sp bench at ss, 1.62 V, 125 C on that reference with the resistors of the nets matching PATTERN scaled, beside the reference as it is, to tell what each net's wiring costs.

`junction_p1db.sh` runs the P1dB bench of `signoff/sp4t.toml` (`benches/sp4t_p1db.sp`) at the nine points on the honest view of the last `layout.sh` run, whose islands and deep n-wells carry the kit's junction diodes, with signoff's simulator options and its flat names of inner nets. `LEVELS` gives the bench other levels (`LEVELS="levels=5 dbm1=17 dbm2=19 dbm3=21 dbm4=23"`), `POINTS` fewer points, `JOBS` more runs at once and `TAG` another folder.

`agreement.sh` runs the agreement check of `tools/agreement.tcl` at the nine points: the sp bench on the reduced netlist and on the reference of the point's temperature, under the point's models, supply and temperature.

## Outputs

Everything goes under `build/sp4t_arms`. A table run writes `table_SERIES_SHUNT[_TAG]/` with `layout/` (the copy drawn from), `nets/VIEW/` (the extracted and schematic cells), `sp/VIEW/POINT/` (deck, setup and log of each run), `figures.txt`, `table.md` and `cpu.txt`. Extraction logs are in `extract/RUN/VIEW/`, and the models of each point in `models/`.

A table run does 10 extractions of two cells and 27 sp runs, three processes at a time. One extraction of a 480 um series arm and its shunt arm takes about 15 CPU-s, and one sp run about 4 to 5 CPU-s.
