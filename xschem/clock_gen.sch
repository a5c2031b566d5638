v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GENERATOR} -400 -60 0 0 0.4 0.4 {}
T {INPUT BUFFER} 0 -80 0 0 0.3 0.3 {}
T {minimum logic, PMOS twice NMOS} 0 400 0 0 0.2 0.2 {}
T {PULSE DELAY} 480 -80 0 0 0.3 0.3 {}
T {74 kOhm with CDLY holds PHI1 high} 540 203 0 0 0.2 0.2 {}
T {23 ns at ss, twice the decision} 540 221 0 0 0.2 0.2 {}
T {300 fF} 655 330 0 0 0.2 0.2 {}
T {plain inverter, so wiring on DLYB} 1000 190 0 0 0.2 0.2 {}
T {barely moves the PHI1 edge} 1000 210 0 0 0.2 0.2 {}
T {NON-OVERLAP PHI1} 0 520 0 0 0.3 0.3 {}
T {drives the StrongARM tail and resets} 560 960 0 0 0.2 0.2 {}
T {L = 3 in the second stage holds the} 880 960 0 0 0.2 0.2 {}
T {gaps over 1.5 ns at ff with wiring} 880 978 0 0 0.2 0.2 {}
T {NON-OVERLAP PHI2} 0 1080 0 0 0.3 0.3 {}
T {drives the retiming latch} 560 1520 0 0 0.2 0.2 {}
T {L = 3 in the second stage holds the} 880 1520 0 0 0.2 0.2 {}
T {gaps over 1.5 ns at ff with wiring} 880 1538 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 90 0 0 {name=p4 lab=PHI1}
C {opin.sym} -400 120 0 0 {name=p5 lab=PHI1B}
C {opin.sym} -400 150 0 0 {name=p6 lab=PHI2}
C {opin.sym} -400 180 0 0 {name=p7 lab=PHI2B}
C {sky130_fd_pr/pfet3_01v8.sym} 20 80 0 0 {name=MP1 L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 20 200 0 0 {name=MN1 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 180 80 0 0 {name=MP2 L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 200 0 0 {name=MN2 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 80 0 0 {name=MP3 L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 200 0 0 {name=MN3 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 520 170 0 0 {name=RDLY W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 290 0 0 {name=CDLY model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 880 80 0 0 {name=MP4 L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 200 0 0 {name=MN4 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 80 0 0 {name=MP5 L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 200 0 0 {name=MN5 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 80 0 0 {name=MPPA L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1460 80 0 0 {name=MPPB L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 200 0 1 {name=MNPA L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1460 310 0 0 {name=MNPB L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 80 0 0 {name=MP6 L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 200 0 0 {name=MN6 L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 180 640 0 0 {name=MP1A L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 220 750 0 1 {name=MP1B L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 860 0 0 {name=MN1A L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 860 0 1 {name=MN1B L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 540 640 0 0 {name=MP7 L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 540 860 0 0 {name=MN7 L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 640 0 0 {name=MP8 L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 860 0 0 {name=MN8 L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 860 640 0 0 {name=MP9 L=0.5 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 860 0 0 {name=MN9 L=0.5 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 640 0 0 {name=MP10 L=3 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 860 0 0 {name=MN10 L=3 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 180 1200 0 0 {name=MP2A L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 220 1310 0 1 {name=MP2B L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 1420 0 0 {name=MN2A L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 1420 0 1 {name=MN2B L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 540 1200 0 0 {name=MP11 L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 540 1420 0 0 {name=MN11 L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 1200 0 0 {name=MP12 L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1420 0 0 {name=MN12 L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 860 1200 0 0 {name=MP13 L=0.5 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 860 1420 0 0 {name=MN13 L=0.5 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1020 1200 0 0 {name=MP14 L=3 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 1420 0 0 {name=MN14 L=3 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -40 0 1800 0 {}
N -40 380 1800 380 {}
N 0 80 0 200 {}
N 40 50 40 0 {}
N 40 110 40 170 {}
N 40 230 40 380 {}
N 160 80 160 200 {}
N 200 50 200 0 {}
N 200 110 200 170 {}
N 200 230 200 380 {}
N 320 80 320 200 {}
N 360 50 360 0 {}
N 360 110 360 170 {}
N 360 230 360 380 {}
N -60 140 0 140 {}
N 40 140 160 140 {}
N 200 140 320 140 {}
N 360 140 520 140 {}
N 520 200 520 250 {}
N 520 250 640 250 {}
N 640 250 860 250 {}
N 640 250 640 260 {}
N 640 320 640 380 {}
N 860 80 860 200 {}
N 900 50 900 0 {}
N 900 110 900 170 {}
N 900 230 900 380 {}
N 860 200 860 250 {}
N 900 140 1180 140 {}
N 1180 80 1180 200 {}
N 1220 50 1220 0 {}
N 1220 110 1220 170 {}
N 1220 230 1220 380 {}
N 1220 140 1360 140 {}
N 1360 80 1360 310 {}
N 1360 80 1440 80 {}
N 1360 310 1440 310 {}
N 1480 50 1480 0 {}
N 1640 50 1640 0 {}
N 1480 110 1480 170 {}
N 1640 110 1640 140 {}
N 1480 140 1640 140 {}
N 1640 140 1760 140 {}
N 1480 230 1480 280 {}
N 1480 340 1480 380 {}
N 1600 80 1600 30 {}
N 1760 80 1760 200 {}
N 1800 50 1800 0 {}
N 1800 110 1800 170 {}
N 1800 230 1800 380 {}
N 1800 140 1880 140 {}
N -40 560 1040 560 {}
N -40 940 1040 940 {}
N 80 640 80 860 {}
N 80 640 160 640 {}
N 80 860 160 860 {}
N 20 750 80 750 {}
N 200 610 200 560 {}
N 200 670 200 720 {}
N 200 780 200 830 {}
N 200 800 520 800 {}
N 400 800 400 830 {}
N 240 750 440 750 {}
N 440 750 440 860 {}
N 200 890 200 940 {}
N 400 890 400 940 {}
N 520 640 520 860 {}
N 560 610 560 560 {}
N 560 670 560 830 {}
N 560 890 560 940 {}
N 560 750 680 750 {}
N 680 640 680 860 {}
N 720 610 720 560 {}
N 720 670 720 830 {}
N 720 890 720 940 {}
N 720 750 840 750 {}
N 840 640 840 860 {}
N 880 610 880 560 {}
N 880 670 880 830 {}
N 880 890 880 940 {}
N 880 750 1000 750 {}
N 1000 640 1000 860 {}
N 1040 610 1040 560 {}
N 1040 670 1040 830 {}
N 1040 890 1040 940 {}
N 1040 750 1120 750 {}
N -40 1120 1040 1120 {}
N -40 1500 1040 1500 {}
N 80 1200 80 1420 {}
N 80 1200 160 1200 {}
N 80 1420 160 1420 {}
N 20 1310 80 1310 {}
N 200 1170 200 1120 {}
N 200 1230 200 1280 {}
N 200 1340 200 1390 {}
N 200 1360 520 1360 {}
N 400 1360 400 1390 {}
N 240 1310 440 1310 {}
N 440 1310 440 1420 {}
N 200 1450 200 1500 {}
N 400 1450 400 1500 {}
N 520 1200 520 1420 {}
N 560 1170 560 1120 {}
N 560 1230 560 1390 {}
N 560 1450 560 1500 {}
N 560 1310 680 1310 {}
N 680 1200 680 1420 {}
N 720 1170 720 1120 {}
N 720 1230 720 1390 {}
N 720 1450 720 1500 {}
N 720 1310 840 1310 {}
N 840 1200 840 1420 {}
N 880 1170 880 1120 {}
N 880 1230 880 1390 {}
N 880 1450 880 1500 {}
N 880 1310 1000 1310 {}
N 1000 1200 1000 1420 {}
N 1040 1170 1040 1120 {}
N 1040 1230 1040 1390 {}
N 1040 1450 1040 1500 {}
N 1040 1310 1120 1310 {}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 380 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -60 140 0 0 {name=l3 lab=CLK}
C {lab_wire.sym} 120 140 0 0 {name=l4 lab=CKB}
C {lab_wire.sym} 280 140 0 0 {name=l5 lab=CK}
C {lab_wire.sym} 460 140 0 0 {name=l6 lab=CKR}
C {lab_pin.sym} 500 170 0 0 {name=l7 lab=VSS}
C {lab_wire.sym} 600 250 0 0 {name=l8 lab=DLY}
C {lab_wire.sym} 1100 140 0 0 {name=l9 lab=DLYB}
C {lab_wire.sym} 1320 140 0 0 {name=l10 lab=DLYS}
C {lab_pin.sym} 1600 30 0 0 {name=l11 lab=CK}
C {lab_pin.sym} 1520 200 0 1 {name=l12 lab=CK}
C {lab_pin.sym} 1480 255 0 1 {name=l13 lab=XB_S}
C {lab_wire.sym} 1740 140 0 0 {name=l14 lab=XB}
C {lab_pin.sym} 1880 140 0 1 {name=l15 lab=X}
C {lab_pin.sym} -40 560 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} -40 940 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 20 750 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 200 695 0 1 {name=l19 lab=Y1_S}
C {lab_wire.sym} 340 800 0 0 {name=l20 lab=Y1}
C {lab_pin.sym} 440 750 0 1 {name=l21 lab=F2}
C {lab_wire.sym} 660 750 0 0 {name=l22 lab=PHI1B}
C {lab_wire.sym} 820 750 0 0 {name=l23 lab=PHI1}
C {lab_wire.sym} 980 750 0 0 {name=l24 lab=F1A}
C {lab_pin.sym} 1120 750 0 1 {name=l25 lab=F1}
C {lab_pin.sym} -40 1120 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} -40 1500 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 1310 0 0 {name=l28 lab=X}
C {lab_pin.sym} 200 1255 0 1 {name=l29 lab=Y2_S}
C {lab_wire.sym} 340 1360 0 0 {name=l30 lab=Y2}
C {lab_pin.sym} 440 1310 0 1 {name=l31 lab=F1}
C {lab_wire.sym} 660 1310 0 0 {name=l32 lab=PHI2B}
C {lab_wire.sym} 820 1310 0 0 {name=l33 lab=PHI2}
C {lab_wire.sym} 980 1310 0 0 {name=l34 lab=F2A}
C {lab_pin.sym} 1120 1310 0 1 {name=l35 lab=F2}
