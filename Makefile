export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
PYTHON ?= /usr/bin/python3
# The plots need matplotlib (PyPI), which the system Python lacks.
PYTHON_PLOTS ?= python3
XSCHEMRC := xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)/.xschem
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := tt_1v80_27C

# The channel, ripple and model benches start their own ngspice processes, BENCH_JOBS at most, so
# sign-off runs SIGNOFF_JOBS of them at once and never more simulations than cores.
JOBS ?= $(shell nproc)
BENCH_JOBS := $(if $(filter 1,$(JOBS)),1,2)
SIGNOFF_JOBS := $(shell expr $(JOBS) / $(BENCH_JOBS))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl layout png plots typ int_balance corners mismatch crossings unit test core tester model records counter counter_flow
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
# The benches count shorter windows than the product's 8192 cycles: 128 for the channel and model
# segments, 70 (7 ripple periods) for the ripple segments, 64 for the supply current, 256 for
# make typ and 1024 for the tester.
BENCH_WINDOWS := 64 70 128 256 1024
rtl: build/rtl/window_counter.vvp $(foreach window,$(BENCH_WINDOWS),build/rtl/window_counter_w$(window).vvp)

build/rtl/window_counter.vvp: rtl/window_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/window_counter_w%.vvp: rtl/window_counter.sv
	@mkdir -p build/rtl
	iverilog -g2012 -P window_counter.WINDOW=$* -o $@ $<

# COUNTER
# The bench and the reset test write into COUNTER_OUT, which sign-off points at its own run folder.
# The reset test also runs a gate netlist from Yosys, because the RTL's if statements hide an
# unknown select.
COUNTER_OUT ?= build/counter
COUNTER_SOURCES := model/woomet_model.sv model/current_noise.sv rtl/window_counter.sv

counter:
	@mkdir -p $(COUNTER_OUT)
	iverilog -g2012 -o $(COUNTER_OUT)/counter_bench.vvp benches/counter_bench.sv $(COUNTER_SOURCES)
	vvp -n $(COUNTER_OUT)/counter_bench.vvp
	yosys -q -p "read_verilog -sv rtl/window_counter.sv; chparam -set WINDOW 16 window_counter; \
		synth -flatten -top window_counter; dffunmap; rename window_counter window_counter_gates; \
		write_verilog -noattr $(COUNTER_OUT)/window_counter_gates.v"
	iverilog -g2012 -o $(COUNTER_OUT)/counter_reset.vvp benches/counter_reset.sv rtl/window_counter.sv \
		$(COUNTER_OUT)/window_counter_gates.v
	vvp -n $(COUNTER_OUT)/counter_reset.vvp

# The counter through the stock OpenROAD flow on sky130hd, with its slack at the slow and fast
# Liberty corners.
counter_flow:
	bash flow/counter_flow.sh

# LAYOUT
# Every drawn block: its GDS from its Magic script, then its capacitance extraction with the parallel
# units merged, which the channel benches run on. One Magic or signoff job at a time.
DRAWN := $(filter-out lib,$(basename $(notdir $(wildcard layout/*.tcl))))
layout: $(addprefix build/layout/,$(addsuffix _merged.spice,$(DRAWN))) build/layout/floorplan.gds

build/layout/%.gds: layout/%.tcl layout/lib.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null
	@test -s $@

build/layout/%_merged.spice: build/layout/%.gds build/netlist/%.spice layout/merge_parallel.py runs/layout.toml
	signoff extract runs/layout.toml $* --to build/layout
	$(PYTHON) layout/merge_parallel.py build/layout/$*.spice $@

# The blocks placed as on the chip, with their areas and the routes between them.
build/layout/floorplan.gds: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN))) layout/floorplan.py \
		spice/woomet_channel.spice $(NETLISTS)
	klayout -b -rd GDS_DIR=build/layout -rd NETLIST_DIR=build/netlist -rd CHANNEL=spice/woomet_channel.spice \
		-rd OUT=$@ -r layout/floorplan.py

# PICTURES
# The layout, floorplan and schematic pictures of the README and the datasheet, committed with their
# generators; not part of CI. xschem prints only through an X display, so the schematics are drawn
# inside Xvfb (Debian's xvfb and xauth), and pngquant (Debian) cuts each to 16 colours to keep it
# small. Each size keeps the smallest text readable.
PNG_SIZE_input_buffer := 2600 950
PNG_SIZE_mirror_bank := 3100 800
PNG_SIZE_core := 1100 500
PNG_SIZE_comparator := 2900 1500
PNG_SIZE_clock_gen := 2200 1600
PNG_SIZE_integrator := 1400 500
PNG_SIZE_test_pairs := 3000 2000
SCHEMATIC_PNGS := $(addprefix doc/schematic_,$(addsuffix .png,$(CELLS)))

LAYOUT_SIZE_core := 700x900
LAYOUT_SIZE_test_pairs := 700x375
LAYOUT_SIZE_integrator := 700x310
LAYOUT_SIZE_comparator := 520x700
LAYOUT_SIZE_clock_gen := 250x700
LAYOUT_SIZE_floorplan := 800x560
LAYOUT_PNGS := $(addprefix doc/,$(addsuffix _layout.png,$(DRAWN) floorplan))

png: $(LAYOUT_PNGS) $(SCHEMATIC_PNGS)

doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -b -rd GDS=$< -rd PNG=$@ -rd SIZE=$(LAYOUT_SIZE_$*) -r layout/png.py

doc/schematic_%.png: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(XSCHEM_HOME)
	@command -v xvfb-run >/dev/null && command -v pngquant >/dev/null || { echo "make png needs xvfb-run and pngquant"; exit 1; }
	@rm -f $@
	xvfb-run -a xschem --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
		--command 'xschem print png $@ $(PNG_SIZE_$*); exit' $<
	pngquant --force --strip 16 --output $@ $@
	@test -s $@

# The datasheet's plots from finished runs: the channel bench of a whole sign-off (CHANNEL_RUN), the
# FVF loop at every corner and make records.
CHANNEL_RUN ?= build/signoff/woomet/spec/channel

plots: doc/plots.py
	rm -rf build/plots
	signoff sim signoff/woomet.toml fvf_loop -j $(JOBS) --out build/plots
	$(PYTHON_PLOTS) doc/plots.py --channel $(CHANNEL_RUN) \
		--loop build/plots/spec/fvf_loop --records build/records/spec/records/$(TYPICAL)

# make layout has extracted the core already; the rc run extracts it again with wire resistance.
core: netlist layout
	signoff run signoff/core.toml --only drc,lvs
	signoff sim runs/core_rc.toml input_node fvf_loop -j $(JOBS) --out build/core

# QUICK LOOKS
typ: all
	signoff sim runs/typical.toml segment --corner $(TYPICAL) --out build/typ --at x=-0.05,0,0.05

int_balance: all
	signoff sim runs/typical.toml int_balance --corner $(TYPICAL) --out build/int_balance

corners: all
	signoff sim signoff/woomet.toml channel -j $(SIGNOFF_JOBS) -D bench_jobs=$(BENCH_JOBS) --out build/corners

mismatch: all
	signoff sim runs/mismatch.toml offset zero_procedure --samples 200 -j $(JOBS) --out build/mismatch
	$(PYTHON) benches/mismatch_table.py build/mismatch | tee build/mismatch/tables.md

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

# The configurations of the drawn blocks have no command benches and no bench_jobs. They run side
# by side, BENCH_JOBS processes each, and print in turn; the channel's configuration runs after them.
BLOCK_CONFIGS := $(foreach config,$(CONFIGS),$(if $(shell grep -l '^bench_jobs = ' $(config)),,$(config)))
CHANNEL_CONFIGS := $(filter-out $(BLOCK_CONFIGS),$(CONFIGS))

test: all unit
	@mkdir -p build/test
	@status=0; \
	printf '%s\n' $(BLOCK_CONFIGS) | xargs -P $(SIGNOFF_JOBS) -I{} sh -c \
		'signoff run -j $(BENCH_JOBS) {} > build/test/$$(basename {} .toml).log 2>&1' || status=1; \
	for config in $(BLOCK_CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	for config in $(CHANNEL_CONFIGS); do \
		signoff run -j $(SIGNOFF_JOBS) -D bench_jobs=$(BENCH_JOBS) $$config || status=1; \
	done; exit $$status

# MODEL AND PRODUCTION TEST
# Each prints the lines of its bench's log after the fitted parameters.
model: all
	rm -rf build/model
	signoff sim signoff/woomet.toml model --corner $(TYPICAL) -D bench_jobs=$(JOBS) --out build/model
	@sed -n '/^segment x/,$$p' build/model/spec/model/$(TYPICAL)/command.log

tester: all
	rm -rf build/tester
	signoff sim runs/tester.toml tester --corner $(TYPICAL) --out build/tester
	@grep -v ' = ' build/tester/spec/tester/$(TYPICAL)/command.log

records: all
	rm -rf build/records
	signoff sim runs/records.toml records --corner $(TYPICAL) --out build/records
	@cat build/records/spec/records/$(TYPICAL)/command.log
