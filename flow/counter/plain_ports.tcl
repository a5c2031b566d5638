# OpenSTA's Verilog reader stops at a signed port (STA-0171), so the RTL is renamed and wrapped
# in a top of the same name with plain ports.
yosys rename window_counter window_counter_signed
read_verilog $::env(COUNTER_PORTS)
hierarchy -check -top window_counter
