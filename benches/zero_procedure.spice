Woomet zero procedure: DAC balance of core and test_pairs at one reading
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/build/netlist/test_pairs.spice"

.param x=0
.param r0=20k
.param test_zero=0
.param test_gain=0

* SUPPLY AND SENSOR
vsupply vdd 0 {vdd}
rsensor vdd sense {r0*(1+x)} tc1=1.5m
rreference vdd ref {r0} tc1=1.5m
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

* INTEGRATOR NODE HELD AT VREF
eint int 0 vref 0 1

* DAC CONTROLS, SINKING
vdsnk dsnk 0 {vdd}
vdsnkb dsnkb 0 0
vdsrc dsrc 0 0
vdsrcb dsrcb 0 {vdd}

xpairs vdd 0 sense ref xs xr test_zero test_gain test_pairs
xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb core

* CONDITIONS FOR THE REPORT
vx x_value 0 {x}
vr0 r0_value 0 {r0}
btemperature temperature_value 0 v=temper

.control
set num_threads=1

op
let supply_setting = v(vdd)
set supply_level = $&supply_setting
let sink_current = i(eint)
let temperature = v(temperature_value)
let supply = v(vdd)
let sensor_x = v(x_value)
let sensor_r0 = v(r0_value)
let test_zero_level = v(test_zero)
let test_gain_level = v(test_gain)
print sink_current temperature supply sensor_x sensor_r0 test_zero_level test_gain_level

* SENSOR AND REFERENCE AS SIMULATED
* The resistor's own resistance parameter leaves out tc1, so each is its drop over its current.
let sensor_resistance = (v(vdd) - v(sense)) / @rsensor[i]
let reference_resistance = (v(vdd) - v(ref)) / @rreference[i]
print sensor_resistance reference_resistance

* MISMATCH DRAWS OF THIS DIE
* Threshold shifts of the select switches and body resistance of units in each string. None
* depends on supply or temperature, so every deck of one sample must print the same. They come from
* test_pairs because the devices of the drawn core are renumbered in its extracted netlist.
let draw_select_sense = @m.xpairs.xmsense.msky130_fd_pr__pfet_01v8_hvt[delvto]
let draw_select_reference = @m.xpairs.xmref.msky130_fd_pr__pfet_01v8_hvt[delvto]
let draw_zero_a = @r.xpairs.xrza1.rbody[resistance]
let draw_zero_b = @r.xpairs.xrzb25.rbody[resistance]
let draw_gain_sense = @r.xpairs.xrgs13.rbody[resistance]
let draw_gain_reference = @r.xpairs.xrgr13.rbody[resistance]
print draw_select_sense draw_select_reference draw_zero_a draw_zero_b draw_gain_sense draw_gain_reference

* SOURCING
alter vdsnk dc=0
alter vdsnkb dc=$supply_level
alter vdsrc dc=$supply_level
alter vdsrcb dc=0
op
let source_current = i(eint)
print source_current
.endc
.end
