v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -200 -60 0 1 {name=p2 lab=VSS}
C {ipin.sym} 120 -100 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} 480 0 0 1 {name=p4 lab=XS}
C {iopin.sym} 480 20 0 1 {name=p5 lab=XR}
C {iopin.sym} -200 -20 0 1 {name=p6 lab=INT}
C {opin.sym} 100 160 0 0 {name=p7 lab=VREF}
C {opin.sym} 100 180 0 0 {name=p8 lab=VRST}
C {ipin.sym} 100 200 0 1 {name=p9 lab=DSNK}
C {ipin.sym} 100 220 0 1 {name=p10 lab=DSNKB}
C {ipin.sym} 100 240 0 1 {name=p11 lab=DSRC}
C {ipin.sym} 100 260 0 1 {name=p12 lab=DSRCB}
C {ipin.sym} 100 280 0 1 {name=p22 lab=SWAP}

C {input_buffer.sym} 600 -40 0 0 {name=xbuffer}
C {lab_pin.sym} 540 -40 0 0 {name=p13 lab=VDD}
C {lab_pin.sym} 540 -20 0 0 {name=p14 lab=VSS}
N 480 0 540 0 {lab=XS}
N 480 20 540 20 {lab=XR}
T {followers, shunts and the subtraction} 560 -110 0 0 0.2 0.2 {}

C {mirror_bank.sym} 0 0 0 1 {name=xbank}
C {lab_pin.sym} 60 0 0 1 {name=p15 lab=VDD}
C {lab_pin.sym} 60 20 0 1 {name=p16 lab=VSS}
N 60 160 100 160 {lab=VREF}
N 60 180 100 180 {lab=VRST}
N 60 200 100 200 {lab=DSNK}
N 60 220 100 220 {lab=DSNKB}
N 60 240 100 240 {lab=DSRC}
N 60 260 100 260 {lab=DSRCB}
T {bias, replica, taps and the steered Ir} -40 -70 0 0 0.2 0.2 {}

N 120 -100 200 -100 {lab=IBIAS}
N 200 -100 200 70 {lab=IBIAS}
N 60 40 200 40 {lab=IBIAS}
N 200 70 400 70 {lab=IBIAS}
N 400 70 400 60 {lab=IBIAS}
N 400 60 540 60 {lab=IBIAS}
N 60 60 300 60 {lab=VG}
N 300 60 300 40 {lab=VG}
N 300 40 540 40 {lab=VG}
C {lab_wire.sym} 380 40 0 0 {name=p17 lab=VG}
N 60 80 540 80 {lab=VCN}
C {lab_wire.sym} 480 80 0 0 {name=p18 lab=VCN}
N 60 100 540 100 {lab=VCP}
C {lab_wire.sym} 480 100 0 0 {name=p19 lab=VCP}
N 60 120 300 120 {lab=YR}
N 300 120 300 140 {lab=YR}
N 300 140 540 140 {lab=YR}
C {lab_wire.sym} 480 140 0 0 {name=p20 lab=YR}
N 60 140 200 140 {lab=INT}
N 200 140 200 110 {lab=INT}
N 200 110 400 110 {lab=INT}
N 400 110 400 120 {lab=INT}
N 400 120 540 120 {lab=INT}
C {lab_wire.sym} 480 120 0 0 {name=p21 lab=INT}

N 60 280 100 280 {lab=SWAP}
N 60 300 500 300 {lab=SWAPP}
N 500 300 500 160 {lab=SWAPP}
N 500 160 540 160 {lab=SWAPP}
C {lab_wire.sym} 300 300 0 0 {name=p23 lab=SWAPP}
N 60 320 520 320 {lab=SWAPN}
N 520 320 520 180 {lab=SWAPN}
N 520 180 540 180 {lab=SWAPN}
C {lab_wire.sym} 300 320 0 0 {name=p24 lab=SWAPN}
