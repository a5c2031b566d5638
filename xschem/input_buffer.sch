v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -560 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1080 0 0 1 {name=p2 lab=VSS}
C {iopin.sym} 1080 -420 0 0 {name=p3 lab=XS}
C {iopin.sym} -1080 -420 0 1 {name=p4 lab=XR}
C {ipin.sym} -1040 -760 0 0 {name=p5 lab=VG}
C {ipin.sym} -1040 -720 0 0 {name=p6 lab=VBN}
C {ipin.sym} -1040 -680 0 0 {name=p7 lab=VCN}
C {ipin.sym} -1040 -640 0 0 {name=p8 lab=VCP}
C {opin.sym} 320 -300 0 0 {name=p9 lab=IOUT}
C {ipin.sym} -1040 -560 0 0 {name=p48 lab=SWAPP}
C {ipin.sym} -1040 -520 0 0 {name=p49 lab=SWAPN}
C {opin.sym} -1020 -600 0 0 {name=p10 lab=YR}
T {biases and the reference shunt gate} -1060 -800 0 0 0.25 0.25 {}
T {PMOS FLIP AND SUBTRACTION} -160 -640 0 0 0.3 0.3 {}
T {REFERENCE FVF} -900 -520 0 0 0.3 0.3 {}
T {SENSOR FVF} 620 -520 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet3_01v8.sym} 520 -340 0 0 {name=M1S L=4 W=27 nf=1 mult=8 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -340 0 0 {name=p11 lab=VG}
T {follower: 8 x 108 um2 for 0.20 mV
sigma, weak inversion at IB} 610 -365 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 520 -100 0 0 {name=MBS L=20 W=4 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -100 0 0 {name=p12 lab=VBN}
T {IB sink 4 uA: 8 units, 640 um2
for 0.17% sigma} 610 -125 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 520 -220 0 0 {name=MCBS L=2 W=4.0 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -220 0 0 {name=p13 lab=VCN}
T {cascode at the common density,
L = 2 for a steadier drain
under the sink} 610 -245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 920 -100 0 0 {name=M2S L=20 W=18 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shunt: 8 units of the Ir copy,
2880 um2; L = 20, the longest bin,
least Vt share and drift} 1010 -125 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 920 -220 0 0 {name=MC2S L=2 W=6.0 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -220 0 0 {name=p14 lab=VCN}
T {shunt cascode, L = 2
as its bias diode} 1010 -245 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 260 -100 0 1 {name=MKS L=20 W=18 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1:1 shunt copy} 170 -125 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} 260 -220 0 1 {name=MCKS L=2 W=6.0 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -220 0 1 {name=p15 lab=VCN}
T {copy cascode, same drain
voltage as M2; L = 2} 170 -245 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} -520 -340 0 1 {name=M1R L=4 W=27 nf=1 mult=8 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -340 0 1 {name=p16 lab=VG}
T {follower: 8 x 108 um2 for 0.20 mV
sigma, weak inversion at IB} -610 -365 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} -520 -100 0 1 {name=MBR L=20 W=4 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -100 0 1 {name=p17 lab=VBN}
T {IB sink 4 uA: 8 units, 640 um2
for 0.17% sigma} -610 -125 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} -520 -220 0 1 {name=MCBR L=2 W=4.0 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -220 0 1 {name=p18 lab=VCN}
T {cascode at the common density,
L = 2 for a steadier drain
under the sink} -610 -245 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} -920 -100 0 1 {name=M2R L=20 W=18 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shunt: 8 units of the Ir copy,
2880 um2; L = 20, the longest bin,
least Vt share and drift} -1010 -125 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} -920 -220 0 1 {name=MC2R L=2 W=6.0 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -900 -220 0 1 {name=p19 lab=VCN}
T {shunt cascode, L = 2
as its bias diode} -1010 -245 0 1 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} -260 -100 0 0 {name=MKR L=20 W=18 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1:1 shunt copy} -170 -125 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} -260 -220 0 0 {name=MCKR L=2 W=6.0 nf=1 mult=8 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -220 0 0 {name=p20 lab=VCN}
T {copy cascode, same drain
voltage as M2; L = 2} -170 -245 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} -220 -480 0 1 {name=MF1 L=20 W=120 nf=8 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flip diode: 2400 um2, L = 20 for
the least Vt share and its
drift with T} -310 -505 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} -220 -380 0 1 {name=MFC1 L=2 W=4 nf=1 mult=12 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 -380 0 1 {name=p21 lab=VCP}
T {low-voltage cascode, L = 2} -310 -405 0 1 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 220 -480 0 0 {name=MF2 L=20 W=120 nf=8 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {flip output} 310 -505 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet3_01v8.sym} 220 -380 0 0 {name=MFC2 L=2 W=4 nf=1 mult=12 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -380 0 0 {name=p22 lab=VCP}
T {flip cascode, holds IOUT
0.3 V from VDD; L = 2} 310 -405 0 0 0.2 0.2 {}

N -320 -560 240 -560 {lab=VDD}
N -240 -560 -240 -510 {lab=VDD}
N 240 -560 240 -510 {lab=VDD}
N -240 -450 -240 -440 {lab=PF1}
N -240 -420 -240 -410 {lab=UF1}
C {lab_pin.sym} -240 -440 0 1 {name=p23 lab=PF1}
C {lab_pin.sym} -240 -420 0 1 {name=p23u lab=UF1}
N 240 -450 240 -440 {lab=PF2}
N 240 -420 240 -410 {lab=UF2}
C {lab_pin.sym} 240 -440 0 0 {name=p24 lab=PF2}
C {lab_pin.sym} 240 -420 0 0 {name=p24u lab=UF2}
N -200 -480 200 -480 {lab=FD}
N 0 -300 0 -480 {lab=FD}
N -240 -300 0 -300 {lab=FD}
N -240 -350 -240 -250 {lab=FD}
C {lab_wire.sym} -80 -300 0 0 {name=p25 lab=FD}
N 240 -350 240 -250 {lab=IOUT}
N 240 -300 320 -300 {lab=IOUT}
N -240 -190 -240 -170 {lab=UKR}
N -240 -150 -240 -130 {lab=NKR}
C {lab_pin.sym} -240 -150 0 0 {name=p26 lab=NKR}
C {lab_pin.sym} -240 -170 0 0 {name=p26u lab=UKR}
N -240 -70 -240 0 {lab=VSS}
N 240 -190 240 -170 {lab=UKS}
N 240 -150 240 -130 {lab=NKS}
C {lab_pin.sym} 240 -150 0 1 {name=p27 lab=NKS}
C {lab_pin.sym} 240 -170 0 1 {name=p27u lab=UKS}
N 240 -70 240 0 {lab=VSS}
N 540 -370 540 -420 {lab=XS}
N 540 -420 1080 -420 {lab=XS}
N 540 -310 540 -250 {lab=YS}
C {lab_wire.sym} 700 -280 0 0 {name=p28 lab=YS}
N 540 -190 540 -170 {lab=UBS}
N 540 -150 540 -130 {lab=NBS}
C {lab_pin.sym} 540 -150 0 0 {name=p29 lab=NBS}
C {lab_pin.sym} 540 -170 0 0 {name=p29u lab=UBS}
N 540 -70 540 0 {lab=VSS}
N 540 -280 390 -280 {lab=YS}
N 390 -280 390 -100 {lab=YS}
N 390 -100 280 -100 {lab=YS}
N 540 -280 810 -280 {lab=YS}
N 810 -280 810 -100 {lab=YS}
N 810 -100 900 -100 {lab=YS}
N 940 -420 940 -250 {lab=XS}
N 940 -190 940 -170 {lab=U2S}
N 940 -150 940 -130 {lab=N2S}
C {lab_pin.sym} 940 -150 0 0 {name=p30 lab=N2S}
C {lab_pin.sym} 940 -170 0 0 {name=p30u lab=U2S}
N 940 -70 940 0 {lab=VSS}
N -540 -370 -540 -420 {lab=XR}
N -1080 -420 -540 -420 {lab=XR}
N -540 -310 -540 -250 {lab=YR}
C {lab_wire.sym} -680 -280 0 0 {name=p31 lab=YR}
N -540 -190 -540 -170 {lab=UBR}
N -540 -150 -540 -130 {lab=NBR}
C {lab_pin.sym} -540 -150 0 1 {name=p32 lab=NBR}
C {lab_pin.sym} -540 -170 0 1 {name=p32u lab=UBR}
N -540 -70 -540 0 {lab=VSS}
N -540 -280 -390 -280 {lab=YR}
N -390 -280 -390 -100 {lab=YR}
N -390 -100 -280 -100 {lab=YR}
N -540 -280 -810 -280 {lab=YR}
N -810 -280 -810 -100 {lab=YR}
N -810 -100 -900 -100 {lab=YR}
N -940 -420 -940 -250 {lab=XR}
N -940 -190 -940 -170 {lab=U2R}
N -940 -150 -940 -130 {lab=N2R}
C {lab_pin.sym} -940 -150 0 1 {name=p33 lab=N2R}
C {lab_pin.sym} -940 -170 0 1 {name=p33u lab=U2R}
N -940 -70 -940 0 {lab=VSS}
N -1080 0 940 0 {lab=VSS}

T {SWAP SWITCHES} -1060 100 0 0 0.3 0.3 {}
T {Each 1:1 pair trades places at mid-window. The switches sit under the cascodes,
where both sides of each switch are at one voltage, so a swap moves no node
and puts little charge into INT. Their Ron only lowers the drain by millivolts.} -1060 130 0 0 0.2 0.2 {}
T {flip switches: two units,
14 mV less across MF1 and
MF2 than one would take} 580 320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet3_01v8.sym} -1100 240 0 0 {name=MSA0 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 240 0 0 {name=p50 lab=SWAPN}
C {lab_pin.sym} -1080 210 0 1 {name=p51 lab=N2S}
C {lab_pin.sym} -1080 270 0 1 {name=p52 lab=U2S}
C {sky130_fd_pr/nfet3_01v8.sym} -980 240 0 0 {name=MSA1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1000 240 0 0 {name=p53 lab=SWAPP}
C {lab_pin.sym} -960 210 0 1 {name=p54 lab=N2S}
C {lab_pin.sym} -960 270 0 1 {name=p55 lab=UKS}
C {sky130_fd_pr/nfet3_01v8.sym} -860 240 0 0 {name=MSB0 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 240 0 0 {name=p56 lab=SWAPN}
C {lab_pin.sym} -840 210 0 1 {name=p57 lab=NKS}
C {lab_pin.sym} -840 270 0 1 {name=p58 lab=UKS}
C {sky130_fd_pr/nfet3_01v8.sym} -740 240 0 0 {name=MSB1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -760 240 0 0 {name=p59 lab=SWAPP}
C {lab_pin.sym} -720 210 0 1 {name=p60 lab=NKS}
C {lab_pin.sym} -720 270 0 1 {name=p61 lab=U2S}
C {sky130_fd_pr/nfet3_01v8.sym} -560 240 0 0 {name=MRA0 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 240 0 0 {name=p62 lab=SWAPN}
C {lab_pin.sym} -540 210 0 1 {name=p63 lab=N2R}
C {lab_pin.sym} -540 270 0 1 {name=p64 lab=U2R}
C {sky130_fd_pr/nfet3_01v8.sym} -440 240 0 0 {name=MRA1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 240 0 0 {name=p65 lab=SWAPP}
C {lab_pin.sym} -420 210 0 1 {name=p66 lab=N2R}
C {lab_pin.sym} -420 270 0 1 {name=p67 lab=UKR}
C {sky130_fd_pr/nfet3_01v8.sym} -320 240 0 0 {name=MRB0 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 240 0 0 {name=p68 lab=SWAPN}
C {lab_pin.sym} -300 210 0 1 {name=p69 lab=NKR}
C {lab_pin.sym} -300 270 0 1 {name=p70 lab=UKR}
C {sky130_fd_pr/nfet3_01v8.sym} -200 240 0 0 {name=MRB1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 240 0 0 {name=p71 lab=SWAPP}
C {lab_pin.sym} -180 210 0 1 {name=p72 lab=NKR}
C {lab_pin.sym} -180 270 0 1 {name=p73 lab=U2R}
C {sky130_fd_pr/nfet3_01v8.sym} -20 240 0 0 {name=MBS0 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 240 0 0 {name=p74 lab=SWAPN}
C {lab_pin.sym} 0 210 0 1 {name=p75 lab=NBS}
C {lab_pin.sym} 0 270 0 1 {name=p76 lab=UBS}
C {sky130_fd_pr/nfet3_01v8.sym} 100 240 0 0 {name=MBS1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 240 0 0 {name=p77 lab=SWAPP}
C {lab_pin.sym} 120 210 0 1 {name=p78 lab=NBS}
C {lab_pin.sym} 120 270 0 1 {name=p79 lab=UBR}
C {sky130_fd_pr/nfet3_01v8.sym} 220 240 0 0 {name=MBR0 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 240 0 0 {name=p80 lab=SWAPN}
C {lab_pin.sym} 240 210 0 1 {name=p81 lab=NBR}
C {lab_pin.sym} 240 270 0 1 {name=p82 lab=UBR}
C {sky130_fd_pr/nfet3_01v8.sym} 340 240 0 0 {name=MBR1 L=0.15 W=1 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 240 0 0 {name=p83 lab=SWAPP}
C {lab_pin.sym} 360 210 0 1 {name=p84 lab=NBR}
C {lab_pin.sym} 360 270 0 1 {name=p85 lab=UBS}
C {sky130_fd_pr/pfet3_01v8.sym} -20 400 0 0 {name=MFA0 L=0.15 W=2 nf=1 mult=2 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 400 0 0 {name=p86 lab=SWAPP}
C {lab_pin.sym} 0 370 0 1 {name=p87 lab=PF1}
C {lab_pin.sym} 0 430 0 1 {name=p88 lab=UF1}
C {sky130_fd_pr/pfet3_01v8.sym} 100 400 0 0 {name=MFA1 L=0.15 W=2 nf=1 mult=2 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=p89 lab=SWAPN}
C {lab_pin.sym} 120 370 0 1 {name=p90 lab=PF1}
C {lab_pin.sym} 120 430 0 1 {name=p91 lab=UF2}
C {sky130_fd_pr/pfet3_01v8.sym} 220 400 0 0 {name=MFB0 L=0.15 W=2 nf=1 mult=2 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 400 0 0 {name=p92 lab=SWAPP}
C {lab_pin.sym} 240 370 0 1 {name=p93 lab=PF2}
C {lab_pin.sym} 240 430 0 1 {name=p94 lab=UF2}
C {sky130_fd_pr/pfet3_01v8.sym} 340 400 0 0 {name=MFB1 L=0.15 W=2 nf=1 mult=2 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 400 0 0 {name=p95 lab=SWAPN}
C {lab_pin.sym} 360 370 0 1 {name=p96 lab=PF2}
C {lab_pin.sym} 360 430 0 1 {name=p97 lab=UF1}
