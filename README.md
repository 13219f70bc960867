# pontoon-cells

pontoon-cells is a library of parameterised layout primitives for the SKY130 1.8 V devices, written as Magic Tcl procs. One call of a primitive draws a cell and writes its SPICE subcircuit from the same parameters, so LVS compares two descriptions that were made apart. The library is proved by two receiver blocks drawn from it: an SP4T receive switch (925 to 2170 MHz) and a second-order switched-capacitor delta-sigma modulator.

The first primitive is `pontoon::switch_stack`, the stacked deep n-well switch that each arm of the SP4T is made of. It is built and signed off at three sizes (`min`, `mid`, `big`). The other primitives, the switch and the modulator follow. What is still open is listed, one item a row, in `signoff/pending`.

## Commands

On a fresh machine with the tools below, from the project's root:

| command | does |
|---|---|
| `make` | builds every layout and netlist from source into `build/` and runs `signoff run` on every configuration |
| `make test` | the same, plus the project's own tests (`tclsh tests/run.tcl`); this is what CI runs |
| `make layout` | only the layouts and netlists |
| `bash .ci/run` | CI: installs what is missing, runs `make test`, prints the open items |

The build writes `build/mag/CELL.mag`, `build/gds/CELL.gds` and `build/netlist/CELL.spice` for each cell. Nothing under `build/` is committed.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the kit's DRC and LVS, extracts parasitics, simulates the benches at the corners and holds each figure to the locked limits in `signoff/*.limits.toml`. A configuration is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Tools

| tool | used for |
|---|---|
| Magic 8.3 | drawing, GDS, extraction (through signoff) |
| netgen | LVS (through signoff) |
| KLayout with the kit's DRC deck | DRC (through signoff) |
| ngspice 45 | benches and the resistor test |
| xschem 3.4 | schematics of the blocks, when they come |
| tclsh 8.6 | the test runner and the own checks |
| SKY130 kit (`sky130A` under `$PDK_ROOT`) | rules, models, Magic technology |

`.ci/run` installs a missing tool from Debian's packages. Debian names netgen `netgen-lvs`, and its Magic and netgen may be older than the 8.3.629 and 1.5.321 builds this project was run with. The kit and `signoff` are not in any registry; CI stops with a message where either is missing.

## Layout

| folder | holds |
|---|---|
| `layout/` | `rules.tcl` (every rule value once, under the kit's name), drawing helpers, the primitives, `params.tcl` (the named sets), `build.tcl` |
| `signoff/` | the configurations, the locked limits copies and `pending` |
| `benches/` | ngspice decks |
| `tests/` | `run.tcl`, the tests, `cases/` (inputs we wrote), `fixtures/` (files from elsewhere), `faults/` (planted bugs) |
| `doc/` | design notes, CI times and the design review table |
