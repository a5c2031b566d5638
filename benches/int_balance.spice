Woomet INT balance: DAC balance and conductance of core and test_pairs against the INT level
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/build/netlist/test_pairs.spice"
.include "$ROOT/build/netlist/integrator.spice"

.param x=0
.param test_zero=0
.param test_gain=0
.param sweep_span=0.4
.param sweep_step=0.05

* SUPPLY AND SENSOR
vsupply vdd 0 {vdd}
rsensor vdd sense {20k*(1+x)} tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p

* BIAS CURRENT
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* TEST PINS THROUGH 1 KOHM
vtest_zero test_zero_source 0 {vdd*test_zero}
rtest_zero test_zero_source test_zero 1k
vtest_gain test_gain_source 0 {vdd*test_gain}
rtest_gain test_gain_source test_gain 1k

* INT HELD AT VREF PLUS THE SWEPT OFFSET
* The integrator's INT pin has a holding source of its own, so that the leak of its reset switch is
* read apart from the core's current.
eint int offset vref 0 1
voffset offset 0 0
eint_integrator int_integrator 0 int 0 1

* DAC CONTROLS, SINKING
vdsnk dsnk 0 {vdd}
vdsnkb dsnkb 0 0
vdsrc dsrc 0 0
vdsrcb dsrcb 0 {vdd}

* RESET LOW
vrst rst 0 0

xpairs vdd 0 sense ref xs xr test_zero test_gain test_pairs
* SWAP HELD IN THE FIRST PHASE
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core
xintegrator vdd 0 int_integrator vrst rst integrator

* CONDITIONS FOR THE REPORT
vx x_value 0 {x}
vspan span_value 0 {sweep_span}
vstep step_value 0 {sweep_step}
btemperature temperature_value 0 v=temper

.control
set num_threads=1
save i(eint) i(eint_integrator) v(offset) v(vref) v(vrst) v(vdd) v(sense) v(ref) @rsensor[i] @rreference[i]
+ v(test_zero) v(test_gain) v(x_value) v(span_value) v(step_value) v(temperature_value)

op
let supply = v(vdd)
let temperature = v(temperature_value)
let sensor_x = v(x_value)
let vref = v(vref)
let vrst = v(vrst)
let sensor_resistance = (v(vdd) - v(sense)) / @rsensor[i]
let reference_resistance = (v(vdd) - v(ref)) / @rreference[i]
let test_zero_level = v(test_zero)
let test_gain_level = v(test_gain)
print supply temperature sensor_x vref vrst sensor_resistance reference_resistance
print test_zero_level test_gain_level
let value = v(vdd)
set supply_level = $&value
let value = v(span_value)
set span_level = $&value
let value = v(step_value)
set step_level = $&value

* SWEEPS OF THE OFFSET, ONE A DAC STATE
* Each dc run makes a plot of its own (dc1 to dc3 after op1), so the points are read across plots.
dc voffset -$span_level $span_level $step_level
let sweep_sink = i(eint)

alter vdsnk dc=0
alter vdsnkb dc=$supply_level
alter vdsrc dc=$supply_level
alter vdsrcb dc=0
dc voffset -$span_level $span_level $step_level
let sweep_source = i(eint)

alter vdsrc dc=0
alter vdsrcb dc=$supply_level
dc voffset -$span_level $span_level $step_level
let sweep_dumped = i(eint)

* One group of lines a point, read by benches/int_balance.py. print keeps the ten digits of
* numdgt where echo gives six.
let index = 0
let points = length(v(offset))
while index < points
  let point_offset = v(offset)[index]
  let point_vref = v(vref)[index]
  let point_sink = dc1.sweep_sink[index]
  let point_source = dc2.sweep_source[index]
  let point_dumped = sweep_dumped[index]
  let point_integrator = i(eint_integrator)[index]
  let point_vrst = v(vrst)[index]
  print point_offset point_vref point_sink point_source point_dumped point_integrator point_vrst
  let index = index + 1
end
.endc
.end
