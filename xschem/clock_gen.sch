v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {CLOCK GENERATOR} -400 -60 0 0 0.4 0.4 {}
T {INPUT BUFFER} 0 -120 0 0 0.2 0.2 {}
T {minimum logic, PMOS twice NMOS} 0 -20 0 0 0.2 0.2 {}
T {PULSE DELAY} 400 -120 0 0 0.2 0.2 {}
T {80 kOhm with CDLY sets PHI1, 22 ns at tt and 32 ns at ss} 740 50 0 0 0.2 0.2 {}
T {250 fF} 940 50 0 0 0.2 0.2 {}
T {long L limits crowbar current on the slow RC edge} 1000 -20 0 0 0.2 0.2 {}
T {NON-OVERLAP} 0 280 0 0 0.2 0.2 {}
T {drives the StrongARM tail and resets} 500 380 0 0 0.2 0.2 {}
T {long L widens the gaps} 700 380 0 0 0.2 0.2 {}
T {drives the retiming latch} 500 680 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=CLK}
C {opin.sym} -400 90 0 0 {name=p4 lab=PHI1}
C {opin.sym} -400 120 0 0 {name=p5 lab=PHI1B}
C {opin.sym} -400 150 0 0 {name=p6 lab=PHI2}
C {opin.sym} -400 180 0 0 {name=p7 lab=PHI2B}
C {sky130_fd_pr/pfet_01v8.sym} 40 40 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 70 0 1 {name=l1 lab=CKB}
C {lab_pin.sym} 60 10 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 60 40 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 40 130 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 100 0 1 {name=l5 lab=CKB}
C {lab_pin.sym} 60 160 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 60 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l8 lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 240 40 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 70 0 1 {name=l9 lab=CK}
C {lab_pin.sym} 260 10 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 260 40 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 220 40 0 0 {name=l12 lab=CKB}
C {sky130_fd_pr/nfet_01v8.sym} 240 130 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 100 0 1 {name=l13 lab=CK}
C {lab_pin.sym} 260 160 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 260 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 130 0 0 {name=l16 lab=CKB}
C {sky130_fd_pr/pfet_01v8.sym} 440 40 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 70 0 1 {name=l17 lab=CKR}
C {lab_pin.sym} 460 10 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 460 40 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 40 0 0 {name=l20 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 440 130 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 100 0 1 {name=l21 lab=CKR}
C {lab_pin.sym} 460 160 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 460 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 130 0 0 {name=l24 lab=CK}
C {sky130_fd_pr/res_high_po.sym} 700 60 0 0 {name=RDLY W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 30 0 1 {name=l25 lab=CKR}
C {lab_pin.sym} 700 90 0 1 {name=l26 lab=DLY}
C {lab_pin.sym} 680 60 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 60 0 0 {name=CDLY model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 30 0 1 {name=l28 lab=DLY}
C {lab_pin.sym} 900 90 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=MP4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l30 lab=DLYB}
C {lab_pin.sym} 1060 10 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1060 40 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1020 40 0 0 {name=l33 lab=DLY}
C {sky130_fd_pr/nfet_01v8.sym} 1040 130 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 100 0 1 {name=l34 lab=DLYB}
C {lab_pin.sym} 1060 160 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1060 130 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1020 130 0 0 {name=l37 lab=DLY}
C {sky130_fd_pr/pfet_01v8.sym} 1240 40 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 70 0 1 {name=l38 lab=DLYS}
C {lab_pin.sym} 1260 10 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1260 40 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 40 0 0 {name=l41 lab=DLYB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 130 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 100 0 1 {name=l42 lab=DLYS}
C {lab_pin.sym} 1260 160 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1260 130 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 1220 130 0 0 {name=l45 lab=DLYB}
C {sky130_fd_pr/pfet_01v8.sym} 1440 40 0 0 {name=MPPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 70 0 1 {name=l46 lab=XB}
C {lab_pin.sym} 1460 10 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1460 40 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1420 40 0 0 {name=l49 lab=CK}
C {sky130_fd_pr/pfet_01v8.sym} 1560 40 0 0 {name=MPPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 70 0 1 {name=l50 lab=XB}
C {lab_pin.sym} 1580 10 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1580 40 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1540 40 0 0 {name=l53 lab=DLYS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 130 0 0 {name=MNPA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 100 0 1 {name=l54 lab=XB}
C {lab_pin.sym} 1460 160 0 1 {name=l55 lab=XB_S}
C {lab_pin.sym} 1460 130 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1420 130 0 0 {name=l57 lab=CK}
C {sky130_fd_pr/nfet_01v8.sym} 1560 130 0 0 {name=MNPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 100 0 1 {name=l58 lab=XB_S}
C {lab_pin.sym} 1580 160 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1580 130 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1540 130 0 0 {name=l61 lab=DLYS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 40 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l62 lab=X}
C {lab_pin.sym} 1760 10 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1760 40 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1720 40 0 0 {name=l65 lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} 1740 130 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 100 0 1 {name=l66 lab=X}
C {lab_pin.sym} 1760 160 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1760 130 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1720 130 0 0 {name=l69 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 40 440 0 0 {name=MP1A L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=l70 lab=Y1_S}
C {lab_pin.sym} 60 410 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 60 440 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 20 440 0 0 {name=l73 lab=XB}
C {sky130_fd_pr/pfet_01v8.sym} 160 440 0 0 {name=MP1B L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 470 0 1 {name=l74 lab=Y1}
C {lab_pin.sym} 180 410 0 1 {name=l75 lab=Y1_S}
C {lab_pin.sym} 180 440 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 140 440 0 0 {name=l77 lab=F2}
C {sky130_fd_pr/nfet_01v8.sym} 40 530 0 0 {name=MN1A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 500 0 1 {name=l78 lab=Y1}
C {lab_pin.sym} 60 560 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 60 530 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 20 530 0 0 {name=l81 lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} 160 530 0 0 {name=MN1B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 500 0 1 {name=l82 lab=Y1}
C {lab_pin.sym} 180 560 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 180 530 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 140 530 0 0 {name=l85 lab=F2}
C {sky130_fd_pr/pfet_01v8.sym} 340 440 0 0 {name=MP7 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 470 0 1 {name=l86 lab=PHI1B}
C {lab_pin.sym} 360 410 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 360 440 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 320 440 0 0 {name=l89 lab=Y1}
C {sky130_fd_pr/nfet_01v8.sym} 340 530 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 500 0 1 {name=l90 lab=PHI1B}
C {lab_pin.sym} 360 560 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 360 530 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 320 530 0 0 {name=l93 lab=Y1}
C {sky130_fd_pr/pfet_01v8.sym} 540 440 0 0 {name=MP8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 470 0 1 {name=l94 lab=PHI1}
C {lab_pin.sym} 560 410 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 560 440 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 520 440 0 0 {name=l97 lab=PHI1B}
C {sky130_fd_pr/nfet_01v8.sym} 540 530 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 500 0 1 {name=l98 lab=PHI1}
C {lab_pin.sym} 560 560 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 560 530 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 520 530 0 0 {name=l101 lab=PHI1B}
C {sky130_fd_pr/pfet_01v8.sym} 740 440 0 0 {name=MP9 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 470 0 1 {name=l102 lab=F1A}
C {lab_pin.sym} 760 410 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 760 440 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 720 440 0 0 {name=l105 lab=PHI1}
C {sky130_fd_pr/nfet_01v8.sym} 740 530 0 0 {name=MN9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 500 0 1 {name=l106 lab=F1A}
C {lab_pin.sym} 760 560 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 760 530 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 720 530 0 0 {name=l109 lab=PHI1}
C {sky130_fd_pr/pfet_01v8.sym} 940 440 0 0 {name=MP10 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l110 lab=F1}
C {lab_pin.sym} 960 410 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 960 440 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 920 440 0 0 {name=l113 lab=F1A}
C {sky130_fd_pr/nfet_01v8.sym} 940 530 0 0 {name=MN10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 500 0 1 {name=l114 lab=F1}
C {lab_pin.sym} 960 560 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 960 530 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 920 530 0 0 {name=l117 lab=F1A}
C {sky130_fd_pr/pfet_01v8.sym} 40 740 0 0 {name=MP2A L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 770 0 1 {name=l118 lab=Y2_S}
C {lab_pin.sym} 60 710 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 60 740 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 20 740 0 0 {name=l121 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 740 0 0 {name=MP2B L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 770 0 1 {name=l122 lab=Y2}
C {lab_pin.sym} 180 710 0 1 {name=l123 lab=Y2_S}
C {lab_pin.sym} 180 740 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 140 740 0 0 {name=l125 lab=F1}
C {sky130_fd_pr/nfet_01v8.sym} 40 830 0 0 {name=MN2A L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 800 0 1 {name=l126 lab=Y2}
C {lab_pin.sym} 60 860 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 60 830 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 20 830 0 0 {name=l129 lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 830 0 0 {name=MN2B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 800 0 1 {name=l130 lab=Y2}
C {lab_pin.sym} 180 860 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 180 830 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 140 830 0 0 {name=l133 lab=F1}
C {sky130_fd_pr/pfet_01v8.sym} 340 740 0 0 {name=MP11 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 770 0 1 {name=l134 lab=PHI2B}
C {lab_pin.sym} 360 710 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 360 740 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 320 740 0 0 {name=l137 lab=Y2}
C {sky130_fd_pr/nfet_01v8.sym} 340 830 0 0 {name=MN11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 800 0 1 {name=l138 lab=PHI2B}
C {lab_pin.sym} 360 860 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 360 830 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 320 830 0 0 {name=l141 lab=Y2}
C {sky130_fd_pr/pfet_01v8.sym} 540 740 0 0 {name=MP12 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 770 0 1 {name=l142 lab=PHI2}
C {lab_pin.sym} 560 710 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 560 740 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 520 740 0 0 {name=l145 lab=PHI2B}
C {sky130_fd_pr/nfet_01v8.sym} 540 830 0 0 {name=MN12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 800 0 1 {name=l146 lab=PHI2}
C {lab_pin.sym} 560 860 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 560 830 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 520 830 0 0 {name=l149 lab=PHI2B}
C {sky130_fd_pr/pfet_01v8.sym} 740 740 0 0 {name=MP13 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 770 0 1 {name=l150 lab=F2A}
C {lab_pin.sym} 760 710 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 760 740 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 720 740 0 0 {name=l153 lab=PHI2}
C {sky130_fd_pr/nfet_01v8.sym} 740 830 0 0 {name=MN13 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 800 0 1 {name=l154 lab=F2A}
C {lab_pin.sym} 760 860 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 760 830 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 720 830 0 0 {name=l157 lab=PHI2}
C {sky130_fd_pr/pfet_01v8.sym} 940 740 0 0 {name=MP14 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 770 0 1 {name=l158 lab=F2}
C {lab_pin.sym} 960 710 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 960 740 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 920 740 0 0 {name=l161 lab=F2A}
C {sky130_fd_pr/nfet_01v8.sym} 940 830 0 0 {name=MN14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 800 0 1 {name=l162 lab=F2}
C {lab_pin.sym} 960 860 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 960 830 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 920 830 0 0 {name=l165 lab=F2A}
