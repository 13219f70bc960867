# pontoon-cells: layouts, netlists, own tests and sign-off

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIME = /usr/bin/time -f "time: $@ wall %e s, cpu %U+%S s"
CONFIGS = signoff/primitives.toml signoff/sp4t.toml signoff/dsm.toml
# xschem in batch; a HOME of its own, because xschem can exit without a netlist where HOME
# has no .xschem
XSCHEM = HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
# a testbench is netlisted as a plain deck
XSCHEM_TB = HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 0'

.PHONY: all layout lef cell schematic deck picture signoff-dsm signoff-switch reduced reduce joined agreement coupling-check signoff tests ring-check \
	centroid-check test random-sets timing clean

all: signoff

layout:
	rm -rf build/mag build/gds build/netlist
	mkdir -p build
	$(TIME) $(MAGIC) layout/build.tcl < /dev/null > build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	$(MAGIC) layout/blocks/write_gds.tcl sp4t dsm_ota dsm_preamp < /dev/null >> build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	@grep "^build:\|^time:" build/layout.out

# the switch's LEF for placement, build/views/sp4t.lef; views/sp4t.lef is the committed copy,
# which signoff/sp4t.toml holds equal to this one
lef: layout
	$(MAGIC) layout/blocks/write_lef.tcl sp4t < /dev/null > build/lef.out 2>&1 || { cat build/lef.out; exit 1; }
	@grep "^write_lef" build/lef.out

# one cell with chosen parameters: make cell ARGS="ptap_ring -width 20 -height 10 -rows 2"
cell:
	mkdir -p build/cell
	$(MAGIC) layout/cell.tcl $(ARGS) < /dev/null > build/cell.out 2>&1; \
		status=$$?; grep -a "^cell:" build/cell.out; exit $$status

# the blocks' schematic netlists: xschem's export with the subcircuits that layout emits
SCHEMATICS = sp4t dsm_ota dsm_preamp
schematic: layout
	rm -rf build/xschem
	mkdir -p build/xschem/home/.xschem
	@for cell in $(SCHEMATICS); do \
		echo "schematic: $$cell"; \
		$(XSCHEM) -l build/xschem/$$cell.log -o build/xschem --netlist_filename $$cell.spice xschem/$$cell.sch \
			> build/xschem/$$cell.out 2>&1 || { cat build/xschem/$$cell.out build/xschem/$$cell.log; exit 1; }; \
		tclsh tools/schematic_netlist.tcl build/xschem/$$cell.spice build/netlist build/netlist/$$cell.spice || exit 1; \
	done
	@echo "schematic: dsm_tb"
	@$(XSCHEM_TB) -l build/xschem/dsm_tb.log -o build/xschem --netlist_filename dsm_tb.spice xschem/dsm_tb.sch \
		> build/xschem/dsm_tb.out 2>&1 || { cat build/xschem/dsm_tb.out build/xschem/dsm_tb.log; exit 1; }
	mkdir -p build/bench
	tclsh tools/bench_deck.tcl build/xschem/dsm_tb.spice xschem/dsm_tb.sch \
		"Modulator loop: SNDR record and the integrators' swing" build/bench/dsm_sndr.sp

# the committed SNDR deck from the testbench schematic; a test holds the two equal
deck: schematic
	cp build/bench/dsm_sndr.sp benches/dsm_sndr.sp

# a picture of the switch's layout, build/sp4t.png
picture: layout
	klayout -zz -rd gds=build/gds/sp4t.gds -rd png=build/sp4t.png -r tools/layout_png.py

# the switch's reduced netlist, which signoff/sp4t.toml simulates: three rc extractions of the
# laid-out switch through signoff/sp4t_magic.toml, then tools/reduce.tcl
reduced: layout schematic
	$(TIME) tools/reduced.sh

# the reduction alone, again from the last extractions
reduce:
	REDUCE_ONLY=1 tools/reduced.sh

# the modulator's cells as signoff/dsm.toml simulates them: Magic's extraction through
# signoff/dsm_magic.toml, each device's fingers joined by tools/join_fingers.tcl
DSM_CELLS = dsm_ota dsm_preamp dsm_int1_caps dsm_int2_caps
joined: layout schematic
	rm -rf build/joined
	$(TIME) signoff extract -j 1 --out build/joined/extract --to build/joined/magic signoff/dsm_magic.toml $(DSM_CELLS) \
		> build/joined.log 2>&1 || { tail build/joined.log; exit 1; }
	@for cell in $(DSM_CELLS); do \
		tclsh tools/join_fingers.tcl build/joined/magic/$$cell.spice build/netlist/$${cell}_joined.spice || exit 1; \
	done

# the reduced netlist against Magic's network: each device's coupling, and the sp bench at
# ss, 1.62 V, 125 C on both with the same physics
agreement: reduced
	tclsh tools/agreement.tcl coupling build/netlist/sp4t_reduced.spice build/reduce/magic/27/sp4t.spice
	mkdir -p build/agreement
	bash -c 'source tools/kit.sh && out=$(CURDIR)/build/agreement write_models ss high' > build/agreement/models.txt
	$(TIME) tclsh tools/agreement.tcl sp $$(cat build/agreement/models.txt) build/netlist/sp4t_reduced.spice \
		build/reduce/reference/sp4t_125.spice 125 1.62 build/agreement/ss_125

# needs no simulation, and reads only what make reduced wrote
coupling-check:
	tclsh tools/agreement.tcl coupling build/netlist/sp4t_reduced.spice build/reduce/magic/27/sp4t.spice

# The modulator's sign-off shares nothing with the switch's, so under make -j2 (as CI runs) it
# starts once its cells are joined and runs beside the switch's reduction, the tests and the
# other sign-offs; its output is printed after theirs, and any failure fails the target
signoff-dsm: layout schematic joined
	@mkdir -p build/logs
	@( $(TIME) signoff run signoff/dsm.toml; ) > build/logs/dsm.out 2>&1; echo $$? > build/logs/dsm.status

signoff-switch: layout lef schematic reduced
	@status=0; \
	for config in $(filter-out signoff/dsm.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		$(TIME) signoff run $$config || status=1; \
	done; \
	exit $$status

signoff: signoff-dsm signoff-switch
	@echo "signoff run signoff/dsm.toml"
	@cat build/logs/dsm.out
	@[ "$$(cat build/logs/dsm.status)" = 0 ]
	@$(MAKE) --no-print-directory worst-corner

# each row's worst value against its limit, from the last sign-off's values.csv
.PHONY: worst-corner
worst-corner:
	tclsh tools/worst_corner.tcl build/signoff/sp4t/spec/values.csv signoff/sp4t.toml
	tclsh tools/worst_corner.tcl build/signoff/primitives/spec/values.csv signoff/primitives.toml
	tclsh tools/worst_corner.tcl build/signoff/dsm/spec/values.csv signoff/dsm.toml

tests: layout schematic reduced joined
	$(TIME) tclsh tests/run.tcl

# every built cell that holds a tap ring, listed by the build
ring-check: layout
	$(TIME) $(MAGIC) layout/check/ring_check.tcl $$(cat build/ring_cells) < /dev/null > build/ring_check.out 2>&1; \
		status=$$?; grep -a "^ring_check\|^time:" build/ring_check.out; exit $$status

# every built MiM array: each group on the array's centroid, dummies all round
centroid-check: layout
	$(TIME) tclsh layout/check/centroid.tcl build/mag/mim_array_*.mag

# the modulator's SNDR at each corner against the ideal loop on the same record (4096 periods
# after 256, 5 cycles), after signoff run signoff/dsm.toml
.PHONY: ideal-check
ideal-check:
	mkdir -p build/ideal
	tclsh design/dsm_sizing.tcl -bits build/ideal/bits.txt -periods 4096 -cycles 5 > build/ideal/figures.txt
	tclsh tools/ideal_check.tcl build/signoff/dsm/spec/values.csv build/ideal/figures.txt

test: tests ring-check centroid-check agreement signoff
	@$(MAKE) --no-print-directory ideal-check

# a score, not a gate: random legal parameter sets of every primitive through drc and lvs
SEED ?= 1
COUNT ?= 16
random-sets:
	tclsh tools/random_sets.tcl $(SEED) $(COUNT)

# one 100 ns transient at 1.9 GHz on the extracted big stack, for doc/ci_time.md
timing: layout
	signoff extract signoff/primitives.toml switch_stack_big
	mkdir -p build/timing
	cd build/timing && OMP_NUM_THREADS=1 $(TIME) ngspice -b ../../benches/stack_timing.sp > stack_timing.out 2>&1 || { tail stack_timing.out; exit 1; }
	@grep "^time:\|^ 1 " build/timing/stack_timing.out

clean:
	rm -rf build
