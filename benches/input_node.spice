Woomet core: movement of the input node over x = -5% to +5%
.include "$ROOT/build/netlist/core.spice"

.param x=0

* SUPPLY AND SENSOR
vsupply vdd 0 {vdd}
rsensor vdd sense {20k*(1+x)} tc1=1.5m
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

* SWAP HELD IN THE FIRST PHASE
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

.control
set num_threads=1
save v(xs)

alterparam x=-0.05
reset
op
let position = v(xs)
set low_plot = $curplot

alterparam x=0
reset
op
let position = v(xs)
set middle_plot = $curplot

alterparam x=0.05
reset
op
let low = {$low_plot}.position
let middle = {$middle_plot}.position
let high = v(xs)
let top = high
let bottom = high
if low > top
  let top = low
end
if middle > top
  let top = middle
end
if low < bottom
  let bottom = low
end
if middle < bottom
  let bottom = middle
end
let move = 1e3*(top - bottom)
echo "move = $&move"
.endc
.end
