export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
PYTHON ?= /usr/bin/python3
XSCHEMRC := xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1v80_27C

# The channel and ripple benches start their own segments in parallel, so sign-off takes one job a core.
JOBS ?= $(shell nproc)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl layout png typ corners mismatch crossings unit test core tester model
all: netlist rtl layout

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(XSCHEM_HOME)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@test -s $@

# The core's netlist expands its two leaves.
build/netlist/core.spice: xschem/input_buffer.sch xschem/mirror_bank.sch

# LOGIC
# The benches count shorter windows than the product's 8192 cycles: 256 for the density segments,
# 260 (26 ripple periods) for the ripple segments and 64 for the supply current.
BENCH_WINDOWS := 64 256 260
rtl: build/rtl/window_counter.vvp $(foreach window,$(BENCH_WINDOWS),build/rtl/window_counter_w$(window).vvp)

build/rtl/window_counter.vvp: rtl/window_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/window_counter_w%.vvp: rtl/window_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -P window_counter.WINDOW=$* -o $@ $<

# LAYOUT
# The channel benches run on the core's extracted capacitance, with parallel units merged.
layout: build/layout/core.gds build/layout/core_merged.spice

build/layout/core.gds: layout/core.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	@test -s $@

build/layout/core_merged.spice: build/layout/core.gds build/netlist/core.spice layout/merge_parallel.py
	signoff extract signoff/core.toml core --to build/layout
	$(PYTHON) layout/merge_parallel.py build/layout/core.spice $@

# The layout picture of the README, committed with its generator; not part of CI.
png: build/layout/core.gds layout/core_png.py
	klayout -b -rd GDS=build/layout/core.gds -rd PNG=doc/core_layout.png -r layout/core_png.py

# make layout has extracted the core already; the rc run extracts it again with wire resistance.
core: netlist layout
	signoff run signoff/core.toml --only drc,lvs
	signoff sim runs/core_rc.toml input_node fvf_loop -j $(JOBS) --out build/core

# QUICK LOOKS
typ: all
	signoff sim runs/typical.toml segment --corner $(TYPICAL) --out build/typ --at x=-0.05,0,0.05

corners: all
	signoff sim signoff/woomet.toml channel --out build/corners

mismatch: all
	signoff sim runs/mismatch.toml offset zero_procedure --samples 200 -j $(JOBS) --out build/mismatch

# CROSSINGS
# Made once outside CI, before the corners are closed.
CROSSINGS := ss_2v00_0C ff_1v60_85C ss_1v60_0C_rlow_clow ff_2v00_85C_rhigh_chigh ss_1v60_0C_rhigh_clow
BLOCK_BENCHES := core_dc input_node fvf_loop offset kickback clock comparator test_pairs

crossings: all
	@for corner in $(CROSSINGS); do \
		signoff sim runs/crossings.toml $(BLOCK_BENCHES) --corner $$corner -j $(JOBS) \
			--out build/crossings/blocks/$$corner || exit 1; \
		signoff sim runs/crossings.toml segment --corner $$corner --at x=-0.05,0.05 \
			--out build/crossings/segment/$$corner || exit 1; \
	done

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q tests

test: all unit
	@status=0; for config in $(CONFIGS); do \
		signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

tester model:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
