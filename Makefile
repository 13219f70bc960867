# pontoon-cells: layouts, netlists, own tests and sign-off

PDK_ROOT ?= /opt/pdk
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIME = /usr/bin/time -f "time: $@ wall %e s, cpu %U+%S s"
CONFIGS = signoff/primitives.toml

.PHONY: all layout signoff tests test timing clean

all: signoff

layout:
	rm -rf build/mag build/gds build/netlist
	mkdir -p build
	$(TIME) $(MAGIC) layout/build.tcl < /dev/null > build/layout.out 2>&1 || { cat build/layout.out; exit 1; }
	@grep "^build:\|^time:" build/layout.out

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(TIME) signoff run $$config || exit 1; \
	done

tests: layout
	$(TIME) tclsh tests/run.tcl

test: tests signoff

# one 100 ns transient at 1.9 GHz on the extracted big stack, for doc/ci_time.md
timing: layout
	signoff extract signoff/primitives.toml switch_stack_big
	mkdir -p build/timing
	cd build/timing && OMP_NUM_THREADS=1 $(TIME) ngspice -b ../../benches/stack_timing.sp > stack_timing.out 2>&1 || { tail stack_timing.out; exit 1; }
	@grep "^time:\|^ 1 " build/timing/stack_timing.out

clean:
	rm -rf build
