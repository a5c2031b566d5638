v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=VBN}
C {opin.sym} 1380 -680 0 0 {name=p4 lab=VG}
C {opin.sym} 780 -800 0 0 {name=p5 lab=VCN}
C {opin.sym} 1080 -680 0 0 {name=p6 lab=VCP}
C {ipin.sym} 2060 -60 0 0 {name=p7 lab=YR}
C {iopin.sym} 2190 -520 0 1 {name=p8 lab=INT}
C {opin.sym} 3920 -500 0 0 {name=p9 lab=VREF}
C {opin.sym} 3120 -520 0 0 {name=p10 lab=VRST}
C {ipin.sym} 2190 -420 0 0 {name=p11 lab=DSNK}
C {ipin.sym} 2690 -420 0 1 {name=p12 lab=DSNKB}
C {ipin.sym} 2690 -620 0 1 {name=p13 lab=DSRC}
C {ipin.sym} 2190 -620 0 0 {name=p14 lab=DSRCB}
T {BIAS FROM THE BENCH CURRENT} 100 -1070 0 0 0.3 0.3 {}
T {STEERED Ir SINK AND SOURCE} 1750 -1070 0 0 0.3 0.3 {}
T {VRST FOLLOWER AND VREF} 3040 -1070 0 0 0.3 0.3 {}
N -200 -1000 3820 -1000 {lab=VDD}
N -200 0 3820 0 {lab=VSS}

C {sky130_fd_pr/nfet3_01v8.sym} 120 -120 0 1 {name=MBD L=20 W=4 nf=1 mult=2 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 uA bench current
diode: 2 units} 30 -145 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 380 -120 0 0 {name=MBP L=20 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pfet bias 0.5 uA} 470 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 420 -900 0 1 {name=MPB L=8 W=2 nf=1 mult=2 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet bias diode,
2 units} 330 -925 0 1 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1300 -900 0 0 {name=RREP W=0.35 L=392 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -900 0 0 {name=p15 lab=VSS}
T {200 mV at 0.5 uA, tracks
the bench current} 1400 -910 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 1280 -780 0 0 {name=MR L=4 W=27 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {replica: one unit of M1
at 0.5 uA} 1370 -805 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1280 -120 0 0 {name=MRS L=20 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -120 0 0 {name=p16 lab=VBN}
T {replica sink 0.5 uA} 1370 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 680 -900 0 0 {name=MPCN L=8 W=2 nf=1 mult=2 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5 uA} 770 -925 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 680 -700 0 0 {name=MCND L=2 W=4.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode density, L = 2
like the cascodes it biases} 770 -725 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 700 -600 0 0 {name=RCN W=0.35 L=430 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 -600 0 0 {name=p17 lab=VSS}
T {sets every nfet drain
near 0.2 V} 800 -610 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1000 -900 0 0 {name=RCP W=0.35 L=591.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -900 0 0 {name=p18 lab=VSS}
T {sets every pfet drain near VDD - 0.27 V:
the flip keeps 0.1 V over saturation at ff} 1100 -910 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 980 -780 0 0 {name=MCPD L=2 W=4 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pfet cascode density, L = 2
like the cascodes it biases} 1070 -805 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 980 -120 0 0 {name=MCPS L=20 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 -120 0 0 {name=p19 lab=VBN}
T {0.5 uA} 1070 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 2270 -120 0 0 {name=MIS1 L=20 W=18 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/8 of the reference
shunt} 2360 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 2270 -240 0 0 {name=MICS1 L=2 W=6.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: one unit of MCKS,
so the same drain voltage} 2360 -265 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 2610 -120 0 1 {name=MIS2 L=20 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2630 -120 0 1 {name=p20 lab=VBN}
T {1/8 of IB} 2720 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 2610 -240 0 1 {name=MICS2 L=2 W=4.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2630 -240 0 1 {name=p21 lab=VCN}
T {cascode: one unit of MCBS,
so the same drain voltage} 2720 -265 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 2270 -420 0 0 {name=MSN1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steer to INT} 2360 -445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 2610 -420 0 1 {name=MSN2 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dump into VRST, which sits
at INT's mid-point, so ISNK
keeps its voltage} 2780 -445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1970 -120 0 1 {name=MIR1 L=20 W=18 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/8 of the reference shunt} 2010 -150 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1970 -240 0 1 {name=MIRC1 L=2 W=6.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cascode: one unit of MCKS,
so the same drain voltage} 2010 -225 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1630 -120 0 0 {name=MIR2 L=20 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1610 -120 0 0 {name=p22 lab=VBN}
T {1/8 of IB} 1720 -145 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 1630 -240 0 0 {name=MIRC2 L=2 W=4.0 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1610 -240 0 0 {name=p23 lab=VCN}
T {cascode: one unit of MCBS,
so the same drain voltage} 1720 -265 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 1970 -900 0 1 {name=MI1 L=20 W=60 nf=4 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Ir flip: 1200 um2 at L = 20,
so that Ir holds its gain
after the stored zero} 1880 -925 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 1970 -780 0 1 {name=MIC1 L=2 W=4 nf=1 mult=3 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1990 -780 0 1 {name=p24 lab=VCP}
T {flip cascode, L = 2} 1880 -805 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2270 -900 0 0 {name=MI2 L=20 W=60 nf=4 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {Ir flip output} 2360 -925 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2270 -780 0 0 {name=MIC2 L=2 W=4 nf=1 mult=3 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2250 -780 0 0 {name=p25 lab=VCP}
T {flip cascode, L = 2} 2360 -805 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2270 -620 0 0 {name=MSP1 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {steer to INT} 2360 -645 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 2610 -620 0 1 {name=MSP2 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dump into VRST, so ISRC
keeps its voltage} 2780 -645 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3820 -560 0 0 {name=RV1 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -560 0 0 {name=p26 lab=VSS}
T {0.5 uA divider} 3920 -585 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3820 -440 0 0 {name=RV2 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -440 0 0 {name=p27 lab=VSS}

C {sky130_fd_pr/res_high_po.sym} 3600 -560 0 0 {name=RM1 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3580 -560 0 0 {name=p28 lab=VSS}
T {own divider keeps
VREF unloaded} 3615 -395 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3600 -440 0 0 {name=RM2 W=0.35 L=1900 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3580 -440 0 0 {name=p29 lab=VSS}

C {sky130_fd_pr/pfet3_01v8.sym} 3300 -760 0 0 {name=MPRV L=8 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -760 0 0 {name=p30 lab=VBP}
T {replica 0.25 uA} 3390 -785 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3300 -600 0 0 {name=MNRV L=1 W=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica of the follower} 3415 -625 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 3300 -420 0 0 {name=MNKV L=20 W=2.2 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 -420 0 0 {name=p31 lab=VBN}
T {takes the replica current
back out of VMID} 3390 -445 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8_lvt.sym} 3060 -600 0 1 {name=MNFV L=1 W=4 nf=1 mult=12 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {follower: 12 units of
the replica at 3 uA} 3100 -690 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 3060 -440 0 1 {name=MNPD L=20 W=4 nf=1 mult=6 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 -440 0 1 {name=p32 lab=VBN}
T {follower bias 3 uA, twice
the largest Idiff} 3055 -395 0 0 0.2 0.2 {}

N 0 -200 100 -200 {lab=VBN}
N 100 -200 100 -150 {lab=VBN}
N 100 -180 160 -180 {lab=VBN}
N 160 -180 160 -120 {lab=VBN}
N 140 -120 360 -120 {lab=VBN}
N 100 -90 100 0 {lab=VSS}
N 400 -90 400 0 {lab=VSS}
N 400 -1000 400 -930 {lab=VDD}
N 400 -870 400 -150 {lab=VBP}
N 400 -840 460 -840 {lab=VBP}
N 460 -840 460 -900 {lab=VBP}
N 440 -900 660 -900 {lab=VBP}
C {lab_pin.sym} 400 -500 0 1 {name=p33 lab=VBP}
N 700 -1000 700 -930 {lab=VDD}
N 700 -870 700 -730 {lab=VCN}
N 700 -800 780 -800 {lab=VCN}
N 660 -700 640 -700 {lab=VCN}
N 640 -700 640 -760 {lab=VCN}
N 640 -760 700 -760 {lab=VCN}
N 700 -670 700 -630 {lab=NCN}
C {lab_pin.sym} 700 -650 0 0 {name=p34 lab=NCN}
N 700 -570 700 0 {lab=VSS}
N 1000 -1000 1000 -930 {lab=VDD}
N 1000 -870 1000 -810 {lab=NCP}
C {lab_pin.sym} 1000 -840 0 0 {name=p35 lab=NCP}
N 960 -780 940 -780 {lab=VCP}
N 940 -780 940 -720 {lab=VCP}
N 940 -720 1000 -720 {lab=VCP}
N 1000 -750 1000 -150 {lab=VCP}
N 1000 -680 1080 -680 {lab=VCP}
N 1000 -90 1000 0 {lab=VSS}
N 1300 -1000 1300 -930 {lab=VDD}
N 1300 -870 1300 -810 {lab=XREP}
C {lab_pin.sym} 1300 -840 0 0 {name=p36 lab=XREP}
N 1260 -780 1240 -780 {lab=VG}
N 1240 -780 1240 -720 {lab=VG}
N 1240 -720 1300 -720 {lab=VG}
N 1300 -750 1300 -150 {lab=VG}
N 1300 -680 1380 -680 {lab=VG}
N 1300 -90 1300 0 {lab=VSS}
N 1950 -1000 1950 -930 {lab=VDD}
N 2290 -1000 2290 -930 {lab=VDD}
N 1950 -870 1950 -850 {lab=PI1}
C {lab_pin.sym} 1950 -850 0 1 {name=p37 lab=PI1}
N 1950 -830 1950 -810 {lab=SI1}
C {lab_pin.sym} 1950 -830 0 1 {name=p60 lab=SI1}
N 2290 -870 2290 -850 {lab=PI2}
C {lab_pin.sym} 2290 -850 0 0 {name=p38 lab=PI2}
N 2290 -830 2290 -810 {lab=SI2}
C {lab_pin.sym} 2290 -830 0 0 {name=p61 lab=SI2}
N 1990 -900 2250 -900 {lab=FI}
N 2120 -900 2120 -700 {lab=FI}
N 1950 -700 2120 -700 {lab=FI}
N 1950 -750 1950 -270 {lab=FI}
N 2290 -750 2290 -650 {lab=ISRC}
N 2290 -700 2590 -700 {lab=ISRC}
N 2590 -700 2590 -650 {lab=ISRC}
C {lab_wire.sym} 2490 -700 0 0 {name=p39 lab=ISRC}
N 2190 -620 2250 -620 {lab=DSRCB}
N 2630 -620 2690 -620 {lab=DSRC}
N 2290 -590 2290 -450 {lab=INT}
N 2290 -520 2190 -520 {lab=INT}
N 2590 -590 2590 -450 {lab=VRST}
N 2590 -520 3040 -520 {lab=VRST}
N 2190 -420 2250 -420 {lab=DSNK}
N 2630 -420 2690 -420 {lab=DSNKB}
N 2290 -390 2290 -270 {lab=ISNK}
N 2590 -390 2590 -270 {lab=ISNK}
N 2290 -330 2590 -330 {lab=ISNK}
C {lab_wire.sym} 2490 -330 0 0 {name=p40 lab=ISNK}
N 2290 -210 2290 -150 {lab=NI1}
C {lab_pin.sym} 2290 -180 0 0 {name=p41 lab=NI1}
N 2590 -210 2590 -150 {lab=NI2}
C {lab_pin.sym} 2590 -180 0 1 {name=p42 lab=NI2}
N 2290 -90 2290 0 {lab=VSS}
N 2590 -90 2590 0 {lab=VSS}
N 1650 -330 1950 -330 {lab=FI}
N 1650 -330 1650 -270 {lab=FI}
C {lab_wire.sym} 1800 -330 0 0 {name=p43 lab=FI}
N 1990 -240 2250 -240 {lab=VCN}
C {lab_wire.sym} 2190 -240 0 0 {name=p44 lab=VCN}
N 1990 -120 2250 -120 {lab=YR}
N 2120 -120 2120 -60 {lab=YR}
N 2060 -60 2120 -60 {lab=YR}
N 1650 -210 1650 -150 {lab=NJ2}
C {lab_pin.sym} 1650 -180 0 0 {name=p45 lab=NJ2}
N 1950 -210 1950 -150 {lab=NJ1}
C {lab_pin.sym} 1950 -180 0 1 {name=p46 lab=NJ1}
N 1650 -90 1650 0 {lab=VSS}
N 1950 -90 1950 0 {lab=VSS}
N 3040 -1000 3040 -630 {lab=VDD}
N 3040 -570 3040 -470 {lab=VRST}
N 3040 -520 3120 -520 {lab=VRST}
N 3040 -410 3040 0 {lab=VSS}
N 3320 -1000 3320 -790 {lab=VDD}
N 3320 -730 3320 -630 {lab=VGN}
N 3320 -680 3240 -680 {lab=VGN}
N 3240 -680 3240 -600 {lab=VGN}
N 3080 -600 3280 -600 {lab=VGN}
C {lab_wire.sym} 3200 -600 0 0 {name=p47 lab=VGN}
N 3320 -570 3320 -450 {lab=VMID}
N 3320 -500 3600 -500 {lab=VMID}
C {lab_wire.sym} 3520 -500 0 0 {name=p48 lab=VMID}
N 3320 -390 3320 0 {lab=VSS}
N 3600 -1000 3600 -590 {lab=VDD}
N 3600 -530 3600 -470 {lab=VMID}
N 3600 -410 3600 0 {lab=VSS}
N 3820 -1000 3820 -590 {lab=VDD}
N 3820 -530 3820 -470 {lab=VREF}
N 3820 -500 3920 -500 {lab=VREF}
N 3820 -410 3820 0 {lab=VSS}

T {SWAP OF THE Ir FLIP} 1860 -1360 0 0 0.3 0.3 {}
T {MI1 and MI2 trade places at mid-window. The switches sit
under the cascodes, so that FI and ISRC carry no more capacitance.} 1860 -1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1900 -1220 0 0 {name=MIA1 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -1220 0 0 {name=p62 lab=SWAPP}
C {lab_pin.sym} 1920 -1250 0 1 {name=p63 lab=PI1}
C {lab_pin.sym} 1920 -1190 0 1 {name=p64 lab=SI1}
C {sky130_fd_pr/pfet3_01v8.sym} 2040 -1220 0 0 {name=MIA2 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -1220 0 0 {name=p65 lab=SWAPN}
C {lab_pin.sym} 2060 -1250 0 1 {name=p66 lab=PI1}
C {lab_pin.sym} 2060 -1190 0 1 {name=p67 lab=SI2}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -1220 0 0 {name=MIB2 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 -1220 0 0 {name=p68 lab=SWAPP}
C {lab_pin.sym} 2200 -1250 0 1 {name=p69 lab=PI2}
C {lab_pin.sym} 2200 -1190 0 1 {name=p70 lab=SI2}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 -1220 0 0 {name=MIB1 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -1220 0 0 {name=p71 lab=SWAPN}
C {lab_pin.sym} 2340 -1250 0 1 {name=p72 lab=PI2}
C {lab_pin.sym} 2340 -1190 0 1 {name=p73 lab=SI1}

T {SWAP DRIVER} 2440 -1360 0 0 0.3 0.3 {}
C {ipin.sym} 2460 -1210 0 0 {name=p74 lab=SWAP}
N 2460 -1210 2500 -1210 {lab=SWAP}
C {sky130_fd_pr/pfet3_01v8.sym} 2520 -1260 0 0 {name=MDP1 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2520 -1160 0 0 {name=MDN1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2500 -1260 2500 -1210 {lab=SWAP}
N 2500 -1210 2500 -1160 {lab=SWAP}
C {lab_pin.sym} 2540 -1290 0 1 {name=p75 lab=VDD}
C {lab_pin.sym} 2540 -1130 0 1 {name=p76 lab=VSS}
N 2540 -1230 2540 -1210 {lab=SWAPN}
N 2540 -1210 2540 -1190 {lab=SWAPN}
N 2540 -1210 2620 -1210 {lab=SWAPN}
N 2620 -1210 2700 -1210 {lab=SWAPN}
N 2620 -1210 2620 -1300 {lab=SWAPN}
C {opin.sym} 2620 -1300 0 0 {name=p77 lab=SWAPN}
C {sky130_fd_pr/pfet3_01v8.sym} 2720 -1260 0 0 {name=MDP2 L=0.15 W=2 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2720 -1160 0 0 {name=MDN2 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2700 -1260 2700 -1210 {lab=SWAPN}
N 2700 -1210 2700 -1160 {lab=SWAPN}
C {lab_pin.sym} 2740 -1290 0 1 {name=p78 lab=VDD}
C {lab_pin.sym} 2740 -1130 0 1 {name=p79 lab=VSS}
N 2740 -1230 2740 -1210 {lab=SWAPP}
N 2740 -1210 2740 -1190 {lab=SWAPP}
N 2740 -1210 2820 -1210 {lab=SWAPP}
C {opin.sym} 2820 -1210 0 0 {name=p80 lab=SWAPP}
