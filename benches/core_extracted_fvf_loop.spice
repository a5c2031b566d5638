Woomet core, extracted: loop gain of both flipped voltage followers
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/build/netlist/test_pairs.spice"

* SUPPLY AND SENSOR
vsupply vdd 0 {vdd}
rsensor vdd sense 20k tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p

* SELECT SWITCHES, EXTERNAL SENSOR SELECTED
vtest_zero test_zero 0 0
vtest_gain test_gain 0 0
xpairs vdd 0 sense ref xs xr test_zero test_gain test_pairs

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

* SWAP PHASE, SET IN .CONTROL
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

* TEST CURRENTS AT THE INPUT NODE AND AT Y
* The core has no port at Y, so the loop is not cut. Each loop closes through exactly two nodes,
* X and Y, so its return ratio follows from the closed-loop transimpedances between them:
* T = -z(X,Y)*z(Y,X)/(z(X,X)*z(Y,Y)).
iinj_xs 0 xs dc 0 ac 0
iinj_ys 0 xcore.xbuffer.ys dc 0 ac 0
iinj_xr 0 xr dc 0 ac 0
iinj_yr 0 xcore.yr dc 0 ac 0

.control
set num_threads=1
save v(xs) v(xr) v(xcore.xbuffer.ys) v(xcore.yr) v(vdd)

* Y of the sensor side is inside the buffer, Y of the reference side is the core's YR. The swap
* puts the other device of each pair into the loop, so both phases are measured.
op
let value = v(vdd)
set supply = $&value
foreach phase 0 1
  if $phase = 1
    alter vswap dc=$supply
  end
  set ynode = xcore.xbuffer.ys
  foreach side s r
    alter @iinj_x{$side}[acmag]=1
    ac dec 40 10 1g
    let zxx = v(x{$side})
    let zyx = v($ynode)
    set xplot = $curplot
    alter @iinj_x{$side}[acmag]=0
    alter @iinj_y{$side}[acmag]=1
    ac dec 40 10 1g
    alter @iinj_y{$side}[acmag]=0
    let loop = -v(x{$side})*{$xplot}.zyx/({$xplot}.zxx*v($ynode))
    let loop_mag = mag(loop)
    let loop_phase = 180/pi*cph(loop)
    meas ac ugf when loop_mag=1 fall=1
    meas ac crossing_phase find loop_phase when loop_mag=1 fall=1
    let loop_gain_db = db(loop_mag[0])
    let ugf_mhz = ugf/1e6
    let phase_margin = 180 + crossing_phase
    echo "loop_gain_db = $&loop_gain_db"
    echo "ugf_mhz = $&ugf_mhz"
    echo "phase_margin = $&phase_margin"
    set ynode = xcore.yr
  end
end
.endc
.end
