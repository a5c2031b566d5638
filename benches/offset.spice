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

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb core

.control
set num_threads=1
save i(eint) v(vdd)

op
let value = v(vdd)
set supply = $&value
let value = i(eint)
set sink_current = $&value

* SOURCING
alter vdsnk dc=0
alter vdsnkb dc=$supply
alter vdsrc dc=$supply
alter vdsrcb dc=0
op

* Net currents into INT: sink mode a, source mode b.
let balance = ($sink_current + i(eint))/(i(eint) - $sink_current)
let x_offset = 100*balance/(8 - balance)
echo "x_offset = $&x_offset"
.endc
.end
