* Test input written for tests/test_merge_parallel.py: two units with unequal drain and source
* areas, one of them turned round, which are not the same device and must stay apart.
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.58 w=6 l=2
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.58 w=6 l=2
.ends cell
