* Test input written for tests/test_merge_parallel.py: three parallel units of one device, one
* unit with drain and source swapped, a shorted dummy, a resistor segment and a wiring capacitor.
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=4 l=2
X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=47.5
C0 A VSS 1.5e-15
.ends cell
