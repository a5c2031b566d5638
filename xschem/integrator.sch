v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {INTEGRATOR} -400 -60 0 0 0.4 0.4 {}
T {RESET SWITCH} 160 -20 0 0 0.3 0.3 {}
T {lvt for Ron at ss mid-supply, off gates sit 0.5 V past the rails} 160 40 0 0 0.2 0.2 {}
T {5.0 pF at tt, two 35.2 um squares} 15 215 0 0 0.2 0.2 {}
T {minimum, drives one switch gate} 660 170 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=INT}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VRST}
C {ipin.sym} -400 120 0 0 {name=p5 lab=RST}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CINT model=cap_mim_m3_1 W=35.2 L=35.2 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 180 130 0 0 {name=MNSW L=0.5 W=4 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 420 130 2 0 {name=MPSW L=0.5 W=8 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 60 0 1 {name=MPRST L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 200 0 1 {name=MNRST L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -80 100 200 100 {}
N 0 100 0 130 {}
N 0 190 0 240 {}
N 200 100 400 100 {}
N 200 160 200 190 {}
N 400 160 400 190 {}
N 200 190 400 190 {}
N 300 190 300 260 {}
N 640 60 640 200 {}
N 640 130 720 130 {}
N 600 90 600 170 {}
N 440 130 600 130 {}
N 600 30 600 0 {}
N 600 230 600 260 {}
C {lab_pin.sym} -80 100 0 0 {name=l1 lab=INT}
C {lab_pin.sym} 0 240 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 160 130 0 0 {name=l3 lab=RST}
C {lab_pin.sym} 300 260 0 0 {name=l4 lab=VRST}
C {lab_pin.sym} 720 130 0 1 {name=l5 lab=RST}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 600 260 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} 540 130 0 0 {name=l8 lab=RSTB}
