v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {COMPARATOR} -400 -60 0 0 0.4 0.4 {}
T {STRONGARM} 0 -120 0 0 0.2 0.2 {}
T {resolves 1 mV in 1.5 ns at ss} 260 490 0 0 0.2 0.2 {}
T {small pair, kickback scales with its gate area} 160 370 0 0 0.2 0.2 {}
T {latch pairs at minimum L for speed} 160 250 0 0 0.2 0.2 {}
T {minimum, the reset lasts most of the period} 560 130 0 0 0.2 0.2 {}
T {1.9 pF holds the INM kick under 0.2 mV of offset against the 5 pF INP node} 740 390 0 0 0.2 0.2 {}
T {SR LATCH} 1000 -120 0 0 0.2 0.2 {}
T {equal inverter loads keep the latch state off OUTN and OUTP} 1000 -20 0 0 0.2 0.2 {}
T {RETIMING LATCH} 1000 500 0 0 0.2 0.2 {}
T {buffer, so that the held LAT never drives back into the SR latch} 800 580 0 0 0.2 0.2 {}
T {minimum logic} 1000 580 0 0 0.2 0.2 {}
T {weak keeper, long channel} 1400 580 0 0 0.2 0.2 {}
T {OUTPUTS} 0 800 0 0 0.2 0.2 {}
T {steering gates carry 50 fF each} 400 880 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MTAIL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} 220 530 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 180 500 0 0 {name=l4 lab=PHI1}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=MINP L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 350 0 1 {name=l5 lab=DN}
C {lab_pin.sym} 120 410 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 120 380 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 80 380 0 0 {name=l8 lab=INP}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=MINM L=0.3 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l9 lab=DP}
C {lab_pin.sym} 320 410 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 320 380 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 280 380 0 0 {name=l12 lab=INM}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MLN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} 120 290 0 1 {name=l14 lab=DN}
C {lab_pin.sym} 120 260 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 80 260 0 0 {name=l16 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MLP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} 320 290 0 1 {name=l18 lab=DP}
C {lab_pin.sym} 320 260 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 280 260 0 0 {name=l20 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=MUN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l21 lab=OUTN}
C {lab_pin.sym} 120 110 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 120 140 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 80 140 0 0 {name=l24 lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MUP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 320 110 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 320 140 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 280 140 0 0 {name=l28 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 500 140 0 0 {name=MRON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 520 110 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 520 140 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 480 140 0 0 {name=l32 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 600 140 0 0 {name=MROP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 620 110 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 620 140 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 580 140 0 0 {name=l36 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 500 260 0 0 {name=MRDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l37 lab=DN}
C {lab_pin.sym} 520 230 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 520 260 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 480 260 0 0 {name=l40 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MRDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l41 lab=DP}
C {lab_pin.sym} 620 230 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 620 260 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 580 260 0 0 {name=l44 lab=PHI1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=CREF model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l45 lab=INM}
C {lab_pin.sym} 700 430 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=MPSN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l47 lab=SETN}
C {lab_pin.sym} 1060 10 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1060 40 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1020 40 0 0 {name=l50 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 1040 130 0 0 {name=MNSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 100 0 1 {name=l51 lab=SETN}
C {lab_pin.sym} 1060 160 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1060 130 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1020 130 0 0 {name=l54 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} 1240 40 0 0 {name=MPSP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l55 lab=SETP}
C {lab_pin.sym} 1260 10 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1260 40 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 40 0 0 {name=l58 lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} 1240 130 0 0 {name=MNSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 100 0 1 {name=l59 lab=SETP}
C {lab_pin.sym} 1260 160 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1260 130 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1220 130 0 0 {name=l62 lab=OUTP}
C {sky130_fd_pr/pfet_01v8.sym} 1040 290 0 0 {name=MPQA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 320 0 1 {name=l63 lab=Q_S}
C {lab_pin.sym} 1060 260 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1060 290 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1020 290 0 0 {name=l66 lab=SETP}
C {sky130_fd_pr/pfet_01v8.sym} 1160 290 0 0 {name=MPQB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 320 0 1 {name=l67 lab=Q}
C {lab_pin.sym} 1180 260 0 1 {name=l68 lab=Q_S}
C {lab_pin.sym} 1180 290 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1140 290 0 0 {name=l70 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 380 0 0 {name=MNQA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l71 lab=Q}
C {lab_pin.sym} 1060 410 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1060 380 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1020 380 0 0 {name=l74 lab=SETP}
C {sky130_fd_pr/nfet_01v8.sym} 1160 380 0 0 {name=MNQB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 350 0 1 {name=l75 lab=Q}
C {lab_pin.sym} 1180 410 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1180 380 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1140 380 0 0 {name=l78 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} 1340 290 0 0 {name=MPQBA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 320 0 1 {name=l79 lab=QB_S}
C {lab_pin.sym} 1360 260 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1360 290 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1320 290 0 0 {name=l82 lab=SETN}
C {sky130_fd_pr/pfet_01v8.sym} 1460 290 0 0 {name=MPQBB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 320 0 1 {name=l83 lab=QB}
C {lab_pin.sym} 1480 260 0 1 {name=l84 lab=QB_S}
C {lab_pin.sym} 1480 290 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1440 290 0 0 {name=l86 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 1340 380 0 0 {name=MNQBA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 350 0 1 {name=l87 lab=QB}
C {lab_pin.sym} 1360 410 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1360 380 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1320 380 0 0 {name=l90 lab=SETN}
C {sky130_fd_pr/nfet_01v8.sym} 1460 380 0 0 {name=MNQBB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 350 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 1480 410 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1480 380 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1440 380 0 0 {name=l94 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 840 640 0 0 {name=MPQD L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l95 lab=QD}
C {lab_pin.sym} 860 610 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 860 640 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l98 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 840 730 0 0 {name=MNQD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 700 0 1 {name=l99 lab=QD}
C {lab_pin.sym} 860 760 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 860 730 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 820 730 0 0 {name=l102 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=MNIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l103 lab=QD}
C {lab_pin.sym} 1060 670 0 1 {name=l104 lab=LAT}
C {lab_pin.sym} 1060 640 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1020 640 0 0 {name=l106 lab=PHI2}
C {sky130_fd_pr/pfet_01v8.sym} 1040 730 0 0 {name=MPIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 760 0 1 {name=l107 lab=QD}
C {lab_pin.sym} 1060 700 0 1 {name=l108 lab=LAT}
C {lab_pin.sym} 1060 730 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1020 730 0 0 {name=l110 lab=PHI2B}
C {sky130_fd_pr/pfet_01v8.sym} 1240 640 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 1 {name=l111 lab=LATB}
C {lab_pin.sym} 1260 610 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1260 640 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1220 640 0 0 {name=l114 lab=LAT}
C {sky130_fd_pr/nfet_01v8.sym} 1240 730 0 0 {name=MNL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 700 0 1 {name=l115 lab=LATB}
C {lab_pin.sym} 1260 760 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1260 730 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1220 730 0 0 {name=l118 lab=LAT}
C {sky130_fd_pr/pfet_01v8.sym} 1440 640 0 0 {name=MPF L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l119 lab=LATF}
C {lab_pin.sym} 1460 610 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1460 640 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1420 640 0 0 {name=l122 lab=LATB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 730 0 0 {name=MNF L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 700 0 1 {name=l123 lab=LATF}
C {lab_pin.sym} 1460 760 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1460 730 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1420 730 0 0 {name=l126 lab=LATB}
C {sky130_fd_pr/nfet_01v8.sym} 1640 640 0 0 {name=MNFB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 610 0 1 {name=l127 lab=LATF}
C {lab_pin.sym} 1660 670 0 1 {name=l128 lab=LAT}
C {lab_pin.sym} 1660 640 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1620 640 0 0 {name=l130 lab=PHI2B}
C {sky130_fd_pr/pfet_01v8.sym} 1640 730 0 0 {name=MPFB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 760 0 1 {name=l131 lab=LATF}
C {lab_pin.sym} 1660 700 0 1 {name=l132 lab=LAT}
C {lab_pin.sym} 1660 730 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 1620 730 0 0 {name=l134 lab=PHI2}
C {sky130_fd_pr/pfet_01v8.sym} 40 940 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 970 0 1 {name=l135 lab=RSTB}
C {lab_pin.sym} 60 910 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 60 940 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 20 940 0 0 {name=l138 lab=RST}
C {sky130_fd_pr/nfet_01v8.sym} 40 1030 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 1000 0 1 {name=l139 lab=RSTB}
C {lab_pin.sym} 60 1060 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 60 1030 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 20 1030 0 0 {name=l142 lab=RST}
C {sky130_fd_pr/pfet_01v8.sym} 240 940 0 0 {name=MPBIT L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l143 lab=BIT}
C {lab_pin.sym} 260 910 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 260 940 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 220 940 0 0 {name=l146 lab=LATB}
C {sky130_fd_pr/nfet_01v8.sym} 240 1030 0 0 {name=MNBIT L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 1000 0 1 {name=l147 lab=BIT}
C {lab_pin.sym} 260 1060 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 260 1030 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 220 1030 0 0 {name=l150 lab=LATB}
C {sky130_fd_pr/pfet_01v8.sym} 440 940 0 0 {name=MPSNKA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 970 0 1 {name=l151 lab=DSNKB}
C {lab_pin.sym} 460 910 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 460 940 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 420 940 0 0 {name=l154 lab=BIT}
C {sky130_fd_pr/pfet_01v8.sym} 560 940 0 0 {name=MPSNKB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 970 0 1 {name=l155 lab=DSNKB}
C {lab_pin.sym} 580 910 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} 580 940 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 540 940 0 0 {name=l158 lab=RSTB}
C {sky130_fd_pr/nfet_01v8.sym} 440 1030 0 0 {name=MNSNKA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 1000 0 1 {name=l159 lab=DSNKB}
C {lab_pin.sym} 460 1060 0 1 {name=l160 lab=DSNKB_S}
C {lab_pin.sym} 460 1030 0 1 {name=l161 lab=VSS}
C {lab_pin.sym} 420 1030 0 0 {name=l162 lab=BIT}
C {sky130_fd_pr/nfet_01v8.sym} 560 1030 0 0 {name=MNSNKB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 1 {name=l163 lab=DSNKB_S}
C {lab_pin.sym} 580 1060 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 580 1030 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 540 1030 0 0 {name=l166 lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 740 940 0 0 {name=MPSNK L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 970 0 1 {name=l167 lab=DSNK}
C {lab_pin.sym} 760 910 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 760 940 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 720 940 0 0 {name=l170 lab=DSNKB}
C {sky130_fd_pr/nfet_01v8.sym} 740 1030 0 0 {name=MNSNK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1000 0 1 {name=l171 lab=DSNK}
C {lab_pin.sym} 760 1060 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} 760 1030 0 1 {name=l173 lab=VSS}
C {lab_pin.sym} 720 1030 0 0 {name=l174 lab=DSNKB}
C {sky130_fd_pr/pfet_01v8.sym} 940 940 0 0 {name=MPSRCA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=l175 lab=DSRCB}
C {lab_pin.sym} 960 910 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 960 940 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 920 940 0 0 {name=l178 lab=LATB}
C {sky130_fd_pr/pfet_01v8.sym} 1060 940 0 0 {name=MPSRCB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 970 0 1 {name=l179 lab=DSRCB}
C {lab_pin.sym} 1080 910 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 1080 940 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1040 940 0 0 {name=l182 lab=RSTB}
C {sky130_fd_pr/nfet_01v8.sym} 940 1030 0 0 {name=MNSRCA L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1000 0 1 {name=l183 lab=DSRCB}
C {lab_pin.sym} 960 1060 0 1 {name=l184 lab=DSRCB_S}
C {lab_pin.sym} 960 1030 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 920 1030 0 0 {name=l186 lab=LATB}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1030 0 0 {name=MNSRCB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 1000 0 1 {name=l187 lab=DSRCB_S}
C {lab_pin.sym} 1080 1060 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 1080 1030 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1040 1030 0 0 {name=l190 lab=RSTB}
C {sky130_fd_pr/pfet_01v8.sym} 1240 940 0 0 {name=MPSRC L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 970 0 1 {name=l191 lab=DSRC}
C {lab_pin.sym} 1260 910 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 1260 940 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1220 940 0 0 {name=l194 lab=DSRCB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1030 0 0 {name=MNSRC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1000 0 1 {name=l195 lab=DSRC}
C {lab_pin.sym} 1260 1060 0 1 {name=l196 lab=VSS}
C {lab_pin.sym} 1260 1030 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 1220 1030 0 0 {name=l198 lab=DSRCB}
