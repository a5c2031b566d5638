v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=VBN}
C {opin.sym} -400 120 0 0 {name=p4 lab=VG}
C {opin.sym} -400 160 0 0 {name=p5 lab=VCN}
C {opin.sym} -400 200 0 0 {name=p6 lab=VCP}
C {ipin.sym} -400 240 0 0 {name=p7 lab=YR}
C {iopin.sym} -400 280 0 0 {name=p8 lab=INT}
C {opin.sym} -400 320 0 0 {name=p9 lab=VREF}
C {opin.sym} -400 360 0 0 {name=p10 lab=VRST}
C {ipin.sym} -400 400 0 0 {name=p11 lab=DSNK}
C {ipin.sym} -400 440 0 0 {name=p12 lab=DSNKB}
C {ipin.sym} -400 480 0 0 {name=p13 lab=DSRC}
C {ipin.sym} -400 520 0 0 {name=p14 lab=DSRCB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBD L=20 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p15 lab=VBN}
C {lab_pin.sym} -20 0 0 0 {name=p16 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p18 lab=VSS}
T {1 uA bench current diode: 2 units} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MBP L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p19 lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=p20 lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=p22 lab=VSS}
T {pfet bias 0.5 uA} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPB L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=p23 lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=p24 lab=VBP}
C {lab_pin.sym} 820 -30 0 1 {name=p25 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=p26 lab=VDD}
T {pfet bias diode, 2 units} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RREP W=0.35 L=392 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p27 lab=VDD}
C {lab_pin.sym} 1200 30 0 0 {name=p28 lab=XREP}
C {lab_pin.sym} 1180 0 0 0 {name=p29 lab=VSS}
T {200 mV at 0.5 uA, tracks the bench current} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MR L=4 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=p30 lab=VG}
C {lab_pin.sym} 1580 0 0 0 {name=p31 lab=VG}
C {lab_pin.sym} 1620 -30 0 1 {name=p32 lab=XREP}
C {lab_pin.sym} 1620 0 0 1 {name=p33 lab=VDD}
T {replica: one unit of M1 at 0.5 uA} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MRS L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p34 lab=VG}
C {lab_pin.sym} 1980 0 0 0 {name=p35 lab=VBN}
C {lab_pin.sym} 2020 30 0 1 {name=p36 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=p37 lab=VSS}
T {replica sink 0.5 uA} 2040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPCN L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=p38 lab=VCN}
C {lab_pin.sym} 2380 0 0 0 {name=p39 lab=VBP}
C {lab_pin.sym} 2420 -30 0 1 {name=p40 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=p41 lab=VDD}
T {0.5 uA} 2440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MCND L=2 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=p42 lab=VCN}
C {lab_pin.sym} 2780 0 0 0 {name=p43 lab=VCN}
C {lab_pin.sym} 2820 30 0 1 {name=p44 lab=NCN}
C {lab_pin.sym} 2820 0 0 1 {name=p45 lab=VSS}
T {cascode density, L = 2 like the cascodes it biases} 2840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RCN W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=p46 lab=NCN}
C {lab_pin.sym} 0 330 0 0 {name=p47 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=p48 lab=VSS}
T {sets every nfet drain near 0.2 V} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RCP W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=p49 lab=VDD}
C {lab_pin.sym} 400 330 0 0 {name=p50 lab=NCP}
C {lab_pin.sym} 380 300 0 0 {name=p51 lab=VSS}
T {sets every pfet drain near VDD - 0.2 V} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MCPD L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=p52 lab=VCP}
C {lab_pin.sym} 780 300 0 0 {name=p53 lab=VCP}
C {lab_pin.sym} 820 270 0 1 {name=p54 lab=NCP}
C {lab_pin.sym} 820 300 0 1 {name=p55 lab=VDD}
T {pfet cascode density, L = 2 like the cascodes it biases} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MCPS L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p56 lab=VCP}
C {lab_pin.sym} 1180 300 0 0 {name=p57 lab=VBN}
C {lab_pin.sym} 1220 330 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=p59 lab=VSS}
T {0.5 uA} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MIS1 L=20 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p60 lab=NI1}
C {lab_pin.sym} 1580 300 0 0 {name=p61 lab=YR}
C {lab_pin.sym} 1620 330 0 1 {name=p62 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=p63 lab=VSS}
T {1/8 of the reference shunt} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MICS1 L=2 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p64 lab=ISNK}
C {lab_pin.sym} 1980 300 0 0 {name=p65 lab=VCN}
C {lab_pin.sym} 2020 330 0 1 {name=p66 lab=NI1}
C {lab_pin.sym} 2020 300 0 1 {name=p67 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MIS2 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=p68 lab=NI2}
C {lab_pin.sym} 2380 300 0 0 {name=p69 lab=VBN}
C {lab_pin.sym} 2420 330 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=p71 lab=VSS}
T {1/8 of IB} 2440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MICS2 L=2 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=p72 lab=ISNK}
C {lab_pin.sym} 2780 300 0 0 {name=p73 lab=VCN}
C {lab_pin.sym} 2820 330 0 1 {name=p74 lab=NI2}
C {lab_pin.sym} 2820 300 0 1 {name=p75 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=p76 lab=INT}
C {lab_pin.sym} -20 600 0 0 {name=p77 lab=DSNK}
C {lab_pin.sym} 20 630 0 1 {name=p78 lab=ISNK}
C {lab_pin.sym} 20 600 0 1 {name=p79 lab=VSS}
T {steer to INT} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p80 lab=VRST}
C {lab_pin.sym} 380 600 0 0 {name=p81 lab=DSNKB}
C {lab_pin.sym} 420 630 0 1 {name=p82 lab=ISNK}
C {lab_pin.sym} 420 600 0 1 {name=p83 lab=VSS}
T {dump into VRST, which sits at INT's mid-point, so ISNK keeps its voltage} 440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MIR1 L=20 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p84 lab=NJ1}
C {lab_pin.sym} 780 600 0 0 {name=p85 lab=YR}
C {lab_pin.sym} 820 630 0 1 {name=p86 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=p87 lab=VSS}
T {1/8 of the reference shunt} 840 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MIRC1 L=2 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=p88 lab=FI}
C {lab_pin.sym} 1180 600 0 0 {name=p89 lab=VCN}
C {lab_pin.sym} 1220 630 0 1 {name=p90 lab=NJ1}
C {lab_pin.sym} 1220 600 0 1 {name=p91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MIR2 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=p92 lab=NJ2}
C {lab_pin.sym} 1580 600 0 0 {name=p93 lab=VBN}
C {lab_pin.sym} 1620 630 0 1 {name=p94 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=p95 lab=VSS}
T {1/8 of IB} 1640 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MIRC2 L=2 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p96 lab=FI}
C {lab_pin.sym} 1980 600 0 0 {name=p97 lab=VCN}
C {lab_pin.sym} 2020 630 0 1 {name=p98 lab=NJ2}
C {lab_pin.sym} 2020 600 0 1 {name=p99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MI1 L=20 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 1 {name=p100 lab=PI1}
C {lab_pin.sym} 2380 600 0 0 {name=p101 lab=FI}
C {lab_pin.sym} 2420 570 0 1 {name=p102 lab=VDD}
C {lab_pin.sym} 2420 600 0 1 {name=p103 lab=VDD}
T {Ir flip: 1200 um2 at L = 20, so that Ir holds its gain after the stored zero} 2440 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MIC1 L=2 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=p104 lab=FI}
C {lab_pin.sym} 2780 600 0 0 {name=p105 lab=VCP}
C {lab_pin.sym} 2820 570 0 1 {name=p106 lab=PI1}
C {lab_pin.sym} 2820 600 0 1 {name=p107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MI2 L=20 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=p108 lab=PI2}
C {lab_pin.sym} -20 900 0 0 {name=p109 lab=FI}
C {lab_pin.sym} 20 870 0 1 {name=p110 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=p111 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MIC2 L=2 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=p112 lab=ISRC}
C {lab_pin.sym} 380 900 0 0 {name=p113 lab=VCP}
C {lab_pin.sym} 420 870 0 1 {name=p114 lab=PI2}
C {lab_pin.sym} 420 900 0 1 {name=p115 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MSP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=p116 lab=INT}
C {lab_pin.sym} 780 900 0 0 {name=p117 lab=DSRCB}
C {lab_pin.sym} 820 870 0 1 {name=p118 lab=ISRC}
C {lab_pin.sym} 820 900 0 1 {name=p119 lab=VDD}
T {steer to INT} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MSP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=p120 lab=VRST}
C {lab_pin.sym} 1180 900 0 0 {name=p121 lab=DSRC}
C {lab_pin.sym} 1220 870 0 1 {name=p122 lab=ISRC}
C {lab_pin.sym} 1220 900 0 1 {name=p123 lab=VDD}
T {dump into VRST, so ISRC keeps its voltage} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RV1 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=p124 lab=VDD}
C {lab_pin.sym} 1600 930 0 0 {name=p125 lab=VREF}
C {lab_pin.sym} 1580 900 0 0 {name=p126 lab=VSS}
T {0.5 uA divider} 1640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=RV2 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=p127 lab=VREF}
C {lab_pin.sym} 2000 930 0 0 {name=p128 lab=VSS}
C {lab_pin.sym} 1980 900 0 0 {name=p129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 900 0 0 {name=RM1 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 870 0 0 {name=p130 lab=VDD}
C {lab_pin.sym} 2400 930 0 0 {name=p131 lab=VMID}
C {lab_pin.sym} 2380 900 0 0 {name=p132 lab=VSS}
T {own divider keeps VREF unloaded} 2440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 900 0 0 {name=RM2 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 870 0 0 {name=p133 lab=VMID}
C {lab_pin.sym} 2800 930 0 0 {name=p134 lab=VSS}
C {lab_pin.sym} 2780 900 0 0 {name=p135 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPRV L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=p136 lab=VGN}
C {lab_pin.sym} -20 1200 0 0 {name=p137 lab=VBP}
C {lab_pin.sym} 20 1170 0 1 {name=p138 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=p139 lab=VDD}
T {replica 0.25 uA} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MNRV L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=p140 lab=VGN}
C {lab_pin.sym} 380 1200 0 0 {name=p141 lab=VGN}
C {lab_pin.sym} 420 1230 0 1 {name=p142 lab=VMID}
C {lab_pin.sym} 420 1200 0 1 {name=p143 lab=VSS}
T {replica of the follower} 440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNKV L=20 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=p144 lab=VMID}
C {lab_pin.sym} 780 1200 0 0 {name=p145 lab=VBN}
C {lab_pin.sym} 820 1230 0 1 {name=p146 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=p147 lab=VSS}
T {takes the replica current back out of VMID} 840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MNFV L=1 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=p148 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=p149 lab=VGN}
C {lab_pin.sym} 1220 1230 0 1 {name=p150 lab=VRST}
C {lab_pin.sym} 1220 1200 0 1 {name=p151 lab=VSS}
T {follower: 12 units of the replica at 3 uA} 1240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNPD L=20 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=p152 lab=VRST}
C {lab_pin.sym} 1580 1200 0 0 {name=p153 lab=VBN}
C {lab_pin.sym} 1620 1230 0 1 {name=p154 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=p155 lab=VSS}
T {follower bias 3 uA, twice the largest Idiff} 1640 1130 0 0 0.2 0.2 {}
