Woomet channel: one segment from reset
.include "$ROOT/spice/woomet_channel.spice"

.param x=0
.param test_zero=0
.param test_gain=0
.param cycles=256
.param ripple=0
.param release=30u
.param stop={release+cycles*1u+0.5u}

* SUPPLY WITH ITS DISTURBANCE
* With ripple = 1, 50 mV p-p at 100 kHz and a 20 mV step at each CLK edge ride on VDD.
vsupply supply_clean 0 pwl(0 0 5u {vdd})
vripple supply_ripple supply_clean sin(0 {25m*ripple} 100k)
vstep supply_step supply_ripple pulse(0 {20m*ripple} 0 5n 5n 495n 1u)
rsupply supply_step vdd 10

* VDD PROBE
* The channel's own current spikes put up to 6 mV of sub-ns edges on VDD behind the 10 ohm. The
* ripple check reads VDD through a 100 ns filter, which keeps them out and passes the disturbance.
eprobe vdd_probe_in 0 vdd 0 1
rprobe vdd_probe_in vdd_probe 1k
cprobe vdd_probe 0 100p

* SENSOR
rsensor vdd sense {20k*(1+x)} tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p

* BIAS CURRENT
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclock clock_source clk 50

* RESET AND TEST MODE
* The reset covers the supply ramp and the start-up of the bias bank. RST falls 50 ns after a CLK
* rise, once PHI1 and the retiming are over, so the first packet starts with the cycle.
vrst rst_source 0 pwl(0 0 5u {vdd} {release+50n} {vdd} {release+55n} 0)
rrst rst_source rst 1k
vtest_zero test_zero_source 0 pwl(0 0 5u {vdd*test_zero})
rtest_zero test_zero_source test_zero 1k
vtest_gain test_gain_source 0 pwl(0 0 5u {vdd*test_gain})
rtest_gain test_gain_source test_gain 1k

* CHANNEL
xchannel vdd 0 sense ref ibias clk rst test_zero test_gain bit
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 valid
+ woomet_channel

* CONDITIONS FOR THE REPORT
vcycles cycles_value 0 {cycles}
vrelease release_value 0 {release}
vx x_value 0 {x}
btemperature temperature_value 0 v=temper

.option klu
.tran 50n {stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(vdd) v(xchannel.int) v(xchannel.vref) v(valid) i(vsupply)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
+ v(sense) v(ref) v(test_zero) v(test_gain) @rsensor[i] @rreference[i] @rbias_out[i] @ibias[current] v(vdd_probe)
+ v(cycles_value) v(release_value) v(x_value) v(temperature_value)
run

* Every echo reads a vector of its own, because a failed let or meas keeps the old value and the
* echo would then print another line's number.

* CONDITIONS AS SIMULATED
let echo_x = v(x_value)[0]
echo "condition x: $&echo_x"
let echo_cycles = v(cycles_value)[0]
echo "condition cycles: $&echo_cycles"
let echo_release = v(release_value)[0]
echo "condition release: $&echo_release"
let echo_temperature = v(temperature_value)[0]
echo "condition temperature: $&echo_temperature"
let echo_supply = v(vdd)[length(v(vdd)) - 1]
echo "condition supply: $&echo_supply"

* WINDOW
let window_start = v(release_value)[0] + 1u
let window_end = window_start + (v(cycles_value)[0] - 1) * 1u

* SUPPLY CURRENT AND THE EXCITATION IT INCLUDES
meas tran supply_average avg i(vsupply) from=$&window_start to=$&window_end
let echo_idd = -supply_average * 1e6
echo "condition idd: $&echo_idd"
meas tran sensor_average avg @rsensor[i] from=$&window_start to=$&window_end
let echo_sensor_current = sensor_average * 1e6
echo "condition sensor_current: $&echo_sensor_current"
meas tran reference_average avg @rreference[i] from=$&window_start to=$&window_end
let echo_reference_current = reference_average * 1e6
echo "condition reference_current: $&echo_reference_current"
meas tran bias_source_average avg @ibias[current] from=$&window_start to=$&window_end
meas tran bias_leak_average avg @rbias_out[i] from=$&window_start to=$&window_end
let echo_bias_current = (bias_source_average + bias_leak_average) * 1e6
echo "condition bias_current: $&echo_bias_current"

* SENSOR AND REFERENCE AS SIMULATED
* The resistor's own resistance parameter leaves out tc1, so each is its mean drop over its mean current.
let sensor_drop = v(vdd) - v(sense)
meas tran sensor_drop_average avg sensor_drop from=$&window_start to=$&window_end
let echo_sensor_resistance = sensor_drop_average / sensor_average
echo "condition sensor_resistance: $&echo_sensor_resistance"
let reference_drop = v(vdd) - v(ref)
meas tran reference_drop_average avg reference_drop from=$&window_start to=$&window_end
let echo_reference_resistance = reference_drop_average / reference_average
echo "condition reference_resistance: $&echo_reference_resistance"

* TEST PINS AND SUPPLY RIPPLE OVER THE WINDOW
meas tran test_zero_low min v(test_zero) from=$&window_start to=$&window_end
echo "condition test_zero_low: $&test_zero_low"
meas tran test_zero_high max v(test_zero) from=$&window_start to=$&window_end
echo "condition test_zero_high: $&test_zero_high"
meas tran test_gain_low min v(test_gain) from=$&window_start to=$&window_end
echo "condition test_gain_low: $&test_gain_low"
meas tran test_gain_high max v(test_gain) from=$&window_start to=$&window_end
echo "condition test_gain_high: $&test_gain_high"
meas tran supply_swing pp v(vdd_probe) from=$&window_start to=$&window_end
let echo_ripple = supply_swing * 1e3
echo "condition ripple_mv: $&echo_ripple"

* WINDOW CODE
* VALID lasts one period and CODE holds until the next strobe, so the bits are read 0.3 us in.
meas tran strobe when v(valid)=0.5 rise=1
echo "condition strobe: $&strobe"
let code_time = strobe + 0.3u
let code_index = 0
while code_index < 15
  meas tran code_level$&code_index find v(code$&code_index) at=$&code_time
  let code_index = code_index + 1
end
echo "window: $&code_level0 $&code_level1 $&code_level2 $&code_level3 $&code_level4 $&code_level5 $&code_level6 $&code_level7 $&code_level8 $&code_level9 $&code_level10 $&code_level11 $&code_level12 $&code_level13 $&code_level14"

wrdata segment.txt v(clk) v(bit) v(vdd) v(xchannel.int) v(xchannel.vref)
.endc
.end
