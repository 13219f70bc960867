# pontoon-cells: layouts, netlists, own tests and sign-off

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIME = /usr/bin/time -f "time: $@ wall %e s, cpu %U+%S s"
CONFIGS = signoff/primitives.toml signoff/sp4t.toml signoff/dsm.toml
# xschem in batch; a HOME of its own, because xschem can exit without a netlist where HOME
# has no .xschem
XSCHEM = HOME=$(CURDIR)/build/xschem/home xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all layout cell schematic picture reduced reduce agreement coupling-check signoff tests ring-check \
	centroid-check test random-sets timing clean

all: signoff

layout:
	rm -rf build/mag build/gds build/netlist
	mkdir -p build
	$(TIME) $(MAGIC) layout/build.tcl < /dev/null > build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	$(MAGIC) layout/blocks/write_gds.tcl sp4t dsm_ota dsm_preamp < /dev/null >> build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	@grep "^build:\|^time:" build/layout.out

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

signoff: layout schematic reduced
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(TIME) signoff run $$config || exit 1; \
	done
	@$(MAKE) --no-print-directory worst-corner

# each row's worst value against its limit, from the last sign-off's values.csv
.PHONY: worst-corner
worst-corner:
	tclsh tools/worst_corner.tcl build/signoff/sp4t/spec/values.csv signoff/sp4t.toml
	tclsh tools/worst_corner.tcl build/signoff/primitives/spec/values.csv signoff/primitives.toml
	tclsh tools/worst_corner.tcl build/signoff/dsm/spec/values.csv signoff/dsm.toml

tests: layout schematic reduced
	$(TIME) tclsh tests/run.tcl

# every built cell that holds a tap ring, listed by the build
ring-check: layout
	$(TIME) $(MAGIC) layout/check/ring_check.tcl $$(cat build/ring_cells) < /dev/null > build/ring_check.out 2>&1; \
		status=$$?; grep -a "^ring_check\|^time:" build/ring_check.out; exit $$status

# every built MiM array: each group on the array's centroid, dummies all round
centroid-check: layout
	$(TIME) tclsh layout/check/centroid.tcl build/mag/mim_array_*.mag

test: tests ring-check centroid-check agreement signoff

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
