Woomet core: input-referred offset from the DAC balance at x = 0
.include "$ROOT/build/netlist/core.spice"

* SUPPLY AND SENSOR
vsupply vdd 0 {vdd}
rsensor vdd sense 20k tc1=1.5m
rreference vdd ref 20k tc1=1.5m
rswitch_sense sense xs 20
rswitch_ref ref xr 20
cpad_sense sense 0 5p
cpad_ref ref 0 5p

* BIAS CURRENT
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* INTEGRATOR NODE HELD AT VREF
eint int 0 vref 0 1

* DAC CONTROLS, SINKING
vdsnk dsnk 0 {vdd}
vdsnkb dsnkb 0 0
vdsrc dsrc 0 0
vdsrcb dsrcb 0 {vdd}

* SWAP PHASE
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

.control
set num_threads=1
save i(eint) v(vdd)

op
let value = v(vdd)
set supply = $&value

* Each phase of the swap is a DAC balance, sinking then sourcing, and the count of a window is
* their mean.
let value = i(eint)
set sink_first = $&value
alter vdsnk dc=0
alter vdsnkb dc=$supply
alter vdsrc dc=$supply
alter vdsrcb dc=0
op
let value = i(eint)
set source_first = $&value

alter vswap dc=$supply
op
let value = i(eint)
set source_second = $&value
alter vdsnk dc=$supply
alter vdsnkb dc=0
alter vdsrc dc=0
alter vdsrcb dc=$supply
op
let value = i(eint)
set sink_second = $&value

let balance_first = ($sink_first + $source_first)/($source_first - $sink_first)
let balance_second = ($sink_second + $source_second)/($source_second - $sink_second)
let balance = (balance_first + balance_second)/2
let x_offset = 100*balance/(8 - balance)
let x_offset_first = 100*balance_first/(8 - balance_first)
let x_offset_second = 100*balance_second/(8 - balance_second)
echo "x_offset = $&x_offset"
echo "x_offset_first_phase = $&x_offset_first"
echo "x_offset_second_phase = $&x_offset_second"
.endc
.end
