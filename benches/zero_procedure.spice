Woomet zero procedure: DAC balances of core and test_pairs at one supply and temperature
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

* SWAP PHASE
vswap swap 0 0

xpairs vdd 0 sense ref xs xr test_zero test_gain test_pairs
xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

* CONDITIONS FOR THE REPORT
vx x_value 0 {x}
vr0 r0_value 0 {r0}
btemperature temperature_value 0 v=temper

* Each operating point starts from nothing, where the first Newton pass never converges, so gmin
* stepping starts at once. Tried on one deck of readings: the same currents to 1e-9 in a quarter
* less CPU time.
.option noopiter

* READINGS
* benches/zero_procedure.py appends the .control section: for each reading it alters the sensor,
* reference and TEST sources, then balances the DAC in both swap phases, first on this die and then,
* after alterparam MC_MM_SWITCH=0 and reset, on the nominal one.
.end
