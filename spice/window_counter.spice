.subckt window_counter_ana VDD VSS CLK RST BIT TEST_ZERO TEST_GAIN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 CODE11
+ CODE12 CODE13 CODE14 VALID SWAP

* INPUT BRIDGES
* One threshold at 0.8 V, with no unknown band between in_low and in_high,
* because a pass through an unknown level would give Icarus two clock edges.
abridge_in [%vd(CLK VSS) %vd(RST VSS) %vd(BIT VSS) %vd(TEST_ZERO VSS) %vd(TEST_GAIN VSS)]
+ [dclk drst dbit dzero dgain] window_counter_adc
.model window_counter_adc adc_bridge in_low=0.8 in_high=0.8 rise_delay=10p fall_delay=10p

* COUNTER
acounter [dclk drst dbit dzero dgain]
+ [dcode14 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5
+ dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dswap] window_counter_logic
.model window_counter_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/window_counter_w256.vvp"]

* OBSERVATION OUTPUTS
abridge_out [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8
+ dcode9 dcode10 dcode11 dcode12 dcode13 dcode14 dvalid]
+ [%vd(CODE0 VSS) %vd(CODE1 VSS) %vd(CODE2 VSS) %vd(CODE3 VSS) %vd(CODE4 VSS)
+ %vd(CODE5 VSS) %vd(CODE6 VSS) %vd(CODE7 VSS) %vd(CODE8 VSS) %vd(CODE9 VSS)
+ %vd(CODE10 VSS) %vd(CODE11 VSS) %vd(CODE12 VSS) %vd(CODE13 VSS) %vd(CODE14 VSS)
+ %vd(VALID VSS)] window_counter_dac
.model window_counter_dac dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=1n t_fall=1n

* SWAP DRIVE
* SWAP swings the full supply because it drives switch gates in the core.
abridge_swap [dswap] [%vd(SWAP VSS)] window_counter_swap_dac
.model window_counter_swap_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

.ends window_counter_ana
