Woomet core: charge that each swap edge puts into INT
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/build/netlist/test_pairs.spice"

* SUPPLY AND SENSOR AT x = 0
vsupply vdd 0 {vdd}
rsensor vdd sense 20k tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p
vtest_zero test_zero 0 0
vtest_gain test_gain 0 0
xpairs vdd 0 sense ref xs xr test_zero test_gain test_pairs

* BIAS CURRENT
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* INT HELD AT VREF
* The current in eint is what the core puts into INT.
eint int 0 vref 0 1

* DAC SINKING
vdsnk dsnk 0 {vdd}
vdsnkb dsnkb 0 0
vdsrc dsrc 0 0
vdsrcb dsrcb 0 {vdd}

* SWAP EDGES
* One rise at 20 us and one fall at 40 us, with the 1 ns edges of the counter's bridge.
vswap swap 0 pwl(0 0 20u 0 {20u+1n} {vdd} 40u {vdd} {40u+1n} 0)

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

.tran 10n 60u 0 20n
.option reltol=2.5e-5

.control
set num_threads=1
save i(eint)
run

* Each edge's charge is the integral over 15 us after it less the steady current of the phase it
* starts, read over the last 3 us of that interval, against the 3 us before the edge.
meas tran idle_first avg i(eint) from=16u to=19.9u
meas tran idle_second avg i(eint) from=32u to=35u
meas tran idle_back avg i(eint) from=52u to=55u
meas tran step_rise integ i(eint) from=19.9u to=35u
meas tran step_fall integ i(eint) from=39.9u to=55u
let charge_rise = (step_rise - idle_second*15.1u)*1e15
let charge_fall = (step_fall - idle_back*15.1u)*1e15
let charge_window = charge_rise + charge_fall
let phase_step = (idle_second - idle_first)*1e9
let charge = max(abs(charge_rise), abs(charge_fall))
echo "charge = $&charge"
echo "swap_charge_rise = $&charge_rise"
echo "swap_charge_fall = $&charge_fall"
echo "swap_charge_window = $&charge_window"
echo "swap_phase_step = $&phase_step"
.endc
.end
