* A case
* written by make schematic from xschem/case.sch through tools/bench_deck.tcl; edit the schematic
R1 in out 1k

Vin in 0 1
.control
op
.endc
.end
