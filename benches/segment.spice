Woomet channel: one segment from reset
.include "$ROOT/spice/woomet_channel.spice"

.param x=0
.param test_zero=0
.param test_gain=0
.param cycles=256
.param ripple=0
.param release=46u
.param stop={release+cycles*1u+0.5u}

* SUPPLY WITH ITS DISTURBANCE
* With ripple = 1, 50 mV p-p at 100 kHz and a 20 mV step at each CLK edge ride on VDD.
vsupply supply_clean 0 pwl(0 0 5u {vdd})
vripple supply_ripple supply_clean sin(0 {25m*ripple} 100k)
vstep supply_step supply_ripple pulse(0 {20m*ripple} 0 5n 5n 495n 1u)
rsupply supply_step vdd 10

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
+ v(cycles_value) v(release_value) v(x_value) v(temperature_value)
run

let value = v(x_value)[0]
echo "condition x: $&value"
let value = v(cycles_value)[0]
echo "condition cycles: $&value"
let value = v(release_value)[0]
echo "condition release: $&value"
let value = v(temperature_value)[0]
echo "condition temperature: $&value"
let value = v(vdd)[length(v(vdd)) - 1]
echo "condition supply: $&value"

* SUPPLY CURRENT OVER THE WINDOW
* It includes the sensor and reference excitation and IBIAS, which all hang from VDD.
let window_start = v(release_value)[0] + 1u
let window_end = window_start + (v(cycles_value)[0] - 1) * 1u
meas tran supply_average avg i(vsupply) from=$&window_start to=$&window_end
let value = -supply_average * 1e6
echo "condition idd: $&value"

* WINDOW CODE
* VALID lasts one period and CODE holds until the next strobe, so the bits are read 0.3 us in.
meas tran strobe when v(valid)=0.5 rise=1
let tread = strobe + 0.3u
let bitn = 0
let levels = vector(15)
while bitn < 15
  meas tran level find v(code$&bitn) at=$&tread
  let levels[bitn] = level
  let bitn = bitn + 1
end
echo "window: $&levels"

wrdata segment.txt v(clk) v(bit) v(vdd) v(xchannel.int) v(xchannel.vref)
.endc
.end
