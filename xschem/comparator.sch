v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {COMPARATOR} -400 -60 0 0 0.4 0.4 {}
T {STRONGARM} 0 -80 0 0 0.3 0.3 {}
T {latch pairs at minimum L for speed} 100 190 0 0 0.2 0.2 {}
T {reset switches at minimum,} 770 190 0 0 0.2 0.2 {}
T {the reset lasts most of the period} 770 210 0 0 0.2 0.2 {}
T {small pair, kickback scales with its gate area} 120 350 0 0 0.2 0.2 {}
T {resolves 1 mV in 1.5 ns at ss} 560 490 0 0 0.2 0.2 {}
T {1.9 pF holds the INM kick under 0.2 mV} 860 390 0 0 0.2 0.2 {}
T {of offset against the 5 pF INP node} 860 410 0 0 0.2 0.2 {}
T {SR LATCH} 1400 -80 0 0 0.3 0.3 {}
T {equal inverter loads keep the latch state off OUTN and OUTP} 1340 400 0 0 0.2 0.2 {}
T {RETIMING LATCH} 0 700 0 0 0.3 0.3 {}
T {buffer, so that the held LAT} 0 1100 0 0 0.2 0.2 {}
T {never drives back into the SR latch} 0 1120 0 0 0.2 0.2 {}
T {minimum logic} 780 775 0 0 0.2 0.2 {}
T {weak keeper, long channel} 900 1220 0 0 0.2 0.2 {}
T {OUTPUTS} 1080 700 0 0 0.3 0.3 {}
T {steering gates carry 50 fF each} 1240 1180 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=INM}
C {ipin.sym} -400 120 0 0 {name=p5 lab=PHI1}
C {ipin.sym} -400 150 0 0 {name=p6 lab=PHI1B}
C {ipin.sym} -400 180 0 0 {name=p7 lab=PHI2}
C {ipin.sym} -400 210 0 0 {name=p8 lab=PHI2B}
C {ipin.sym} -400 240 0 0 {name=p9 lab=RST}
C {opin.sym} -400 270 0 0 {name=p10 lab=BIT}
C {opin.sym} -400 300 0 0 {name=p11 lab=DSNK}
C {opin.sym} -400 330 0 0 {name=p12 lab=DSNKB}
C {opin.sym} -400 360 0 0 {name=p13 lab=DSRC}
C {opin.sym} -400 390 0 0 {name=p14 lab=DSRCB}
C {sky130_fd_pr/nfet3_01v8.sym} 520 450 0 0 {name=MTAIL L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 330 0 0 {name=MINP L=0.3 W=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 660 330 0 1 {name=MINM L=0.3 W=0.5 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 460 220 0 1 {name=MLN L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 620 220 0 0 {name=MLP L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 460 80 0 1 {name=MUN L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 620 80 0 0 {name=MUP L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 220 80 0 0 {name=MRON L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 860 80 0 1 {name=MROP L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 20 80 0 0 {name=MRDN L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1060 80 0 1 {name=MRDP L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 390 0 0 {name=CREF model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2700 80 0 1 {name=MPSN L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2700 300 0 1 {name=MNSN L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 80 0 0 {name=MPSP L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 300 0 0 {name=MNSP L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1700 80 0 0 {name=MPQA L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 190 0 1 {name=MPQB L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 300 0 0 {name=MNQA L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1940 300 0 1 {name=MNQB L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2420 80 0 1 {name=MPQBA L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 190 0 0 {name=MPQBB L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2420 300 0 1 {name=MNQBA L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 300 0 0 {name=MNQBB L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 120 840 0 0 {name=MPQD L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 120 960 0 0 {name=MNQD L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 320 930 0 0 {name=MNIN L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 930 2 0 {name=MPIN L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 740 840 0 0 {name=MPL L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 740 960 0 0 {name=MNL L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 780 1200 0 1 {name=MPF L=0.5 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 780 1320 0 1 {name=MNF L=0.5 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 320 1050 2 1 {name=MNFB L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 560 1050 0 1 {name=MPFB L=0.15 W=0.42 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2640 840 0 0 {name=MPR L=0.15 W=0.84 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2640 960 0 0 {name=MNR L=0.15 W=0.42 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 840 0 0 {name=MPBIT L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 960 0 0 {name=MNBIT L=0.15 W=0.84 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1260 840 0 0 {name=MPSNKA L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 840 0 0 {name=MPSNKB L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 960 0 0 {name=MNSNKA L=0.15 W=1.68 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 1070 0 0 {name=MNSNKB L=0.15 W=1.68 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 840 0 0 {name=MPSNK L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 960 0 0 {name=MNSNK L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 840 0 0 {name=MPSRCA L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2120 840 0 0 {name=MPSRCB L=0.15 W=1.68 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 960 0 0 {name=MNSRCA L=0.15 W=1.68 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 1070 0 0 {name=MNSRCB L=0.15 W=1.68 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 840 0 0 {name=MPSRC L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 960 0 0 {name=MNSRC L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -40 0 2680 0 {}
N 40 50 40 0 {}
N 240 50 240 0 {}
N 440 50 440 0 {}
N 640 50 640 0 {}
N 840 50 840 0 {}
N 1040 50 1040 0 {}
N 440 110 440 190 {}
N 640 110 640 190 {}
N 240 110 240 130 {}
N 240 130 440 130 {}
N 840 110 840 130 {}
N 640 130 840 130 {}
N 480 80 480 220 {}
N 600 80 600 220 {}
N 480 150 640 150 {}
N 440 170 600 170 {}
N 440 250 440 300 {}
N 640 250 640 300 {}
N 40 110 40 270 {}
N 40 270 440 270 {}
N 1040 110 1040 270 {}
N 640 270 1040 270 {}
N 300 330 400 330 {}
N 680 330 760 330 {}
N 760 330 820 330 {}
N 760 330 760 360 {}
N 440 360 440 390 {}
N 640 360 640 390 {}
N 440 390 540 390 {}
N 540 390 640 390 {}
N 540 390 540 420 {}
N 540 480 540 560 {}
N 760 420 760 560 {}
N 460 560 540 560 {}
N 540 560 760 560 {}
N 1440 50 1440 0 {}
N 1440 110 1440 270 {}
N 1440 330 1440 380 {}
N 1400 80 1400 300 {}
N 1340 190 1400 190 {}
N 1440 190 1600 190 {}
N 1600 80 1600 300 {}
N 1600 80 1680 80 {}
N 1600 300 1680 300 {}
N 1720 50 1720 0 {}
N 1720 110 1720 160 {}
N 1720 220 1720 270 {}
N 1720 240 2160 240 {}
N 1920 240 1920 270 {}
N 1720 330 1720 380 {}
N 1920 330 1920 380 {}
N 1760 190 1960 190 {}
N 1960 190 1960 300 {}
N 2160 190 2360 190 {}
N 2160 190 2160 300 {}
N 2400 50 2400 0 {}
N 2400 110 2400 160 {}
N 2400 220 2400 270 {}
N 1960 260 2400 260 {}
N 2200 260 2200 270 {}
N 2200 330 2200 380 {}
N 2400 330 2400 380 {}
N 2400 240 2470 240 {}
N 2440 80 2520 80 {}
N 2440 300 2520 300 {}
N 2520 80 2520 300 {}
N 2520 190 2680 190 {}
N 2680 50 2680 0 {}
N 2680 110 2680 270 {}
N 2680 330 2680 380 {}
N 2720 80 2720 300 {}
N 2720 190 2780 190 {}
N 1400 380 2680 380 {}
N 0 760 2660 760 {}
N 140 810 140 760 {}
N 140 870 140 930 {}
N 100 840 100 960 {}
N 40 900 100 900 {}
N 140 990 140 1020 {}
N 140 900 340 900 {}
N 340 900 540 900 {}
N 340 960 340 1020 {}
N 540 960 540 1020 {}
N 340 990 540 990 {}
N 340 1080 340 1110 {}
N 540 1080 540 1110 {}
N 340 1110 440 1110 {}
N 440 1110 540 1110 {}
N 540 990 720 990 {}
N 720 840 720 960 {}
N 720 960 720 990 {}
N 760 810 760 760 {}
N 760 870 760 930 {}
N 760 990 760 1020 {}
N 760 900 880 900 {}
N 880 900 1080 900 {}
N 880 900 880 1260 {}
N 880 1260 800 1260 {}
N 800 1200 800 1260 {}
N 800 1260 800 1320 {}
N 760 1230 760 1290 {}
N 760 1260 440 1260 {}
N 440 1260 440 1110 {}
N 760 1170 760 1140 {}
N 760 1350 760 1380 {}
N 1080 840 1080 960 {}
N 1120 810 1120 760 {}
N 1120 870 1120 930 {}
N 1120 990 1120 1160 {}
N 1120 900 1240 900 {}
N 1240 840 1240 960 {}
N 1280 810 1280 760 {}
N 1440 810 1440 760 {}
N 1280 870 1280 930 {}
N 1440 870 1440 900 {}
N 1280 900 1440 900 {}
N 1440 900 1560 900 {}
N 1280 990 1280 1040 {}
N 1280 1100 1280 1160 {}
N 1400 840 1400 790 {}
N 1560 840 1560 960 {}
N 1600 810 1600 760 {}
N 1600 870 1600 930 {}
N 1600 990 1600 1160 {}
N 1600 900 1680 900 {}
N 1880 900 1940 900 {}
N 1940 840 1940 960 {}
N 1980 810 1980 760 {}
N 2140 810 2140 760 {}
N 1980 870 1980 930 {}
N 2140 870 2140 900 {}
N 1980 900 2140 900 {}
N 2140 900 2260 900 {}
N 1980 990 1980 1040 {}
N 1980 1100 1980 1160 {}
N 2100 840 2100 790 {}
N 2260 840 2260 960 {}
N 2300 810 2300 760 {}
N 2300 870 2300 930 {}
N 2300 990 2300 1160 {}
N 2300 900 2380 900 {}
N 2620 840 2620 960 {}
N 2560 900 2620 900 {}
N 2660 810 2660 760 {}
N 2660 870 2660 930 {}
N 2660 990 2660 1160 {}
N 2660 900 2740 900 {}
N 1080 1160 2660 1160 {}
C {lab_pin.sym} -40 0 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l2 lab=PHI1}
C {lab_pin.sym} 200 80 0 0 {name=l3 lab=PHI1}
C {lab_pin.sym} 880 80 0 1 {name=l4 lab=PHI1}
C {lab_pin.sym} 1080 80 0 1 {name=l5 lab=PHI1}
C {lab_pin.sym} 500 450 0 0 {name=l6 lab=PHI1}
C {lab_pin.sym} 300 330 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 820 330 0 1 {name=l8 lab=INM}
C {lab_pin.sym} 460 560 0 0 {name=l9 lab=VSS}
C {lab_wire.sym} 400 130 0 0 {name=l10 lab=OUTN}
C {lab_wire.sym} 800 130 0 0 {name=l11 lab=OUTP}
C {lab_wire.sym} 200 270 0 0 {name=l12 lab=DN}
C {lab_wire.sym} 1000 270 0 0 {name=l13 lab=DP}
C {lab_wire.sym} 500 390 0 0 {name=l14 lab=TAIL}
C {lab_pin.sym} 1340 190 0 0 {name=l15 lab=OUTP}
C {lab_pin.sym} 2780 190 0 1 {name=l16 lab=OUTN}
C {lab_pin.sym} 1400 380 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 2470 240 0 1 {name=l18 lab=QB}
C {lab_pin.sym} 1720 135 0 1 {name=l19 lab=Q_S}
C {lab_pin.sym} 2400 135 0 1 {name=l20 lab=QB_S}
C {lab_wire.sym} 1580 190 0 0 {name=l21 lab=SETP}
C {lab_wire.sym} 2660 190 0 0 {name=l22 lab=SETN}
C {lab_wire.sym} 2100 240 0 0 {name=l23 lab=Q}
C {lab_pin.sym} 0 760 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 40 900 0 0 {name=l25 lab=QB}
C {lab_pin.sym} 140 1020 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 300 930 0 0 {name=l27 lab=PHI2}
C {lab_pin.sym} 580 930 0 1 {name=l28 lab=PHI2B}
C {lab_pin.sym} 300 1050 0 0 {name=l29 lab=PHI2B}
C {lab_pin.sym} 580 1050 0 1 {name=l30 lab=PHI2}
C {lab_pin.sym} 760 1020 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 760 1140 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 760 1380 0 1 {name=l33 lab=VSS}
C {lab_wire.sym} 300 900 0 0 {name=l34 lab=QD}
C {lab_wire.sym} 680 990 0 0 {name=l35 lab=LAT}
C {lab_wire.sym} 1060 900 0 0 {name=l36 lab=LATB}
C {lab_wire.sym} 700 1260 0 0 {name=l37 lab=LATF}
C {lab_pin.sym} 1080 1160 0 0 {name=l38 lab=VSS}
C {lab_wire.sym} 1220 900 0 0 {name=l39 lab=BIT}
C {lab_pin.sym} 1280 1015 0 1 {name=l40 lab=DSNKB_S}
C {lab_pin.sym} 1400 790 0 0 {name=l41 lab=RSTB}
C {lab_pin.sym} 1240 1070 0 0 {name=l42 lab=RSTB}
C {lab_wire.sym} 1540 900 0 0 {name=l43 lab=DSNKB}
C {lab_pin.sym} 1680 900 0 1 {name=l44 lab=DSNK}
C {lab_pin.sym} 1880 900 0 0 {name=l45 lab=LATB}
C {lab_pin.sym} 1980 1015 0 1 {name=l46 lab=DSRCB_S}
C {lab_pin.sym} 2100 790 0 0 {name=l47 lab=RSTB}
C {lab_pin.sym} 1940 1070 0 0 {name=l48 lab=RSTB}
C {lab_wire.sym} 2240 900 0 0 {name=l49 lab=DSRCB}
C {lab_pin.sym} 2380 900 0 1 {name=l50 lab=DSRC}
C {lab_pin.sym} 2560 900 0 0 {name=l51 lab=RST}
C {lab_pin.sym} 2740 900 0 1 {name=l52 lab=RSTB}
