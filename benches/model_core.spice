Woomet model fit: DC of core and test_pairs, input law, subtraction, Ir and conductance at INT
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/build/netlist/test_pairs.spice"

* SUPPLY AND SENSOR
vsupply vdd 0 {vdd}
rsensor vdd sense 20k tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p

* BIAS CURRENT
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* TEST PINS THROUGH 1 KOHM
vtest_zero test_zero_source 0 0
rtest_zero test_zero_source test_zero 1k
vtest_gain test_gain_source 0 0
rtest_gain test_gain_source test_gain 1k

* SELECTION WITH CURRENT PROBES
xpairs vdd 0 sense ref xs_pairs xr_pairs test_zero test_gain test_pairs
vprobe_sense xs_pairs xs 0
vprobe_reference xr_pairs xr 0

* INTEGRATOR NODE HELD AT VREF PLUS A STEP
eint int step vref 0 1
vstep step 0 0

* DAC CONTROLS, BOTH HALVES ON THEIR DUMPS
vdsnk dsnk 0 0
vdsnkb dsnkb 0 {vdd}
vdsrc dsrc 0 0
vdsrcb dsrcb 0 {vdd}

* SWAP HELD IN THE FIRST PHASE
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

btemperature temperature_value 0 v=temper

.control
set num_threads=1
save i(vprobe_sense) i(vprobe_reference) i(eint) v(xs) v(xr) v(sense) v(ref) v(vref) v(vrst)
+ v(vdd) v(temperature_value)

* Each operating point prints its own figures with print, which gives the ten digits of numdgt
* where echo gives six, because the input resistance comes from microvolts. Vectors of one point
* are not seen from the next.

* SENSOR AT x = 0
op
let supply = v(vdd)
let temperature = v(temperature_value)
let vref = v(vref)
let vrst = v(vrst)
let is_zero = i(vprobe_sense)
let iref_zero = i(vprobe_reference)
let idiff_zero = i(eint)
let xs_zero = v(xs)
let xr_zero = v(xr)
let select_sense = v(sense) - v(xs)
let select_reference = v(ref) - v(xr)
print supply temperature vref vrst is_zero iref_zero idiff_zero xs_zero xr_zero
print select_sense select_reference
let value = v(vdd)
set supply_level = $&value

* SENSOR AT x = -5% AND +5%
alter rsensor resistance = 19k
op
let is_minus = i(vprobe_sense)
let idiff_minus = i(eint)
let xs_minus = v(xs)
print is_minus idiff_minus xs_minus
alter rsensor resistance = 21k
op
let is_plus = i(vprobe_sense)
let idiff_plus = i(eint)
let xs_plus = v(xs)
print is_plus idiff_plus xs_plus
alter rsensor resistance = 20k

* IDLE CURRENT WITH INT 0.25 V BELOW AND ABOVE VREF
alter vstep dc=-0.25
op
let idle_down = i(eint)
print idle_down
alter vstep dc=0.25
op
let idle_up = i(eint)
print idle_up

* SINK ON INT
alter vdsnk dc=$supply_level
alter vdsnkb dc=0
alter vstep dc=-0.25
op
let sink_down = i(eint)
print sink_down
alter vstep dc=0
op
let sink_zero = i(eint)
print sink_zero
alter vstep dc=0.25
op
let sink_up = i(eint)
print sink_up
alter vdsnk dc=0
alter vdsnkb dc=$supply_level

* SOURCE ON INT
alter vdsrc dc=$supply_level
alter vdsrcb dc=0
alter vstep dc=-0.25
op
let source_down = i(eint)
print source_down
alter vstep dc=0
op
let source_zero = i(eint)
print source_zero
alter vstep dc=0.25
op
let source_up = i(eint)
print source_up
alter vstep dc=0
alter vdsrc dc=0
alter vdsrcb dc=$supply_level

* TEST PAIRS
alter vtest_zero dc=$supply_level
op
let is_pair_zero = i(vprobe_sense)
let iref_pair_zero = i(vprobe_reference)
print is_pair_zero iref_pair_zero
alter vtest_gain dc=$supply_level
op
let is_pair_cross = i(vprobe_sense)
let iref_pair_cross = i(vprobe_reference)
print is_pair_cross iref_pair_cross
alter vtest_zero dc=0
op
let is_pair_gain = i(vprobe_sense)
let iref_pair_gain = i(vprobe_reference)
print is_pair_gain iref_pair_gain
.endc
.end
