v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=SENSE}
C {iopin.sym} -400 120 0 0 {name=p4 lab=REF}
C {iopin.sym} -400 160 0 0 {name=p5 lab=XS}
C {iopin.sym} -400 200 0 0 {name=p6 lab=XR}
C {ipin.sym} -400 240 0 0 {name=p7 lab=TEST_ZERO}
C {ipin.sym} -400 280 0 0 {name=p8 lab=TEST_GAIN}
C {sky130_fd_pr/res_high_po.sym} 200 -2700 0 0 {name=RZA1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2730 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 200 -2670 0 0 {name=l2 lab=ZA_1}
C {lab_pin.sym} 180 -2700 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -2600 0 0 {name=RZA2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2630 0 0 {name=l4 lab=ZA_1}
C {lab_pin.sym} 200 -2570 0 0 {name=l5 lab=ZA_2}
C {lab_pin.sym} 180 -2600 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -2500 0 0 {name=RZA3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2530 0 0 {name=l7 lab=ZA_2}
C {lab_pin.sym} 200 -2470 0 0 {name=l8 lab=ZA_3}
C {lab_pin.sym} 180 -2500 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -2400 0 0 {name=RZA4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2430 0 0 {name=l10 lab=ZA_3}
C {lab_pin.sym} 200 -2370 0 0 {name=l11 lab=ZA_4}
C {lab_pin.sym} 180 -2400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -2300 0 0 {name=RZA5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2330 0 0 {name=l13 lab=ZA_4}
C {lab_pin.sym} 200 -2270 0 0 {name=l14 lab=ZA_5}
C {lab_pin.sym} 180 -2300 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -2200 0 0 {name=RZA6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2230 0 0 {name=l16 lab=ZA_5}
C {lab_pin.sym} 200 -2170 0 0 {name=l17 lab=ZA_6}
C {lab_pin.sym} 180 -2200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -2100 0 0 {name=RZA7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2130 0 0 {name=l19 lab=ZA_6}
C {lab_pin.sym} 200 -2070 0 0 {name=l20 lab=ZA_7}
C {lab_pin.sym} 180 -2100 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -2000 0 0 {name=RZA8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -2030 0 0 {name=l22 lab=ZA_7}
C {lab_pin.sym} 200 -1970 0 0 {name=l23 lab=ZA_8}
C {lab_pin.sym} 180 -2000 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1900 0 0 {name=RZA9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1930 0 0 {name=l25 lab=ZA_8}
C {lab_pin.sym} 200 -1870 0 0 {name=l26 lab=ZA_9}
C {lab_pin.sym} 180 -1900 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1800 0 0 {name=RZA10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1830 0 0 {name=l28 lab=ZA_9}
C {lab_pin.sym} 200 -1770 0 0 {name=l29 lab=ZA_10}
C {lab_pin.sym} 180 -1800 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1700 0 0 {name=RZA11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1730 0 0 {name=l31 lab=ZA_10}
C {lab_pin.sym} 200 -1670 0 0 {name=l32 lab=ZA_11}
C {lab_pin.sym} 180 -1700 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1600 0 0 {name=RZA12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1630 0 0 {name=l34 lab=ZA_11}
C {lab_pin.sym} 200 -1570 0 0 {name=l35 lab=ZA_12}
C {lab_pin.sym} 180 -1600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1500 0 0 {name=RZA13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1530 0 0 {name=l37 lab=ZA_12}
C {lab_pin.sym} 200 -1470 0 0 {name=l38 lab=ZA_13}
C {lab_pin.sym} 180 -1500 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1400 0 0 {name=RZA14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1430 0 0 {name=l40 lab=ZA_13}
C {lab_pin.sym} 200 -1370 0 0 {name=l41 lab=ZA_14}
C {lab_pin.sym} 180 -1400 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1300 0 0 {name=RZA15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1330 0 0 {name=l43 lab=ZA_14}
C {lab_pin.sym} 200 -1270 0 0 {name=l44 lab=ZA_15}
C {lab_pin.sym} 180 -1300 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1200 0 0 {name=RZA16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1230 0 0 {name=l46 lab=ZA_15}
C {lab_pin.sym} 200 -1170 0 0 {name=l47 lab=ZA_16}
C {lab_pin.sym} 180 -1200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1100 0 0 {name=RZA17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1130 0 0 {name=l49 lab=ZA_16}
C {lab_pin.sym} 200 -1070 0 0 {name=l50 lab=ZA_17}
C {lab_pin.sym} 180 -1100 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -1000 0 0 {name=RZA18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -1030 0 0 {name=l52 lab=ZA_17}
C {lab_pin.sym} 200 -970 0 0 {name=l53 lab=ZA_18}
C {lab_pin.sym} 180 -1000 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -900 0 0 {name=RZA19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -930 0 0 {name=l55 lab=ZA_18}
C {lab_pin.sym} 200 -870 0 0 {name=l56 lab=ZA_19}
C {lab_pin.sym} 180 -900 0 0 {name=l57 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -800 0 0 {name=RZA20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -830 0 0 {name=l58 lab=ZA_19}
C {lab_pin.sym} 200 -770 0 0 {name=l59 lab=ZA_20}
C {lab_pin.sym} 180 -800 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -700 0 0 {name=RZA21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -730 0 0 {name=l61 lab=ZA_20}
C {lab_pin.sym} 200 -670 0 0 {name=l62 lab=ZA_21}
C {lab_pin.sym} 180 -700 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -600 0 0 {name=RZA22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -630 0 0 {name=l64 lab=ZA_21}
C {lab_pin.sym} 200 -570 0 0 {name=l65 lab=ZA_22}
C {lab_pin.sym} 180 -600 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=RZA23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -530 0 0 {name=l67 lab=ZA_22}
C {lab_pin.sym} 200 -470 0 0 {name=l68 lab=ZA_23}
C {lab_pin.sym} 180 -500 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=RZA24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 0 {name=l70 lab=ZA_23}
C {lab_pin.sym} 200 -370 0 0 {name=l71 lab=ZA_24}
C {lab_pin.sym} 180 -400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=RZA25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 0 {name=l73 lab=ZA_24}
C {lab_pin.sym} 200 -270 0 0 {name=l74 lab=ZA}
C {lab_pin.sym} 180 -300 0 0 {name=l75 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2700 0 0 {name=RZB1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2730 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 400 -2670 0 0 {name=l77 lab=ZB_1}
C {lab_pin.sym} 380 -2700 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2600 0 0 {name=RZB2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2630 0 0 {name=l79 lab=ZB_1}
C {lab_pin.sym} 400 -2570 0 0 {name=l80 lab=ZB_2}
C {lab_pin.sym} 380 -2600 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2500 0 0 {name=RZB3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2530 0 0 {name=l82 lab=ZB_2}
C {lab_pin.sym} 400 -2470 0 0 {name=l83 lab=ZB_3}
C {lab_pin.sym} 380 -2500 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2400 0 0 {name=RZB4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2430 0 0 {name=l85 lab=ZB_3}
C {lab_pin.sym} 400 -2370 0 0 {name=l86 lab=ZB_4}
C {lab_pin.sym} 380 -2400 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2300 0 0 {name=RZB5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2330 0 0 {name=l88 lab=ZB_4}
C {lab_pin.sym} 400 -2270 0 0 {name=l89 lab=ZB_5}
C {lab_pin.sym} 380 -2300 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2200 0 0 {name=RZB6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2230 0 0 {name=l91 lab=ZB_5}
C {lab_pin.sym} 400 -2170 0 0 {name=l92 lab=ZB_6}
C {lab_pin.sym} 380 -2200 0 0 {name=l93 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2100 0 0 {name=RZB7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2130 0 0 {name=l94 lab=ZB_6}
C {lab_pin.sym} 400 -2070 0 0 {name=l95 lab=ZB_7}
C {lab_pin.sym} 380 -2100 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -2000 0 0 {name=RZB8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -2030 0 0 {name=l97 lab=ZB_7}
C {lab_pin.sym} 400 -1970 0 0 {name=l98 lab=ZB_8}
C {lab_pin.sym} 380 -2000 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1900 0 0 {name=RZB9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1930 0 0 {name=l100 lab=ZB_8}
C {lab_pin.sym} 400 -1870 0 0 {name=l101 lab=ZB_9}
C {lab_pin.sym} 380 -1900 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1800 0 0 {name=RZB10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1830 0 0 {name=l103 lab=ZB_9}
C {lab_pin.sym} 400 -1770 0 0 {name=l104 lab=ZB_10}
C {lab_pin.sym} 380 -1800 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1700 0 0 {name=RZB11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1730 0 0 {name=l106 lab=ZB_10}
C {lab_pin.sym} 400 -1670 0 0 {name=l107 lab=ZB_11}
C {lab_pin.sym} 380 -1700 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1600 0 0 {name=RZB12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1630 0 0 {name=l109 lab=ZB_11}
C {lab_pin.sym} 400 -1570 0 0 {name=l110 lab=ZB_12}
C {lab_pin.sym} 380 -1600 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1500 0 0 {name=RZB13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1530 0 0 {name=l112 lab=ZB_12}
C {lab_pin.sym} 400 -1470 0 0 {name=l113 lab=ZB_13}
C {lab_pin.sym} 380 -1500 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1400 0 0 {name=RZB14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1430 0 0 {name=l115 lab=ZB_13}
C {lab_pin.sym} 400 -1370 0 0 {name=l116 lab=ZB_14}
C {lab_pin.sym} 380 -1400 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1300 0 0 {name=RZB15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1330 0 0 {name=l118 lab=ZB_14}
C {lab_pin.sym} 400 -1270 0 0 {name=l119 lab=ZB_15}
C {lab_pin.sym} 380 -1300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1200 0 0 {name=RZB16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1230 0 0 {name=l121 lab=ZB_15}
C {lab_pin.sym} 400 -1170 0 0 {name=l122 lab=ZB_16}
C {lab_pin.sym} 380 -1200 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1100 0 0 {name=RZB17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1130 0 0 {name=l124 lab=ZB_16}
C {lab_pin.sym} 400 -1070 0 0 {name=l125 lab=ZB_17}
C {lab_pin.sym} 380 -1100 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -1000 0 0 {name=RZB18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1030 0 0 {name=l127 lab=ZB_17}
C {lab_pin.sym} 400 -970 0 0 {name=l128 lab=ZB_18}
C {lab_pin.sym} 380 -1000 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -900 0 0 {name=RZB19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -930 0 0 {name=l130 lab=ZB_18}
C {lab_pin.sym} 400 -870 0 0 {name=l131 lab=ZB_19}
C {lab_pin.sym} 380 -900 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -800 0 0 {name=RZB20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -830 0 0 {name=l133 lab=ZB_19}
C {lab_pin.sym} 400 -770 0 0 {name=l134 lab=ZB_20}
C {lab_pin.sym} 380 -800 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -700 0 0 {name=RZB21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -730 0 0 {name=l136 lab=ZB_20}
C {lab_pin.sym} 400 -670 0 0 {name=l137 lab=ZB_21}
C {lab_pin.sym} 380 -700 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -600 0 0 {name=RZB22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -630 0 0 {name=l139 lab=ZB_21}
C {lab_pin.sym} 400 -570 0 0 {name=l140 lab=ZB_22}
C {lab_pin.sym} 380 -600 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -500 0 0 {name=RZB23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 0 {name=l142 lab=ZB_22}
C {lab_pin.sym} 400 -470 0 0 {name=l143 lab=ZB_23}
C {lab_pin.sym} 380 -500 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=RZB24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -430 0 0 {name=l145 lab=ZB_23}
C {lab_pin.sym} 400 -370 0 0 {name=l146 lab=ZB_24}
C {lab_pin.sym} 380 -400 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=RZB25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l148 lab=ZB_24}
C {lab_pin.sym} 400 -270 0 0 {name=l149 lab=ZB}
C {lab_pin.sym} 380 -300 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2800 0 0 {name=RGS1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2830 0 0 {name=l151 lab=VDD}
C {lab_pin.sym} 600 -2770 0 0 {name=l152 lab=GS_1}
C {lab_pin.sym} 580 -2800 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2700 0 0 {name=RGS2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2730 0 0 {name=l154 lab=GS_1}
C {lab_pin.sym} 600 -2670 0 0 {name=l155 lab=GS_2}
C {lab_pin.sym} 580 -2700 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2600 0 0 {name=RGS3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2630 0 0 {name=l157 lab=GS_2}
C {lab_pin.sym} 600 -2570 0 0 {name=l158 lab=GS_3}
C {lab_pin.sym} 580 -2600 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2500 0 0 {name=RGS4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2530 0 0 {name=l160 lab=GS_3}
C {lab_pin.sym} 600 -2470 0 0 {name=l161 lab=GS_4}
C {lab_pin.sym} 580 -2500 0 0 {name=l162 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2400 0 0 {name=RGS5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2430 0 0 {name=l163 lab=GS_4}
C {lab_pin.sym} 600 -2370 0 0 {name=l164 lab=GS_5}
C {lab_pin.sym} 580 -2400 0 0 {name=l165 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2300 0 0 {name=RGS6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2330 0 0 {name=l166 lab=GS_5}
C {lab_pin.sym} 600 -2270 0 0 {name=l167 lab=GS_6}
C {lab_pin.sym} 580 -2300 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2200 0 0 {name=RGS7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2230 0 0 {name=l169 lab=GS_6}
C {lab_pin.sym} 600 -2170 0 0 {name=l170 lab=GS_7}
C {lab_pin.sym} 580 -2200 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2100 0 0 {name=RGS8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2130 0 0 {name=l172 lab=GS_7}
C {lab_pin.sym} 600 -2070 0 0 {name=l173 lab=GS_8}
C {lab_pin.sym} 580 -2100 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -2000 0 0 {name=RGS9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -2030 0 0 {name=l175 lab=GS_8}
C {lab_pin.sym} 600 -1970 0 0 {name=l176 lab=GS_9}
C {lab_pin.sym} 580 -2000 0 0 {name=l177 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1900 0 0 {name=RGS10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1930 0 0 {name=l178 lab=GS_9}
C {lab_pin.sym} 600 -1870 0 0 {name=l179 lab=GS_10}
C {lab_pin.sym} 580 -1900 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1800 0 0 {name=RGS11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1830 0 0 {name=l181 lab=GS_10}
C {lab_pin.sym} 600 -1770 0 0 {name=l182 lab=GS_11}
C {lab_pin.sym} 580 -1800 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1700 0 0 {name=RGS12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1730 0 0 {name=l184 lab=GS_11}
C {lab_pin.sym} 600 -1670 0 0 {name=l185 lab=GS_12}
C {lab_pin.sym} 580 -1700 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1600 0 0 {name=RGS13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1630 0 0 {name=l187 lab=GS_12}
C {lab_pin.sym} 600 -1570 0 0 {name=l188 lab=GS_13}
C {lab_pin.sym} 580 -1600 0 0 {name=l189 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1500 0 0 {name=RGS14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1530 0 0 {name=l190 lab=GS_13}
C {lab_pin.sym} 600 -1470 0 0 {name=l191 lab=GS_14}
C {lab_pin.sym} 580 -1500 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1400 0 0 {name=RGS15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1430 0 0 {name=l193 lab=GS_14}
C {lab_pin.sym} 600 -1370 0 0 {name=l194 lab=GS_15}
C {lab_pin.sym} 580 -1400 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1300 0 0 {name=RGS16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1330 0 0 {name=l196 lab=GS_15}
C {lab_pin.sym} 600 -1270 0 0 {name=l197 lab=GS_16}
C {lab_pin.sym} 580 -1300 0 0 {name=l198 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1200 0 0 {name=RGS17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1230 0 0 {name=l199 lab=GS_16}
C {lab_pin.sym} 600 -1170 0 0 {name=l200 lab=GS_17}
C {lab_pin.sym} 580 -1200 0 0 {name=l201 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1100 0 0 {name=RGS18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1130 0 0 {name=l202 lab=GS_17}
C {lab_pin.sym} 600 -1070 0 0 {name=l203 lab=GS_18}
C {lab_pin.sym} 580 -1100 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -1000 0 0 {name=RGS19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -1030 0 0 {name=l205 lab=GS_18}
C {lab_pin.sym} 600 -970 0 0 {name=l206 lab=GS_19}
C {lab_pin.sym} 580 -1000 0 0 {name=l207 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -900 0 0 {name=RGS20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -930 0 0 {name=l208 lab=GS_19}
C {lab_pin.sym} 600 -870 0 0 {name=l209 lab=GS_20}
C {lab_pin.sym} 580 -900 0 0 {name=l210 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -800 0 0 {name=RGS21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -830 0 0 {name=l211 lab=GS_20}
C {lab_pin.sym} 600 -770 0 0 {name=l212 lab=GS_21}
C {lab_pin.sym} 580 -800 0 0 {name=l213 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -700 0 0 {name=RGS22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -730 0 0 {name=l214 lab=GS_21}
C {lab_pin.sym} 600 -670 0 0 {name=l215 lab=GS_22}
C {lab_pin.sym} 580 -700 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -600 0 0 {name=RGS23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -630 0 0 {name=l217 lab=GS_22}
C {lab_pin.sym} 600 -570 0 0 {name=l218 lab=GS_23}
C {lab_pin.sym} 580 -600 0 0 {name=l219 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=RGS24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -530 0 0 {name=l220 lab=GS_23}
C {lab_pin.sym} 600 -470 0 0 {name=l221 lab=GS_24}
C {lab_pin.sym} 580 -500 0 0 {name=l222 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=RGS25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -430 0 0 {name=l223 lab=GS_24}
C {lab_pin.sym} 600 -370 0 0 {name=l224 lab=GS_25}
C {lab_pin.sym} 580 -400 0 0 {name=l225 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -300 0 0 {name=RGS26 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l226 lab=GS_25}
C {lab_pin.sym} 600 -270 0 0 {name=l227 lab=GS}
C {lab_pin.sym} 580 -300 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2700 0 0 {name=RGR1 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2730 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 800 -2670 0 0 {name=l230 lab=GR_1}
C {lab_pin.sym} 780 -2700 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2600 0 0 {name=RGR2 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2630 0 0 {name=l232 lab=GR_1}
C {lab_pin.sym} 800 -2570 0 0 {name=l233 lab=GR_2}
C {lab_pin.sym} 780 -2600 0 0 {name=l234 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2500 0 0 {name=RGR3 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2530 0 0 {name=l235 lab=GR_2}
C {lab_pin.sym} 800 -2470 0 0 {name=l236 lab=GR_3}
C {lab_pin.sym} 780 -2500 0 0 {name=l237 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2400 0 0 {name=RGR4 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2430 0 0 {name=l238 lab=GR_3}
C {lab_pin.sym} 800 -2370 0 0 {name=l239 lab=GR_4}
C {lab_pin.sym} 780 -2400 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2300 0 0 {name=RGR5 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2330 0 0 {name=l241 lab=GR_4}
C {lab_pin.sym} 800 -2270 0 0 {name=l242 lab=GR_5}
C {lab_pin.sym} 780 -2300 0 0 {name=l243 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2200 0 0 {name=RGR6 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2230 0 0 {name=l244 lab=GR_5}
C {lab_pin.sym} 800 -2170 0 0 {name=l245 lab=GR_6}
C {lab_pin.sym} 780 -2200 0 0 {name=l246 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2100 0 0 {name=RGR7 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2130 0 0 {name=l247 lab=GR_6}
C {lab_pin.sym} 800 -2070 0 0 {name=l248 lab=GR_7}
C {lab_pin.sym} 780 -2100 0 0 {name=l249 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -2000 0 0 {name=RGR8 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -2030 0 0 {name=l250 lab=GR_7}
C {lab_pin.sym} 800 -1970 0 0 {name=l251 lab=GR_8}
C {lab_pin.sym} 780 -2000 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1900 0 0 {name=RGR9 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1930 0 0 {name=l253 lab=GR_8}
C {lab_pin.sym} 800 -1870 0 0 {name=l254 lab=GR_9}
C {lab_pin.sym} 780 -1900 0 0 {name=l255 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1800 0 0 {name=RGR10 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1830 0 0 {name=l256 lab=GR_9}
C {lab_pin.sym} 800 -1770 0 0 {name=l257 lab=GR_10}
C {lab_pin.sym} 780 -1800 0 0 {name=l258 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1700 0 0 {name=RGR11 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1730 0 0 {name=l259 lab=GR_10}
C {lab_pin.sym} 800 -1670 0 0 {name=l260 lab=GR_11}
C {lab_pin.sym} 780 -1700 0 0 {name=l261 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1600 0 0 {name=RGR12 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1630 0 0 {name=l262 lab=GR_11}
C {lab_pin.sym} 800 -1570 0 0 {name=l263 lab=GR_12}
C {lab_pin.sym} 780 -1600 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1500 0 0 {name=RGR13 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1530 0 0 {name=l265 lab=GR_12}
C {lab_pin.sym} 800 -1470 0 0 {name=l266 lab=GR_13}
C {lab_pin.sym} 780 -1500 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1400 0 0 {name=RGR14 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1430 0 0 {name=l268 lab=GR_13}
C {lab_pin.sym} 800 -1370 0 0 {name=l269 lab=GR_14}
C {lab_pin.sym} 780 -1400 0 0 {name=l270 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1300 0 0 {name=RGR15 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1330 0 0 {name=l271 lab=GR_14}
C {lab_pin.sym} 800 -1270 0 0 {name=l272 lab=GR_15}
C {lab_pin.sym} 780 -1300 0 0 {name=l273 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1200 0 0 {name=RGR16 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1230 0 0 {name=l274 lab=GR_15}
C {lab_pin.sym} 800 -1170 0 0 {name=l275 lab=GR_16}
C {lab_pin.sym} 780 -1200 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1100 0 0 {name=RGR17 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1130 0 0 {name=l277 lab=GR_16}
C {lab_pin.sym} 800 -1070 0 0 {name=l278 lab=GR_17}
C {lab_pin.sym} 780 -1100 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -1000 0 0 {name=RGR18 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -1030 0 0 {name=l280 lab=GR_17}
C {lab_pin.sym} 800 -970 0 0 {name=l281 lab=GR_18}
C {lab_pin.sym} 780 -1000 0 0 {name=l282 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -900 0 0 {name=RGR19 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -930 0 0 {name=l283 lab=GR_18}
C {lab_pin.sym} 800 -870 0 0 {name=l284 lab=GR_19}
C {lab_pin.sym} 780 -900 0 0 {name=l285 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -800 0 0 {name=RGR20 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -830 0 0 {name=l286 lab=GR_19}
C {lab_pin.sym} 800 -770 0 0 {name=l287 lab=GR_20}
C {lab_pin.sym} 780 -800 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -700 0 0 {name=RGR21 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -730 0 0 {name=l289 lab=GR_20}
C {lab_pin.sym} 800 -670 0 0 {name=l290 lab=GR_21}
C {lab_pin.sym} 780 -700 0 0 {name=l291 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -600 0 0 {name=RGR22 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -630 0 0 {name=l292 lab=GR_21}
C {lab_pin.sym} 800 -570 0 0 {name=l293 lab=GR_22}
C {lab_pin.sym} 780 -600 0 0 {name=l294 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -500 0 0 {name=RGR23 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -530 0 0 {name=l295 lab=GR_22}
C {lab_pin.sym} 800 -470 0 0 {name=l296 lab=GR_23}
C {lab_pin.sym} 780 -500 0 0 {name=l297 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=RGR24 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -430 0 0 {name=l298 lab=GR_23}
C {lab_pin.sym} 800 -370 0 0 {name=l299 lab=GR_24}
C {lab_pin.sym} 780 -400 0 0 {name=l300 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=RGR25 W=5.73 L=12.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -330 0 0 {name=l301 lab=GR_24}
C {lab_pin.sym} 800 -270 0 0 {name=l302 lab=GR}
C {lab_pin.sym} 780 -300 0 0 {name=l303 lab=VSS}
T {units 5.73 x 12.8 um, about 800 ohm and 73 um2 each, so 1830 um2 a resistor} 200 -2950 0 0 0.2 0.2 {}
T {every unit is its own instance so that the pairs can be interleaved} 200 -2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MSENSE L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l304 lab=XS}
C {lab_pin.sym} 220 -30 0 1 {name=l305 lab=SENSE}
C {lab_pin.sym} 180 0 0 0 {name=l306 lab=SEL_EXT_N}
C {lab_pin.sym} 220 0 0 1 {name=l307 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=MREF L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l308 lab=XR}
C {lab_pin.sym} 380 -30 0 1 {name=l309 lab=REF}
C {lab_pin.sym} 340 0 0 0 {name=l310 lab=SEL_EXT_N}
C {lab_pin.sym} 380 0 0 1 {name=l311 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 0 0 0 {name=MZAS L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l312 lab=XS}
C {lab_pin.sym} 540 -30 0 1 {name=l313 lab=ZA}
C {lab_pin.sym} 500 0 0 0 {name=l314 lab=SEL_ZERO_N}
C {lab_pin.sym} 540 0 0 1 {name=l315 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 0 0 0 {name=MZBR L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l316 lab=XR}
C {lab_pin.sym} 700 -30 0 1 {name=l317 lab=ZB}
C {lab_pin.sym} 660 0 0 0 {name=l318 lab=SEL_ZERO_N}
C {lab_pin.sym} 700 0 0 1 {name=l319 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 0 0 0 {name=MZAR L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l320 lab=XR}
C {lab_pin.sym} 860 -30 0 1 {name=l321 lab=ZA}
C {lab_pin.sym} 820 0 0 0 {name=l322 lab=SEL_CROSS_N}
C {lab_pin.sym} 860 0 0 1 {name=l323 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MZBS L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l324 lab=XS}
C {lab_pin.sym} 1020 -30 0 1 {name=l325 lab=ZB}
C {lab_pin.sym} 980 0 0 0 {name=l326 lab=SEL_CROSS_N}
C {lab_pin.sym} 1020 0 0 1 {name=l327 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 0 0 0 {name=MGS L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l328 lab=XS}
C {lab_pin.sym} 1180 -30 0 1 {name=l329 lab=GS}
C {lab_pin.sym} 1140 0 0 0 {name=l330 lab=SEL_GAIN_N}
C {lab_pin.sym} 1180 0 0 1 {name=l331 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 0 0 0 {name=MGR L=0.18 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l332 lab=XR}
C {lab_pin.sym} 1340 -30 0 1 {name=l333 lab=GR}
C {lab_pin.sym} 1300 0 0 0 {name=l334 lab=SEL_GAIN_N}
C {lab_pin.sym} 1340 0 0 1 {name=l335 lab=VDD}
T {switches: 12.6 ohm at ss 1.6 V 0 C for the 20 ohm limit} 200 80 0 0 0.2 0.2 {}
T {hvt at 0.18 um keeps the off leakage near the junction floor, 0.07 nA a switch at ff 2.0 V 85 C} 200 100 0 0 0.2 0.2 {}
T {the four switches on XS or XR add about 3 pF there} 200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPIZN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l336 lab=ZERO_N}
C {lab_pin.sym} 220 270 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 180 300 0 0 {name=l338 lab=TEST_ZERO}
C {lab_pin.sym} 220 300 0 1 {name=l339 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNIZN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l340 lab=ZERO_N}
C {lab_pin.sym} 220 430 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l342 lab=TEST_ZERO}
C {lab_pin.sym} 220 400 0 1 {name=l343 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 300 0 0 {name=MPIZB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l344 lab=ZERO_B}
C {lab_pin.sym} 380 270 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 340 300 0 0 {name=l346 lab=ZERO_N}
C {lab_pin.sym} 380 300 0 1 {name=l347 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 400 0 0 {name=MNIZB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 1 {name=l348 lab=ZERO_B}
C {lab_pin.sym} 380 430 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 340 400 0 0 {name=l350 lab=ZERO_N}
C {lab_pin.sym} 380 400 0 1 {name=l351 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 300 0 0 {name=MPIGN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 330 0 1 {name=l352 lab=GAIN_N}
C {lab_pin.sym} 540 270 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 500 300 0 0 {name=l354 lab=TEST_GAIN}
C {lab_pin.sym} 540 300 0 1 {name=l355 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNIGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l356 lab=GAIN_N}
C {lab_pin.sym} 540 430 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 500 400 0 0 {name=l358 lab=TEST_GAIN}
C {lab_pin.sym} 540 400 0 1 {name=l359 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 680 300 0 0 {name=MPIGB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 330 0 1 {name=l360 lab=GAIN_B}
C {lab_pin.sym} 700 270 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 660 300 0 0 {name=l362 lab=GAIN_N}
C {lab_pin.sym} 700 300 0 1 {name=l363 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MNIGB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l364 lab=GAIN_B}
C {lab_pin.sym} 700 430 0 1 {name=l365 lab=VSS}
C {lab_pin.sym} 660 400 0 0 {name=l366 lab=GAIN_N}
C {lab_pin.sym} 700 400 0 1 {name=l367 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPSEL_EXT_NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l368 lab=SEL_EXT_N}
C {lab_pin.sym} 220 570 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 180 600 0 0 {name=l370 lab=ZERO_N}
C {lab_pin.sym} 220 600 0 1 {name=l371 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MPSEL_EXT_NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l372 lab=SEL_EXT_N}
C {lab_pin.sym} 380 570 0 1 {name=l373 lab=VDD}
C {lab_pin.sym} 340 600 0 0 {name=l374 lab=GAIN_N}
C {lab_pin.sym} 380 600 0 1 {name=l375 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNSEL_EXT_NA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l376 lab=SEL_EXT_N}
C {lab_pin.sym} 220 730 0 1 {name=l377 lab=SEL_EXT_M}
C {lab_pin.sym} 180 700 0 0 {name=l378 lab=ZERO_N}
C {lab_pin.sym} 220 700 0 1 {name=l379 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNSEL_EXT_NB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l380 lab=SEL_EXT_M}
C {lab_pin.sym} 220 830 0 1 {name=l381 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l382 lab=GAIN_N}
C {lab_pin.sym} 220 800 0 1 {name=l383 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MPSEL_ZERO_NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l384 lab=SEL_ZERO_N}
C {lab_pin.sym} 540 570 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 500 600 0 0 {name=l386 lab=ZERO_B}
C {lab_pin.sym} 540 600 0 1 {name=l387 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=MPSEL_ZERO_NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 630 0 1 {name=l388 lab=SEL_ZERO_N}
C {lab_pin.sym} 700 570 0 1 {name=l389 lab=VDD}
C {lab_pin.sym} 660 600 0 0 {name=l390 lab=GAIN_N}
C {lab_pin.sym} 700 600 0 1 {name=l391 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 700 0 0 {name=MNSEL_ZERO_NA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l392 lab=SEL_ZERO_N}
C {lab_pin.sym} 540 730 0 1 {name=l393 lab=SEL_ZERO_M}
C {lab_pin.sym} 500 700 0 0 {name=l394 lab=ZERO_B}
C {lab_pin.sym} 540 700 0 1 {name=l395 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MNSEL_ZERO_NB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l396 lab=SEL_ZERO_M}
C {lab_pin.sym} 540 830 0 1 {name=l397 lab=VSS}
C {lab_pin.sym} 500 800 0 0 {name=l398 lab=GAIN_N}
C {lab_pin.sym} 540 800 0 1 {name=l399 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=MPSEL_CROSS_NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l400 lab=SEL_CROSS_N}
C {lab_pin.sym} 860 570 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l402 lab=ZERO_B}
C {lab_pin.sym} 860 600 0 1 {name=l403 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPSEL_CROSS_NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l404 lab=SEL_CROSS_N}
C {lab_pin.sym} 1020 570 0 1 {name=l405 lab=VDD}
C {lab_pin.sym} 980 600 0 0 {name=l406 lab=GAIN_B}
C {lab_pin.sym} 1020 600 0 1 {name=l407 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 700 0 0 {name=MNSEL_CROSS_NA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l408 lab=SEL_CROSS_N}
C {lab_pin.sym} 860 730 0 1 {name=l409 lab=SEL_CROSS_M}
C {lab_pin.sym} 820 700 0 0 {name=l410 lab=ZERO_B}
C {lab_pin.sym} 860 700 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MNSEL_CROSS_NB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l412 lab=SEL_CROSS_M}
C {lab_pin.sym} 860 830 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l414 lab=GAIN_B}
C {lab_pin.sym} 860 800 0 1 {name=l415 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 600 0 0 {name=MPSEL_GAIN_NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 630 0 1 {name=l416 lab=SEL_GAIN_N}
C {lab_pin.sym} 1180 570 0 1 {name=l417 lab=VDD}
C {lab_pin.sym} 1140 600 0 0 {name=l418 lab=ZERO_N}
C {lab_pin.sym} 1180 600 0 1 {name=l419 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1320 600 0 0 {name=MPSEL_GAIN_NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 630 0 1 {name=l420 lab=SEL_GAIN_N}
C {lab_pin.sym} 1340 570 0 1 {name=l421 lab=VDD}
C {lab_pin.sym} 1300 600 0 0 {name=l422 lab=GAIN_B}
C {lab_pin.sym} 1340 600 0 1 {name=l423 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 700 0 0 {name=MNSEL_GAIN_NA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 670 0 1 {name=l424 lab=SEL_GAIN_N}
C {lab_pin.sym} 1180 730 0 1 {name=l425 lab=SEL_GAIN_M}
C {lab_pin.sym} 1140 700 0 0 {name=l426 lab=ZERO_N}
C {lab_pin.sym} 1180 700 0 1 {name=l427 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 800 0 0 {name=MNSEL_GAIN_NB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 770 0 1 {name=l428 lab=SEL_GAIN_M}
C {lab_pin.sym} 1180 830 0 1 {name=l429 lab=VSS}
C {lab_pin.sym} 1140 800 0 0 {name=l430 lab=GAIN_B}
C {lab_pin.sym} 1180 800 0 1 {name=l431 lab=VSS}
T {decode gates at minimum size, they only hold static levels} 200 850 0 0 0.2 0.2 {}
T {TEST_ZERO  TEST_GAIN  selected} 200 880 0 0 0.2 0.2 {}
T {    0          0      SENSE to XS, REF to XR} 200 900 0 0 0.2 0.2 {}
T {    1          0      ZA to XS, ZB to XR} 200 920 0 0 0.2 0.2 {}
T {    1          1      ZA to XR, ZB to XS} 200 940 0 0 0.2 0.2 {}
T {    0          1      GS to XS, GR to XR} 200 960 0 0 0.2 0.2 {}
