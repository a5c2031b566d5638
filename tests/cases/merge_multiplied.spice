* Test input written for tests/test_merge_parallel.py: an instance that is already multiplied.
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 w=6 l=2 m=2
.ends cell
