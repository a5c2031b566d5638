* Test pairs as an extraction names them: renumbered devices, the core before it
.subckt core VDD VSS XS XR
X0 VSS XS XR VSS sky130_fd_pr__pfet_01v8_hvt w=20 l=0.18
.ends
.subckt test_pairs VDD VSS SENSE REF XS XR TEST_ZERO TEST_GAIN
X0 ZA_1 VDD VSS sky130_fd_pr__res_high_po_5p73 l=12.8
X1 ZA_2 ZA_1 VSS sky130_fd_pr__res_high_po_5p73 l=12.8
X2 ZERO_N TEST_ZERO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 XS SEL_EXT_N SENSE VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.18
X4 ZA_3 ZA_2 VSS sky130_fd_pr__res_high_po_5p73 l=12.8
X5 ZA_4 ZA_3 VSS sky130_fd_pr__res_high_po_5p73 l=12.8
X6 ZA_5 ZA_4 VSS sky130_fd_pr__res_high_po_5p73 l=12.8
X7 XR SEL_EXT_N REF VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=0.18
C0 XS VSS 1.2f
.ends
