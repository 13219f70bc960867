# Ron of six switch_stack cells, schematic against C-only and RC extraction

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS = 1
ROOT := $(abspath $(CURDIR)/../..)
OUT := $(ROOT)/build/wiring
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SHAPES = 1x10x32 1x20x16 1x40x8 3x10x32 3x20x16 3x40x8
CELLS = $(foreach shape,$(SHAPES),switch_stack_$(shape)p000_l0p150_rg25000_rb25000_rds25000)
VIEWS = schematic c rc
RUNS = $(foreach view,$(VIEWS),$(foreach cell,$(CELLS),$(OUT)/ron/$(view)/$(cell)/log))

MAKEFLAGS += -j3

.PHONY: table clean
.DELETE_ON_ERROR:

table: $(RUNS)
	@cd $(OUT)/ron && for cell in $(CELLS); do \
		printf '%s' $$cell; \
		for view in $(VIEWS); do awk '$$1 == "ron_ohm" { printf " %s", $$3 }' $$view/$$cell/log; done; \
		echo; \
	done | awk '{ \
		split($$1, shape, "_"); split(shape[3], size, "x"); sub(/p000$$/, "", size[3]); \
		printf "| %s | %s x %s um | %.3f | %.3f | %.3f | %.2f |\n", $$1, size[2], size[3], $$2, $$3, $$4, $$4 - $$2 }' \
		| tee $(OUT)/table.md

$(OUT)/cells.log: cells.tcl $(wildcard $(ROOT)/layout/*.tcl)
	rm -rf $(OUT)
	mkdir -p $(OUT)
	cd $(ROOT) && $(MAGIC) design/wiring/cells.tcl < /dev/null > $@ 2>&1 || { cat $@; exit 1; }

# Both extractions write build/extracted/CELL.spice, so each set is copied away before the next.
$(OUT)/extract.log: $(OUT)/cells.log wiring_c.toml wiring_rc.toml
	rm -f $@
	mkdir -p $(OUT)/schematic
	cp $(addprefix $(OUT)/netlist/,$(addsuffix .spice,$(CELLS))) $(OUT)/schematic/
	cd $(ROOT) && for view in c rc; do \
		signoff extract -j 3 --out build/wiring/extract_$$view design/wiring/wiring_$$view.toml $(CELLS) >> $@ 2>&1 \
			|| { cat $@; exit 1; }; \
		mkdir -p build/wiring/$$view; \
		for cell in $(CELLS); do cp build/extracted/$$cell.spice build/wiring/$$view/ || exit 1; done; \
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
