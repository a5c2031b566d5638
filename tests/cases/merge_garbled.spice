* Test input written for tests/test_merge_parallel.py: a transistor line with a field that is no
* key=value pair.
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 w=6 l=2 junk
.ends cell
