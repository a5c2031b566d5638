v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=XS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=XR}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VG}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCN}
C {ipin.sym} -400 280 0 0 {name=p8 lab=VCP}
C {opin.sym} -400 320 0 0 {name=p9 lab=IOUT}
C {opin.sym} -400 360 0 0 {name=p10 lab=YR}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1S L=4 W=27 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=p11 lab=YS}
C {lab_pin.sym} -20 0 0 0 {name=p12 lab=VG}
C {lab_pin.sym} 20 -30 0 1 {name=p13 lab=XS}
C {lab_pin.sym} 20 0 0 1 {name=p14 lab=VDD}
T {follower: 8 x 108 um2 for 0.20 mV sigma, weak inversion at IB} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MBS L=20 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p15 lab=NBS}
C {lab_pin.sym} 380 0 0 0 {name=p16 lab=VBN}
C {lab_pin.sym} 420 30 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=p18 lab=VSS}
T {IB sink 4 uA: 8 units, 640 um2 for 0.17% sigma} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCBS L=2 W=4.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p19 lab=YS}
C {lab_pin.sym} 780 0 0 0 {name=p20 lab=VCN}
C {lab_pin.sym} 820 30 0 1 {name=p21 lab=NBS}
C {lab_pin.sym} 820 0 0 1 {name=p22 lab=VSS}
T {cascode at the common density, L = 2 for a steadier drain under the sink} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2S L=20 W=18 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p23 lab=N2S}
C {lab_pin.sym} 1180 0 0 0 {name=p24 lab=YS}
C {lab_pin.sym} 1220 30 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=p26 lab=VSS}
T {shunt: 8 units of the Ir copy, 2880 um2; L = 20, the longest bin, least Vt share and drift} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MC2S L=2 W=6.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p27 lab=XS}
C {lab_pin.sym} 1580 0 0 0 {name=p28 lab=VCN}
C {lab_pin.sym} 1620 30 0 1 {name=p29 lab=N2S}
C {lab_pin.sym} 1620 0 0 1 {name=p30 lab=VSS}
T {shunt cascode, L = 2 as its bias diode} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MKS L=20 W=18 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p31 lab=NKS}
C {lab_pin.sym} 1980 0 0 0 {name=p32 lab=YS}
C {lab_pin.sym} 2020 30 0 1 {name=p33 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=p34 lab=VSS}
T {1:1 shunt copy} 2040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MCKS L=2 W=6.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p35 lab=IOUT}
C {lab_pin.sym} 2380 0 0 0 {name=p36 lab=VCN}
C {lab_pin.sym} 2420 30 0 1 {name=p37 lab=NKS}
C {lab_pin.sym} 2420 0 0 1 {name=p38 lab=VSS}
T {copy cascode, same drain voltage as M2; L = 2} 2440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M1R L=4 W=27 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=p39 lab=YR}
C {lab_pin.sym} 2780 0 0 0 {name=p40 lab=VG}
C {lab_pin.sym} 2820 -30 0 1 {name=p41 lab=XR}
C {lab_pin.sym} 2820 0 0 1 {name=p42 lab=VDD}
T {follower: 8 x 108 um2 for 0.20 mV sigma, weak inversion at IB} 2840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MBR L=20 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p43 lab=NBR}
C {lab_pin.sym} -20 300 0 0 {name=p44 lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=p46 lab=VSS}
T {IB sink 4 uA: 8 units, 640 um2 for 0.17% sigma} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MCBR L=2 W=4.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p47 lab=YR}
C {lab_pin.sym} 380 300 0 0 {name=p48 lab=VCN}
C {lab_pin.sym} 420 330 0 1 {name=p49 lab=NBR}
C {lab_pin.sym} 420 300 0 1 {name=p50 lab=VSS}
T {cascode at the common density, L = 2 for a steadier drain under the sink} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M2R L=20 W=18 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p51 lab=N2R}
C {lab_pin.sym} 780 300 0 0 {name=p52 lab=YR}
C {lab_pin.sym} 820 330 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 820 300 0 1 {name=p54 lab=VSS}
T {shunt: 8 units of the Ir copy, 2880 um2; L = 20, the longest bin, least Vt share and drift} 840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MC2R L=2 W=6.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=p55 lab=XR}
C {lab_pin.sym} 1180 300 0 0 {name=p56 lab=VCN}
C {lab_pin.sym} 1220 330 0 1 {name=p57 lab=N2R}
C {lab_pin.sym} 1220 300 0 1 {name=p58 lab=VSS}
T {shunt cascode, L = 2 as its bias diode} 1240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MKR L=20 W=18 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=p59 lab=NKR}
C {lab_pin.sym} 1580 300 0 0 {name=p60 lab=YR}
C {lab_pin.sym} 1620 330 0 1 {name=p61 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=p62 lab=VSS}
T {1:1 shunt copy} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MCKR L=2 W=6.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=p63 lab=FD}
C {lab_pin.sym} 1980 300 0 0 {name=p64 lab=VCN}
C {lab_pin.sym} 2020 330 0 1 {name=p65 lab=NKR}
C {lab_pin.sym} 2020 300 0 1 {name=p66 lab=VSS}
T {copy cascode, same drain voltage as M2; L = 2} 2040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MF1 L=20 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=p67 lab=PF1}
C {lab_pin.sym} 2380 300 0 0 {name=p68 lab=FD}
C {lab_pin.sym} 2420 270 0 1 {name=p69 lab=VDD}
C {lab_pin.sym} 2420 300 0 1 {name=p70 lab=VDD}
T {flip diode: 2400 um2, L = 20 for the least Vt share and its drift with T} 2440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MFC1 L=2 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=p71 lab=FD}
C {lab_pin.sym} 2780 300 0 0 {name=p72 lab=VCP}
C {lab_pin.sym} 2820 270 0 1 {name=p73 lab=PF1}
C {lab_pin.sym} 2820 300 0 1 {name=p74 lab=VDD}
T {low-voltage cascode, L = 2} 2840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MF2 L=20 W=120 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=p75 lab=PF2}
C {lab_pin.sym} -20 600 0 0 {name=p76 lab=FD}
C {lab_pin.sym} 20 570 0 1 {name=p77 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=p78 lab=VDD}
T {flip output} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MFC2 L=2 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=p79 lab=IOUT}
C {lab_pin.sym} 380 600 0 0 {name=p80 lab=VCP}
C {lab_pin.sym} 420 570 0 1 {name=p81 lab=PF2}
C {lab_pin.sym} 420 600 0 1 {name=p82 lab=VDD}
T {flip cascode, holds IOUT 0.3 V from VDD; L = 2} 440 530 0 0 0.2 0.2 {}
