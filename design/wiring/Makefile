# Ron and D-S metal coupling of switch_stack cells: schematic against C-only and RC extraction.
#   make -C design/wiring                    the cells of doc/stack_wiring.md
#   make -C design/wiring SHAPES="3x30x16"   any stacks, as STACKxFINGERSxWIDTH

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS = 1
ROOT := $(abspath $(CURDIR)/../..)
OUT := $(ROOT)/build/wiring
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHAPES = 1x10x32 1x20x16 1x40x8 3x10x32 3x20x16 3x40x8 3x30x16
CELLS = $(foreach shape,$(SHAPES),switch_stack_$(shape)p000_l0p150_rg25000_rb25000_rds25000)
VIEWS = schematic c rc
RUNS = $(foreach view,$(VIEWS),$(foreach cell,$(CELLS),$(OUT)/ron/$(view)/$(cell)/log))
COMMA := ,
EMPTY :=
SPACE := $(EMPTY) $(EMPTY)

MAKEFLAGS += -j3

.PHONY: table clean FORCE
.DELETE_ON_ERROR:

# a row a cell: Ron of the three views, the wiring part, and the D-S coupling a um of device
table: $(RUNS)
	@cd $(OUT) && for cell in $(CELLS); do \
		printf '%s' $$cell; \
		for view in $(VIEWS); do awk '$$1 == "ron_ohm" { printf " %s", $$3 }' ron/$$view/$$cell/log; done; \
		awk -f $(CURDIR)/coupling.awk c/$$cell.spice; \
	done | awk '{ \
		split($$1, shape, "_"); split(shape[3], size, "x"); sub(/p000$$/, "", size[3]); \
		printf "| %s | %s x %s um | %.3f | %.3f | %.3f | %.2f | %.3f |\n", \
			$$1, size[2], size[3], $$2, $$3, $$4, $$4 - $$2, $$5 / (size[1] * size[2] * size[3]) }' \
		| tee $(OUT)/table.md

# the shapes of the last build, so that a new list rebuilds
$(OUT)/shapes: FORCE
	@mkdir -p $(OUT)
	@echo "$(SHAPES)" | cmp -s - $@ || echo "$(SHAPES)" > $@

$(OUT)/cells.log: cells.tcl $(wildcard $(ROOT)/layout/*.tcl) $(OUT)/shapes
	find $(OUT) -mindepth 1 -maxdepth 1 ! -name shapes -exec rm -rf {} +
	cd $(ROOT) && $(MAGIC) design/wiring/cells.tcl $(SHAPES) < /dev/null > $@ 2>&1 || { cat $@; exit 1; }

FORCE:

# a configuration for each view, naming the cells of this run
$(OUT)/extract.log: $(OUT)/cells.log
	rm -f $@
	mkdir -p $(OUT)/schematic
	cp $(addprefix $(OUT)/netlist/,$(addsuffix .spice,$(CELLS))) $(OUT)/schematic/
	cd $(ROOT) && for view in c rc; do \
		printf '%s\n' 'include = "signoff/primitives.limits.toml"' '[library]' \
			'cells = ["$(subst $(SPACE),"$(COMMA) ",$(CELLS))"]' \
			'layout = "build/wiring/gds/{cell}.gds"' 'schematic = "build/wiring/netlist/{cell}.spice"' \
			"parasitics = \"$$view\"" > build/wiring/wiring_$$view.toml; \
		signoff extract -j 3 --out build/wiring/extract_$$view --to build/wiring/$$view \
			build/wiring/wiring_$$view.toml >> $@ 2>&1 || { cat $@; exit 1; }; \
	done

$(OUT)/ron/%/log: $(OUT)/extract.log ron.sp
	mkdir -p $(@D)
	cp ron.sp $(@D)/
	printf '.include %s\nXstack d s g b nw vss %s\n' $(OUT)/$*.spice $(notdir $*) > $(@D)/cell.sp
	cd $(@D) && ngspice -b ron.sp > log.part 2>&1 || { tail log.part; exit 1; }
	grep -q '^ron_ohm = ' $(@D)/log.part || { tail $(@D)/log.part; exit 1; }
	mv $(@D)/log.part $@

clean:
	rm -rf $(OUT)
