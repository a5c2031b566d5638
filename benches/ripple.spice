Woomet channel: count shift under supply ripple and clock-edge steps
.include "$ROOT/spice/woomet_channel.spice"

.param cycles=1024
.param segment={cycles+10}
.param start=40u
.param x=0.05

* SUPPLY WITH DISTURBANCE
* Both disturbances start with the second segment, so the first one is the clean reference.
vsupply supply_clean 0 pwl(0 0 5u {vdd})
vripple supply_ripple supply_clean sin(0 25m 100k {start+segment*1u})
vstep supply_step supply_ripple pulse(0 20m {start+segment*1u} 5n 5n 495n 1u)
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

* RESET, EXTERNAL SENSOR SELECTED
* The first reset covers the supply ramp and the start-up of the bias bank.
vrst rst_source 0 pwl(0 0 5u {vdd} {start+6.1u} {vdd} {start+6.105u} 0
+ {start+segment*1u} 0 {start+segment*1u+5n} {vdd} {start+segment*1u+6.1u} {vdd}
+ {start+segment*1u+6.105u} 0)
rrst rst_source rst 1k
vtest test_source 0 0
rtest_zero test_source test_zero 1k
rtest_gain test_source test_gain 1k

* CHANNEL
xchannel vdd 0 sense ref ibias clk rst test_zero test_gain bit
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 valid
+ woomet_channel

* RUN LENGTH AND SENSOR FOR THE REPORT
vcycles cycles_value 0 {cycles}
vstart start_value 0 {start}
vx x_value 0 {x}

* A long transient runs at reltol = 1e-3 and abstol = 1e-11 with KLU, about 0.9 s of CPU a cycle
* against 1.2 s at the project's 1e-4. The 2 ns step limit keeps the latches from jumping state.
.option reltol=1e-3 abstol=1e-11 klu
.tran 50n {start+2*segment*1u} 0 2n

.control
set num_threads=1
save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(code10) v(code11) v(code12) v(code13) v(code14)
+ v(xchannel.int) v(xchannel.vref) v(vdd) v(cycles_value) v(start_value) v(x_value)
run

let ncycles = v(cycles_value)[0]
let tfirst = v(start_value)[0]
let xvalue = v(x_value)[0]
echo "sensor x: $&xvalue"
echo "cycles: $&ncycles"

* WINDOW CODES
let windows = 2 * ncycles / 256
let k = 1
while k <= windows
  meas tran strobe when v(valid)=0.5 rise=$&k
  let tread = strobe + 0.3u
  let bitn = 0
  let levels = vector(15)
  while bitn < 15
    meas tran level find v(code$&bitn) at=$&tread
    let levels[bitn] = level
    let bitn = bitn + 1
  end
  echo window $&k: $&levels
  let k = k + 1
end

* INTEGRATOR AT THE END OF RESET AND ITS HEADROOM
let segment_us = ncycles + 10
let s = 0
while s < 2
  let treset = tfirst + (s * segment_us + 6.05) * 1u
  let tstart = tfirst + (s * segment_us + 7) * 1u
  let tend = tstart + ncycles * 1u
  meas tran int_start find v(xchannel.int) at=$&treset
  meas tran vref_start find v(xchannel.vref) at=$&treset
  meas tran int_low min v(xchannel.int) from=$&tstart to=$&tend
  meas tran int_high max v(xchannel.int) from=$&tstart to=$&tend
  meas tran vdd_low min v(vdd) from=$&tstart to=$&tend
  let start_offset = int_start - vref_start
  let headroom_low = int_low - 0.3
  let headroom_high = vdd_low - 0.3 - int_high
  echo segment $&s: $&start_offset $&headroom_low $&headroom_high
  let s = s + 1
end
.endc
.end
