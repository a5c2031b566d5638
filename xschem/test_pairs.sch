v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {TEST PAIRS} -400 -60 0 0 0.4 0.4 {}
T {ZERO PAIR} 60 -880 0 0 0.3 0.3 {}
T {units 5.73 x 12.8 um, about 800 ohm and 73 um2 each, so 1830 um2 a resistor} 340 -900 0 0 0.2 0.2 {}
T {every unit is its own instance so that the pairs can be interleaved} 340 -880 0 0 0.2 0.2 {}
T {GAIN PAIR} 60 -450 0 0 0.3 0.3 {}
T {SELECT SWITCHES} 60 -20 0 0 0.3 0.3 {}
T {switches: 12.6 ohm at ss 1.6 V 0 C for the 20 ohm limit} 80 380 0 0 0.2 0.2 {}
T {hvt at 0.18 um keeps the off leakage near the junction floor, 0.07 nA a switch at ff 2.0 V 85 C} 80 400 0 0 0.2 0.2 {}
T {the four switches on XS or XR add about 3 pF there} 80 420 0 0 0.2 0.2 {}
T {DECODE} 60 470 0 0 0.3 0.3 {}
T {decode gates at minimum size, they only hold static levels} 80 920 0 0 0.2 0.2 {}
T {TEST_ZERO  TEST_GAIN  selected} 80 950 0 0 0.2 0.2 {}
T {    0          0      SENSE to XS, REF to XR} 80 970 0 0 0.2 0.2 {}
T {    1          0      ZA to XS, ZB to XR} 80 990 0 0 0.2 0.2 {}
T {    1          1      ZA to XR, ZB to XS} 80 1010 0 0 0.2 0.2 {}
T {    0          1      GS to XS, GR to XR} 80 1030 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=SENSE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=REF}
C {iopin.sym} -400 160 0 0 {name=p5 lab=XS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=XR}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TEST_ZERO}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TEST_GAIN}
C {sky130_fd_pr/res_high_po.sym} 90 -700 3 0 {name=RZA1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -700 3 0 {name=RZA2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 270 -700 3 0 {name=RZA3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -700 3 0 {name=RZA4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 450 -700 3 0 {name=RZA5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 -700 3 0 {name=RZA6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 630 -700 3 0 {name=RZA7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -700 3 0 {name=RZA8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 -700 3 0 {name=RZA9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -700 3 0 {name=RZA10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 990 -700 3 0 {name=RZA11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -700 3 0 {name=RZA12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1170 -700 3 0 {name=RZA13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 -700 3 0 {name=RZA14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 -700 3 0 {name=RZA15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1440 -700 3 0 {name=RZA16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1530 -700 3 0 {name=RZA17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -700 3 0 {name=RZA18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1710 -700 3 0 {name=RZA19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 -700 3 0 {name=RZA20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1890 -700 3 0 {name=RZA21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1980 -700 3 0 {name=RZA22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2070 -700 3 0 {name=RZA23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -700 3 0 {name=RZA24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2250 -700 3 0 {name=RZA25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 90 -600 3 1 {name=RZB1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -600 3 1 {name=RZB2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 270 -600 3 1 {name=RZB3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -600 3 1 {name=RZB4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 450 -600 3 1 {name=RZB5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 -600 3 1 {name=RZB6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 630 -600 3 1 {name=RZB7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -600 3 1 {name=RZB8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 -600 3 1 {name=RZB9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -600 3 1 {name=RZB10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 990 -600 3 1 {name=RZB11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -600 3 1 {name=RZB12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1170 -600 3 1 {name=RZB13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 -600 3 1 {name=RZB14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 -600 3 1 {name=RZB15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1440 -600 3 1 {name=RZB16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1530 -600 3 1 {name=RZB17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -600 3 1 {name=RZB18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1710 -600 3 1 {name=RZB19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 3 1 {name=RZB20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1890 -600 3 1 {name=RZB21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1980 -600 3 1 {name=RZB22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2070 -600 3 1 {name=RZB23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -600 3 1 {name=RZB24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2250 -600 3 1 {name=RZB25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 90 -300 3 0 {name=RGS1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -300 3 0 {name=RGS2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 270 -300 3 0 {name=RGS3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -300 3 0 {name=RGS4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 450 -300 3 0 {name=RGS5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 -300 3 0 {name=RGS6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 630 -300 3 0 {name=RGS7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -300 3 0 {name=RGS8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 -300 3 0 {name=RGS9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -300 3 0 {name=RGS10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 990 -300 3 0 {name=RGS11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -300 3 0 {name=RGS12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1170 -300 3 0 {name=RGS13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 -300 3 0 {name=RGS14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 -300 3 0 {name=RGS15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1440 -300 3 0 {name=RGS16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1530 -300 3 0 {name=RGS17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -300 3 0 {name=RGS18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1710 -300 3 0 {name=RGS19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 3 0 {name=RGS20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1890 -300 3 0 {name=RGS21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1980 -300 3 0 {name=RGS22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2070 -300 3 0 {name=RGS23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -300 3 0 {name=RGS24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2250 -300 3 0 {name=RGS25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2340 -300 3 0 {name=RGS26 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 90 -200 3 1 {name=RGR1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -200 3 1 {name=RGR2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 270 -200 3 1 {name=RGR3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -200 3 1 {name=RGR4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 450 -200 3 1 {name=RGR5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 -200 3 1 {name=RGR6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 630 -200 3 1 {name=RGR7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -200 3 1 {name=RGR8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 810 -200 3 1 {name=RGR9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -200 3 1 {name=RGR10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 990 -200 3 1 {name=RGR11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -200 3 1 {name=RGR12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1170 -200 3 1 {name=RGR13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 -200 3 1 {name=RGR14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 -200 3 1 {name=RGR15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1440 -200 3 1 {name=RGR16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1530 -200 3 1 {name=RGR17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -200 3 1 {name=RGR18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1710 -200 3 1 {name=RGR19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 3 1 {name=RGR20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1890 -200 3 1 {name=RGR21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1980 -200 3 1 {name=RGR22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2070 -200 3 1 {name=RGR23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -200 3 1 {name=RGR24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2250 -200 3 1 {name=RGR25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 120 200 0 0 {name=MSENSE L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 380 200 0 0 {name=MREF L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1680 200 0 0 {name=MZAS L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1420 200 0 0 {name=MZBR L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1940 200 0 0 {name=MZAR L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 1160 200 0 0 {name=MZBS L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 900 200 0 0 {name=MGS L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 640 200 0 0 {name=MGR L=0.18 W=800 body=VDD nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 180 600 0 0 {name=MPIZN L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 720 0 0 {name=MNIZN L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 600 0 0 {name=MPIZB L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 720 0 0 {name=MNIZB L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 740 600 0 0 {name=MPIGN L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 740 720 0 0 {name=MNIGN L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 900 600 0 0 {name=MPIGB L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 900 720 0 0 {name=MNIGB L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 600 0 0 {name=MPSEL_EXT_NA L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1360 600 0 0 {name=MPSEL_EXT_NB L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 720 0 0 {name=MNSEL_EXT_NA L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 830 0 0 {name=MNSEL_EXT_NB L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1540 600 0 0 {name=MPSEL_ZERO_NA L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1740 600 0 0 {name=MPSEL_ZERO_NB L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 720 0 0 {name=MNSEL_ZERO_NA L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 830 0 0 {name=MNSEL_ZERO_NB L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1920 600 0 0 {name=MPSEL_CROSS_NA L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2120 600 0 0 {name=MPSEL_CROSS_NB L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 720 0 0 {name=MNSEL_CROSS_NA L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 830 0 0 {name=MNSEL_CROSS_NB L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 600 0 0 {name=MPSEL_GAIN_NA L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 600 0 0 {name=MPSEL_GAIN_NB L=0.15 W=2 body=VDD nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 720 0 0 {name=MNSEL_GAIN_NA L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 830 0 0 {name=MNSEL_GAIN_NB L=0.15 W=1 body=VSS nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -700 20 -200 {}
N 20 -700 60 -700 {}
N 90 -680 90 -650 {}
N 120 -700 150 -700 {}
N 180 -680 180 -650 {}
N 210 -700 240 -700 {}
N 270 -680 270 -650 {}
N 300 -700 330 -700 {}
N 360 -680 360 -650 {}
N 390 -700 420 -700 {}
N 450 -680 450 -650 {}
N 480 -700 510 -700 {}
N 540 -680 540 -650 {}
N 570 -700 600 -700 {}
N 630 -680 630 -650 {}
N 660 -700 690 -700 {}
N 720 -680 720 -650 {}
N 750 -700 780 -700 {}
N 810 -680 810 -650 {}
N 840 -700 870 -700 {}
N 900 -680 900 -650 {}
N 930 -700 960 -700 {}
N 990 -680 990 -650 {}
N 1020 -700 1050 -700 {}
N 1080 -680 1080 -650 {}
N 1110 -700 1140 -700 {}
N 1170 -680 1170 -650 {}
N 1200 -700 1230 -700 {}
N 1260 -680 1260 -650 {}
N 1290 -700 1320 -700 {}
N 1350 -680 1350 -650 {}
N 1380 -700 1410 -700 {}
N 1440 -680 1440 -650 {}
N 1470 -700 1500 -700 {}
N 1530 -680 1530 -650 {}
N 1560 -700 1590 -700 {}
N 1620 -680 1620 -650 {}
N 1650 -700 1680 -700 {}
N 1710 -680 1710 -650 {}
N 1740 -700 1770 -700 {}
N 1800 -680 1800 -650 {}
N 1830 -700 1860 -700 {}
N 1890 -680 1890 -650 {}
N 1920 -700 1950 -700 {}
N 1980 -680 1980 -650 {}
N 2010 -700 2040 -700 {}
N 2070 -680 2070 -650 {}
N 2100 -700 2130 -700 {}
N 2160 -680 2160 -650 {}
N 2190 -700 2220 -700 {}
N 2250 -680 2250 -650 {}
N 20 -600 60 -600 {}
N 90 -620 90 -650 {}
N 120 -600 150 -600 {}
N 180 -620 180 -650 {}
N 210 -600 240 -600 {}
N 270 -620 270 -650 {}
N 300 -600 330 -600 {}
N 360 -620 360 -650 {}
N 390 -600 420 -600 {}
N 450 -620 450 -650 {}
N 480 -600 510 -600 {}
N 540 -620 540 -650 {}
N 570 -600 600 -600 {}
N 630 -620 630 -650 {}
N 660 -600 690 -600 {}
N 720 -620 720 -650 {}
N 750 -600 780 -600 {}
N 810 -620 810 -650 {}
N 840 -600 870 -600 {}
N 900 -620 900 -650 {}
N 930 -600 960 -600 {}
N 990 -620 990 -650 {}
N 1020 -600 1050 -600 {}
N 1080 -620 1080 -650 {}
N 1110 -600 1140 -600 {}
N 1170 -620 1170 -650 {}
N 1200 -600 1230 -600 {}
N 1260 -620 1260 -650 {}
N 1290 -600 1320 -600 {}
N 1350 -620 1350 -650 {}
N 1380 -600 1410 -600 {}
N 1440 -620 1440 -650 {}
N 1470 -600 1500 -600 {}
N 1530 -620 1530 -650 {}
N 1560 -600 1590 -600 {}
N 1620 -620 1620 -650 {}
N 1650 -600 1680 -600 {}
N 1710 -620 1710 -650 {}
N 1740 -600 1770 -600 {}
N 1800 -620 1800 -650 {}
N 1830 -600 1860 -600 {}
N 1890 -620 1890 -650 {}
N 1920 -600 1950 -600 {}
N 1980 -620 1980 -650 {}
N 2010 -600 2040 -600 {}
N 2070 -620 2070 -650 {}
N 2100 -600 2130 -600 {}
N 2160 -620 2160 -650 {}
N 2190 -600 2220 -600 {}
N 2250 -620 2250 -650 {}
N 90 -650 2250 -650 {}
N 20 -300 60 -300 {}
N 90 -280 90 -250 {}
N 120 -300 150 -300 {}
N 180 -280 180 -250 {}
N 210 -300 240 -300 {}
N 270 -280 270 -250 {}
N 300 -300 330 -300 {}
N 360 -280 360 -250 {}
N 390 -300 420 -300 {}
N 450 -280 450 -250 {}
N 480 -300 510 -300 {}
N 540 -280 540 -250 {}
N 570 -300 600 -300 {}
N 630 -280 630 -250 {}
N 660 -300 690 -300 {}
N 720 -280 720 -250 {}
N 750 -300 780 -300 {}
N 810 -280 810 -250 {}
N 840 -300 870 -300 {}
N 900 -280 900 -250 {}
N 930 -300 960 -300 {}
N 990 -280 990 -250 {}
N 1020 -300 1050 -300 {}
N 1080 -280 1080 -250 {}
N 1110 -300 1140 -300 {}
N 1170 -280 1170 -250 {}
N 1200 -300 1230 -300 {}
N 1260 -280 1260 -250 {}
N 1290 -300 1320 -300 {}
N 1350 -280 1350 -250 {}
N 1380 -300 1410 -300 {}
N 1440 -280 1440 -250 {}
N 1470 -300 1500 -300 {}
N 1530 -280 1530 -250 {}
N 1560 -300 1590 -300 {}
N 1620 -280 1620 -250 {}
N 1650 -300 1680 -300 {}
N 1710 -280 1710 -250 {}
N 1740 -300 1770 -300 {}
N 1800 -280 1800 -250 {}
N 1830 -300 1860 -300 {}
N 1890 -280 1890 -250 {}
N 1920 -300 1950 -300 {}
N 1980 -280 1980 -250 {}
N 2010 -300 2040 -300 {}
N 2070 -280 2070 -250 {}
N 2100 -300 2130 -300 {}
N 2160 -280 2160 -250 {}
N 2190 -300 2220 -300 {}
N 2250 -280 2250 -250 {}
N 2280 -300 2310 -300 {}
N 2340 -280 2340 -250 {}
N 20 -200 60 -200 {}
N 90 -220 90 -250 {}
N 120 -200 150 -200 {}
N 180 -220 180 -250 {}
N 210 -200 240 -200 {}
N 270 -220 270 -250 {}
N 300 -200 330 -200 {}
N 360 -220 360 -250 {}
N 390 -200 420 -200 {}
N 450 -220 450 -250 {}
N 480 -200 510 -200 {}
N 540 -220 540 -250 {}
N 570 -200 600 -200 {}
N 630 -220 630 -250 {}
N 660 -200 690 -200 {}
N 720 -220 720 -250 {}
N 750 -200 780 -200 {}
N 810 -220 810 -250 {}
N 840 -200 870 -200 {}
N 900 -220 900 -250 {}
N 930 -200 960 -200 {}
N 990 -220 990 -250 {}
N 1020 -200 1050 -200 {}
N 1080 -220 1080 -250 {}
N 1110 -200 1140 -200 {}
N 1170 -220 1170 -250 {}
N 1200 -200 1230 -200 {}
N 1260 -220 1260 -250 {}
N 1290 -200 1320 -200 {}
N 1350 -220 1350 -250 {}
N 1380 -200 1410 -200 {}
N 1440 -220 1440 -250 {}
N 1470 -200 1500 -200 {}
N 1530 -220 1530 -250 {}
N 1560 -200 1590 -200 {}
N 1620 -220 1620 -250 {}
N 1650 -200 1680 -200 {}
N 1710 -220 1710 -250 {}
N 1740 -200 1770 -200 {}
N 1800 -220 1800 -250 {}
N 1830 -200 1860 -200 {}
N 1890 -220 1890 -250 {}
N 1920 -200 1950 -200 {}
N 1980 -220 1980 -250 {}
N 2010 -200 2040 -200 {}
N 2070 -220 2070 -250 {}
N 2100 -200 2130 -200 {}
N 2160 -220 2160 -250 {}
N 2190 -200 2220 -200 {}
N 2250 -220 2250 -250 {}
N 90 -250 2340 -250 {}
N 140 170 140 120 {}
N 140 230 140 300 {}
N 400 170 400 120 {}
N 400 230 400 340 {}
N 660 170 660 40 {}
N 660 230 660 340 {}
N 920 170 920 60 {}
N 920 230 920 300 {}
N 1180 170 1180 80 {}
N 1180 230 1180 300 {}
N 1440 170 1440 80 {}
N 1440 230 1440 340 {}
N 1700 170 1700 100 {}
N 1700 230 1700 300 {}
N 1960 170 1960 100 {}
N 1960 230 1960 340 {}
N 2280 -200 2440 -200 {}
N 2440 -200 2440 40 {}
N 660 40 2440 40 {}
N 2370 -300 2480 -300 {}
N 2480 -300 2480 60 {}
N 920 60 2480 60 {}
N 2280 -600 2520 -600 {}
N 2520 -600 2520 80 {}
N 1180 80 2520 80 {}
N 2280 -700 2560 -700 {}
N 2560 -700 2560 100 {}
N 1700 100 2560 100 {}
N 80 300 1700 300 {}
N 80 340 1960 340 {}
N 80 520 2520 520 {}
N 80 900 2520 900 {}
N 160 600 160 720 {}
N 200 570 200 520 {}
N 200 630 200 690 {}
N 200 750 200 900 {}
N 320 600 320 720 {}
N 360 570 360 520 {}
N 360 630 360 690 {}
N 360 750 360 900 {}
N 100 660 160 660 {}
N 200 660 320 660 {}
N 360 660 440 660 {}
N 720 600 720 720 {}
N 760 570 760 520 {}
N 760 630 760 690 {}
N 760 750 760 900 {}
N 880 600 880 720 {}
N 920 570 920 520 {}
N 920 630 920 690 {}
N 920 750 920 900 {}
N 660 660 720 660 {}
N 760 660 880 660 {}
N 920 660 1000 660 {}
N 1140 550 1140 600 {}
N 1140 600 1140 720 {}
N 1340 600 1340 550 {}
N 1180 570 1180 520 {}
N 1380 570 1380 520 {}
N 1180 630 1180 690 {}
N 1380 630 1380 660 {}
N 1180 660 1380 660 {}
N 1380 660 1380 780 {}
N 1180 750 1180 800 {}
N 1180 860 1180 900 {}
N 1520 550 1520 600 {}
N 1520 600 1520 720 {}
N 1720 600 1720 550 {}
N 1560 570 1560 520 {}
N 1760 570 1760 520 {}
N 1560 630 1560 690 {}
N 1760 630 1760 660 {}
N 1560 660 1760 660 {}
N 1760 660 1760 780 {}
N 1560 750 1560 800 {}
N 1560 860 1560 900 {}
N 1900 550 1900 600 {}
N 1900 600 1900 720 {}
N 2100 600 2100 550 {}
N 1940 570 1940 520 {}
N 2140 570 2140 520 {}
N 1940 630 1940 690 {}
N 2140 630 2140 660 {}
N 1940 660 2140 660 {}
N 2140 660 2140 780 {}
N 1940 750 1940 800 {}
N 1940 860 1940 900 {}
N 2280 550 2280 600 {}
N 2280 600 2280 720 {}
N 2480 600 2480 550 {}
N 2320 570 2320 520 {}
N 2520 570 2520 520 {}
N 2320 630 2320 690 {}
N 2520 630 2520 660 {}
N 2320 660 2520 660 {}
N 2520 660 2520 780 {}
N 2320 750 2320 800 {}
N 2320 860 2320 900 {}
C {lab_pin.sym} 20 -700 0 0 {name=l1 lab=VDD}
C {lab_wire.sym} 150 -700 0 0 {name=l2 lab=ZA_1}
C {lab_wire.sym} 240 -700 0 0 {name=l3 lab=ZA_2}
C {lab_wire.sym} 330 -700 0 0 {name=l4 lab=ZA_3}
C {lab_wire.sym} 420 -700 0 0 {name=l5 lab=ZA_4}
C {lab_wire.sym} 510 -700 0 0 {name=l6 lab=ZA_5}
C {lab_wire.sym} 600 -700 0 0 {name=l7 lab=ZA_6}
C {lab_wire.sym} 690 -700 0 0 {name=l8 lab=ZA_7}
C {lab_wire.sym} 780 -700 0 0 {name=l9 lab=ZA_8}
C {lab_wire.sym} 870 -700 0 0 {name=l10 lab=ZA_9}
C {lab_wire.sym} 960 -700 0 0 {name=l11 lab=ZA_10}
C {lab_wire.sym} 1050 -700 0 0 {name=l12 lab=ZA_11}
C {lab_wire.sym} 1140 -700 0 0 {name=l13 lab=ZA_12}
C {lab_wire.sym} 1230 -700 0 0 {name=l14 lab=ZA_13}
C {lab_wire.sym} 1320 -700 0 0 {name=l15 lab=ZA_14}
C {lab_wire.sym} 1410 -700 0 0 {name=l16 lab=ZA_15}
C {lab_wire.sym} 1500 -700 0 0 {name=l17 lab=ZA_16}
C {lab_wire.sym} 1590 -700 0 0 {name=l18 lab=ZA_17}
C {lab_wire.sym} 1680 -700 0 0 {name=l19 lab=ZA_18}
C {lab_wire.sym} 1770 -700 0 0 {name=l20 lab=ZA_19}
C {lab_wire.sym} 1860 -700 0 0 {name=l21 lab=ZA_20}
C {lab_wire.sym} 1950 -700 0 0 {name=l22 lab=ZA_21}
C {lab_wire.sym} 2040 -700 0 0 {name=l23 lab=ZA_22}
C {lab_wire.sym} 2130 -700 0 0 {name=l24 lab=ZA_23}
C {lab_wire.sym} 2220 -700 0 0 {name=l25 lab=ZA_24}
C {lab_wire.sym} 120 -600 2 0 {name=l26 lab=ZB_1}
C {lab_wire.sym} 210 -600 2 0 {name=l27 lab=ZB_2}
C {lab_wire.sym} 300 -600 2 0 {name=l28 lab=ZB_3}
C {lab_wire.sym} 390 -600 2 0 {name=l29 lab=ZB_4}
C {lab_wire.sym} 480 -600 2 0 {name=l30 lab=ZB_5}
C {lab_wire.sym} 570 -600 2 0 {name=l31 lab=ZB_6}
C {lab_wire.sym} 660 -600 2 0 {name=l32 lab=ZB_7}
C {lab_wire.sym} 750 -600 2 0 {name=l33 lab=ZB_8}
C {lab_wire.sym} 840 -600 2 0 {name=l34 lab=ZB_9}
C {lab_wire.sym} 930 -600 2 0 {name=l35 lab=ZB_10}
C {lab_wire.sym} 1020 -600 2 0 {name=l36 lab=ZB_11}
C {lab_wire.sym} 1110 -600 2 0 {name=l37 lab=ZB_12}
C {lab_wire.sym} 1200 -600 2 0 {name=l38 lab=ZB_13}
C {lab_wire.sym} 1290 -600 2 0 {name=l39 lab=ZB_14}
C {lab_wire.sym} 1380 -600 2 0 {name=l40 lab=ZB_15}
C {lab_wire.sym} 1470 -600 2 0 {name=l41 lab=ZB_16}
C {lab_wire.sym} 1560 -600 2 0 {name=l42 lab=ZB_17}
C {lab_wire.sym} 1650 -600 2 0 {name=l43 lab=ZB_18}
C {lab_wire.sym} 1740 -600 2 0 {name=l44 lab=ZB_19}
C {lab_wire.sym} 1830 -600 2 0 {name=l45 lab=ZB_20}
C {lab_wire.sym} 1920 -600 2 0 {name=l46 lab=ZB_21}
C {lab_wire.sym} 2010 -600 2 0 {name=l47 lab=ZB_22}
C {lab_wire.sym} 2100 -600 2 0 {name=l48 lab=ZB_23}
C {lab_wire.sym} 2190 -600 2 0 {name=l49 lab=ZB_24}
C {lab_pin.sym} 90 -650 0 0 {name=l50 lab=VSS}
C {lab_wire.sym} 150 -300 0 0 {name=l51 lab=GS_1}
C {lab_wire.sym} 240 -300 0 0 {name=l52 lab=GS_2}
C {lab_wire.sym} 330 -300 0 0 {name=l53 lab=GS_3}
C {lab_wire.sym} 420 -300 0 0 {name=l54 lab=GS_4}
C {lab_wire.sym} 510 -300 0 0 {name=l55 lab=GS_5}
C {lab_wire.sym} 600 -300 0 0 {name=l56 lab=GS_6}
C {lab_wire.sym} 690 -300 0 0 {name=l57 lab=GS_7}
C {lab_wire.sym} 780 -300 0 0 {name=l58 lab=GS_8}
C {lab_wire.sym} 870 -300 0 0 {name=l59 lab=GS_9}
C {lab_wire.sym} 960 -300 0 0 {name=l60 lab=GS_10}
C {lab_wire.sym} 1050 -300 0 0 {name=l61 lab=GS_11}
C {lab_wire.sym} 1140 -300 0 0 {name=l62 lab=GS_12}
C {lab_wire.sym} 1230 -300 0 0 {name=l63 lab=GS_13}
C {lab_wire.sym} 1320 -300 0 0 {name=l64 lab=GS_14}
C {lab_wire.sym} 1410 -300 0 0 {name=l65 lab=GS_15}
C {lab_wire.sym} 1500 -300 0 0 {name=l66 lab=GS_16}
C {lab_wire.sym} 1590 -300 0 0 {name=l67 lab=GS_17}
C {lab_wire.sym} 1680 -300 0 0 {name=l68 lab=GS_18}
C {lab_wire.sym} 1770 -300 0 0 {name=l69 lab=GS_19}
C {lab_wire.sym} 1860 -300 0 0 {name=l70 lab=GS_20}
C {lab_wire.sym} 1950 -300 0 0 {name=l71 lab=GS_21}
C {lab_wire.sym} 2040 -300 0 0 {name=l72 lab=GS_22}
C {lab_wire.sym} 2130 -300 0 0 {name=l73 lab=GS_23}
C {lab_wire.sym} 2220 -300 0 0 {name=l74 lab=GS_24}
C {lab_wire.sym} 2310 -300 0 0 {name=l75 lab=GS_25}
C {lab_wire.sym} 120 -200 2 0 {name=l76 lab=GR_1}
C {lab_wire.sym} 210 -200 2 0 {name=l77 lab=GR_2}
C {lab_wire.sym} 300 -200 2 0 {name=l78 lab=GR_3}
C {lab_wire.sym} 390 -200 2 0 {name=l79 lab=GR_4}
C {lab_wire.sym} 480 -200 2 0 {name=l80 lab=GR_5}
C {lab_wire.sym} 570 -200 2 0 {name=l81 lab=GR_6}
C {lab_wire.sym} 660 -200 2 0 {name=l82 lab=GR_7}
C {lab_wire.sym} 750 -200 2 0 {name=l83 lab=GR_8}
C {lab_wire.sym} 840 -200 2 0 {name=l84 lab=GR_9}
C {lab_wire.sym} 930 -200 2 0 {name=l85 lab=GR_10}
C {lab_wire.sym} 1020 -200 2 0 {name=l86 lab=GR_11}
C {lab_wire.sym} 1110 -200 2 0 {name=l87 lab=GR_12}
C {lab_wire.sym} 1200 -200 2 0 {name=l88 lab=GR_13}
C {lab_wire.sym} 1290 -200 2 0 {name=l89 lab=GR_14}
C {lab_wire.sym} 1380 -200 2 0 {name=l90 lab=GR_15}
C {lab_wire.sym} 1470 -200 2 0 {name=l91 lab=GR_16}
C {lab_wire.sym} 1560 -200 2 0 {name=l92 lab=GR_17}
C {lab_wire.sym} 1650 -200 2 0 {name=l93 lab=GR_18}
C {lab_wire.sym} 1740 -200 2 0 {name=l94 lab=GR_19}
C {lab_wire.sym} 1830 -200 2 0 {name=l95 lab=GR_20}
C {lab_wire.sym} 1920 -200 2 0 {name=l96 lab=GR_21}
C {lab_wire.sym} 2010 -200 2 0 {name=l97 lab=GR_22}
C {lab_wire.sym} 2100 -200 2 0 {name=l98 lab=GR_23}
C {lab_wire.sym} 2190 -200 2 0 {name=l99 lab=GR_24}
C {lab_pin.sym} 90 -250 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 100 200 0 0 {name=l101 lab=SEL_EXT_N}
C {lab_pin.sym} 140 120 0 0 {name=l102 lab=SENSE}
C {lab_pin.sym} 360 200 0 0 {name=l103 lab=SEL_EXT_N}
C {lab_pin.sym} 400 120 0 0 {name=l104 lab=REF}
C {lab_pin.sym} 620 200 0 0 {name=l105 lab=SEL_GAIN_N}
C {lab_pin.sym} 880 200 0 0 {name=l106 lab=SEL_GAIN_N}
C {lab_pin.sym} 1140 200 0 0 {name=l107 lab=SEL_CROSS_N}
C {lab_pin.sym} 1400 200 0 0 {name=l108 lab=SEL_ZERO_N}
C {lab_pin.sym} 1660 200 0 0 {name=l109 lab=SEL_ZERO_N}
C {lab_pin.sym} 1920 200 0 0 {name=l110 lab=SEL_CROSS_N}
C {lab_wire.sym} 2400 40 0 0 {name=l111 lab=GR}
C {lab_wire.sym} 2440 60 0 0 {name=l112 lab=GS}
C {lab_wire.sym} 2480 80 0 0 {name=l113 lab=ZB}
C {lab_wire.sym} 2520 100 0 0 {name=l114 lab=ZA}
C {lab_pin.sym} 80 300 0 0 {name=l115 lab=XS}
C {lab_pin.sym} 80 340 0 0 {name=l116 lab=XR}
C {lab_pin.sym} 80 520 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 80 900 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 100 660 0 0 {name=l119 lab=TEST_ZERO}
C {lab_wire.sym} 300 660 0 0 {name=l120 lab=ZERO_N}
C {lab_pin.sym} 440 660 0 1 {name=l121 lab=ZERO_B}
C {lab_pin.sym} 660 660 0 0 {name=l122 lab=TEST_GAIN}
C {lab_wire.sym} 860 660 0 0 {name=l123 lab=GAIN_N}
C {lab_pin.sym} 1000 660 0 1 {name=l124 lab=GAIN_B}
C {lab_pin.sym} 1140 550 0 0 {name=l125 lab=ZERO_N}
C {lab_pin.sym} 1340 550 0 0 {name=l126 lab=GAIN_N}
C {lab_pin.sym} 1140 830 0 0 {name=l127 lab=GAIN_N}
C {lab_pin.sym} 1380 780 0 1 {name=l128 lab=SEL_EXT_N}
C {lab_pin.sym} 1180 775 0 1 {name=l129 lab=SEL_EXT_M}
C {lab_pin.sym} 1520 550 0 0 {name=l130 lab=ZERO_B}
C {lab_pin.sym} 1720 550 0 0 {name=l131 lab=GAIN_N}
C {lab_pin.sym} 1520 830 0 0 {name=l132 lab=GAIN_N}
C {lab_pin.sym} 1760 780 0 1 {name=l133 lab=SEL_ZERO_N}
C {lab_pin.sym} 1560 775 0 1 {name=l134 lab=SEL_ZERO_M}
C {lab_pin.sym} 1900 550 0 0 {name=l135 lab=ZERO_B}
C {lab_pin.sym} 2100 550 0 0 {name=l136 lab=GAIN_B}
C {lab_pin.sym} 1900 830 0 0 {name=l137 lab=GAIN_B}
C {lab_pin.sym} 2140 780 0 1 {name=l138 lab=SEL_CROSS_N}
C {lab_pin.sym} 1940 775 0 1 {name=l139 lab=SEL_CROSS_M}
C {lab_pin.sym} 2280 550 0 0 {name=l140 lab=ZERO_N}
C {lab_pin.sym} 2480 550 0 0 {name=l141 lab=GAIN_B}
C {lab_pin.sym} 2280 830 0 0 {name=l142 lab=GAIN_B}
C {lab_pin.sym} 2520 780 0 1 {name=l143 lab=SEL_GAIN_N}
C {lab_pin.sym} 2320 775 0 1 {name=l144 lab=SEL_GAIN_M}
