Woomet channel: supply current at x = -5%, sensor excitation included
.include "$ROOT/spice/woomet_channel.spice"

.param x=-0.05

* SUPPLY AND SENSOR
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 10
rsensor vdd sense {20k*(1+x)} tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p

* BIAS CURRENT FROM THE SAME SUPPLY
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* CLOCK FROM ITS OWN SOURCE
vclock clock_source 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclock clock_source clk 50

* RESET, EXTERNAL SENSOR SELECTED
vrst rst_source 0 pwl(0 0 5u {vdd} 30.1u {vdd} 30.105u 0)
rrst rst_source rst 1k
vtest test_source 0 0
rtest_zero test_source test_zero 1k
rtest_gain test_source test_gain 1k

* CHANNEL
xchannel vdd 0 sense ref ibias clk rst test_zero test_gain bit
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 valid
+ woomet_channel

* The operating point is taken from a transient, 64 cycles after 40 us of settling, because a
* failed operating point would leave the latches metastable without a word.
* A long transient runs at reltol = 1e-3 and abstol = 1e-11 with KLU, about 0.9 s of CPU a cycle
* against 1.2 s at the project's 1e-4. The 2 ns step limit keeps the latches from jumping state.
.option reltol=1e-3 abstol=1e-11 klu
.tran 50n 104u 0 2n

.control
set num_threads=1
save i(vsupply)
run
meas tran supply_average avg i(vsupply) from=40u to=104u
let idd = -supply_average * 1e6
echo "idd = $&idd"
.endc
.end
