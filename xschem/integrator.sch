v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {INTEGRATOR} -400 -60 0 0 0.4 0.4 {}
T {5.0 pF at tt, two 35.2 um squares} 40 -10 0 0 0.2 0.2 {}
T {RESET SWITCH} 300 -80 0 0 0.2 0.2 {}
T {lvt for Ron at ss mid-supply, off gates sit 0.5 V past the rails} 300 -20 0 0 0.2 0.2 {}
T {minimum, drives one switch gate} 600 -20 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=INT}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VRST}
C {ipin.sym} -400 120 0 0 {name=p5 lab=RST}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CINT model=cap_mim_m3_1 W=35.2 L=35.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=INT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 40 0 0 {name=MNSW L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 10 0 1 {name=l3 lab=INT}
C {lab_pin.sym} 360 70 0 1 {name=l4 lab=VRST}
C {lab_pin.sym} 360 40 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 320 40 0 0 {name=l6 lab=RST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 130 0 0 {name=MPSW L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 160 0 1 {name=l7 lab=INT}
C {lab_pin.sym} 360 100 0 1 {name=l8 lab=VRST}
C {lab_pin.sym} 360 130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 320 130 0 0 {name=l10 lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 640 40 0 0 {name=MPRST L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l11 lab=RSTB}
C {lab_pin.sym} 660 10 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 660 40 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 620 40 0 0 {name=l14 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 640 130 0 0 {name=MNRST L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 100 0 1 {name=l15 lab=RSTB}
C {lab_pin.sym} 660 160 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 660 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 620 130 0 0 {name=l18 lab=RST}
