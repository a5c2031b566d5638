export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
PYTHON ?= /usr/bin/python3
XSCHEMRC := xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1v80_27C

# Sign-off starts more simulations than there are cores. The nine channel runs and four ripple runs
# would otherwise run in two waves of about 45 minutes each.
JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 + 1 )))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl typ corners mismatch unit test core tester model
all: netlist rtl

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(XSCHEM_HOME)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/netlist -N $*.spice $<
	@test -s $@

# LOGIC
rtl: build/rtl/window_counter.vvp build/rtl/window_counter_w256.vvp

build/rtl/window_counter.vvp: rtl/window_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/window_counter_w256.vvp: rtl/window_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -P window_counter.WINDOW=256 -o $@ $<

# QUICK LOOKS
typ: all
	signoff sim signoff/woomet.toml channel --corner $(TYPICAL) --out build/typ \
		--at "x=-0.05,0,0.05 cycles=256"
	@echo "quick look: 256 cycles a run, so quantization alone can reach 2.4 counts of 256"

corners: all
	signoff sim signoff/woomet.toml channel --out build/corners

mismatch: all
	signoff sim signoff/woomet.toml offset --samples 200 --out build/mismatch

# TESTS AND SIGN-OFF
unit:
	$(PYTHON) -m pytest -q tests

test: all unit
	@status=0; for config in $(CONFIGS); do \
		signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

core tester model:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
