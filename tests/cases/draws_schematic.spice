* Test pairs as xschem names them
.subckt test_pairs VDD VSS SENSE REF XS XR TEST_ZERO TEST_GAIN
XRZA1 ZA_1 VDD VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 mult=1 m=1
XRZA2 ZA_2 ZA_1 VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 mult=1 m=1
XRZA3 ZA_3 ZA_2 VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 mult=1 m=1
XRZA4 ZA_4 ZA_3 VSS sky130_fd_pr__res_high_po W=5.73 L=12.8 mult=1 m=1
XMSENSE XS SEL_EXT_N SENSE VDD sky130_fd_pr__pfet_01v8_hvt L=0.18 W=800 nf=40
XMREF XR SEL_EXT_N REF VDD sky130_fd_pr__pfet_01v8_hvt L=0.18 W=800 nf=40
.ends
