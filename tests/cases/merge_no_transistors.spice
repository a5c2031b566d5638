* Test input written for tests/test_merge_parallel.py: a netlist with no transistor.
.subckt cell A B VSS
X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=47.5
.ends cell
