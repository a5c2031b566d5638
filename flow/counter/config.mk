COUNTER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COUNTER_ROOT := $(abspath $(COUNTER_FLOW)/../..)
COUNTER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = window_counter
export DESIGN_NICKNAME = counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/window_counter.sv
export SDC_FILE = $(COUNTER_FLOW)/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(COUNTER_FLOW)/plain_ports.tcl
export COUNTER_PORTS = $(COUNTER_FLOW)/window_counter_ports.v

# Without -noabc, ABC turns the adders into slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc

# SLOW AND FAST CORNERS
# The channel runs from 1.6 to 2.0 V and 0 to 85 C. The slow corner is ss at 1.60 V and -40 C,
# which is slower than 100 C at that voltage. The fast one is ff at 1.95 V, the kit's highest
# Liberty voltage, and -40 C, where the flip-flops switch fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(COUNTER_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(COUNTER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The typical Liberty gives the counter's power at 1.8 V and 25 C for the supply figure.
export TYPICAL_LIB_FILES = $(COUNTER_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
export TYPICAL_VOLTS = 1.8

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export OR_SEED = 7

export NUM_CORES ?= 2
