v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 120 0 0 {name=p4 lab=XS}
C {iopin.sym} -400 160 0 0 {name=p5 lab=XR}
C {iopin.sym} -400 200 0 0 {name=p6 lab=INT}
C {opin.sym} -400 240 0 0 {name=p7 lab=VREF}
C {opin.sym} -400 280 0 0 {name=p8 lab=VRST}
C {ipin.sym} -400 320 0 0 {name=p9 lab=DSNK}
C {ipin.sym} -400 360 0 0 {name=p10 lab=DSNKB}
C {ipin.sym} -400 400 0 0 {name=p11 lab=DSRC}
C {ipin.sym} -400 440 0 0 {name=p12 lab=DSRCB}
C {input_buffer.sym} 0 0 0 0 {name=xbuffer}
C {lab_pin.sym} -60 0 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} -60 20 0 0 {name=p14 lab=VSS}
C {lab_pin.sym} -60 40 0 0 {name=p15 lab=XS}
C {lab_pin.sym} -60 60 0 0 {name=p16 lab=XR}
C {lab_pin.sym} -60 80 0 0 {name=p17 lab=VG}
C {lab_pin.sym} -60 100 0 0 {name=p18 lab=IBIAS}
C {lab_pin.sym} -60 120 0 0 {name=p19 lab=VCN}
C {lab_pin.sym} -60 140 0 0 {name=p20 lab=VCP}
C {lab_pin.sym} -60 160 0 0 {name=p21 lab=INT}
C {lab_pin.sym} -60 180 0 0 {name=p22 lab=YR}
T {followers, shunts and the subtraction} -40 -80 0 0 0.2 0.2 {}
C {mirror_bank.sym} 400 0 0 0 {name=xbank}
C {lab_pin.sym} 340 0 0 0 {name=p23 lab=VDD}
C {lab_pin.sym} 340 20 0 0 {name=p24 lab=VSS}
C {lab_pin.sym} 340 40 0 0 {name=p25 lab=IBIAS}
C {lab_pin.sym} 340 60 0 0 {name=p26 lab=VG}
C {lab_pin.sym} 340 80 0 0 {name=p27 lab=VCN}
C {lab_pin.sym} 340 100 0 0 {name=p28 lab=VCP}
C {lab_pin.sym} 340 120 0 0 {name=p29 lab=YR}
C {lab_pin.sym} 340 140 0 0 {name=p30 lab=INT}
C {lab_pin.sym} 340 160 0 0 {name=p31 lab=VREF}
C {lab_pin.sym} 340 180 0 0 {name=p32 lab=VRST}
C {lab_pin.sym} 340 200 0 0 {name=p33 lab=DSNK}
C {lab_pin.sym} 340 220 0 0 {name=p34 lab=DSNKB}
C {lab_pin.sym} 340 240 0 0 {name=p35 lab=DSRC}
C {lab_pin.sym} 340 260 0 0 {name=p36 lab=DSRCB}
T {bias, replica, taps and the steered Ir} 360 -80 0 0 0.2 0.2 {}
