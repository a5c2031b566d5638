v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 240 40 240 {}
L 4 -40 -20 -40 240 {}
L 4 40 -20 40 240 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=VDD dir=inout}
T {VDD} -35 -6 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}
T {VSS} -35 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=XS dir=inout}
T {XS} -35 34 0 0 0.15 0.15 {}
L 7 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=XR dir=inout}
T {XR} -35 54 0 0 0.15 0.15 {}
L 7 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VG dir=in}
T {VG} -35 74 0 0 0.15 0.15 {}
L 7 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=VBN dir=in}
T {VBN} -35 94 0 0 0.15 0.15 {}
L 7 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=VCN dir=in}
T {VCN} -35 114 0 0 0.15 0.15 {}
L 7 -60 140 -40 140 {}
B 5 -62.5 137.5 -57.5 142.5 {name=VCP dir=in}
T {VCP} -35 134 0 0 0.15 0.15 {}
L 7 -60 160 -40 160 {}
B 5 -62.5 157.5 -57.5 162.5 {name=IOUT dir=out}
T {IOUT} -35 154 0 0 0.15 0.15 {}
L 7 -60 180 -40 180 {}
B 5 -62.5 177.5 -57.5 182.5 {name=YR dir=out}
T {YR} -35 174 0 0 0.15 0.15 {}
L 7 -60 200 -40 200 {}
B 5 -62.5 197.5 -57.5 202.5 {name=SWAPP dir=in}
T {SWAPP} -35 194 0 0 0.15 0.15 {}
L 7 -60 220 -40 220 {}
B 5 -62.5 217.5 -57.5 222.5 {name=SWAPN dir=in}
T {SWAPN} -35 214 0 0 0.15 0.15 {}
T {@symname} -40 245 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
