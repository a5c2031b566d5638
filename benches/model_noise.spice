Woomet model fit: noise current into INT from the sensor, reference and core
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/build/netlist/test_pairs.spice"

* SUPPLY AND SENSOR AT x = 0
vsupply vdd 0 {vdd}
rsensor vdd sense 20k tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p
ibias vdd ibias 1u
rbias_out vdd ibias 50meg
vtest_zero test_zero 0 0
vtest_gain test_gain 0 0
xpairs vdd 0 sense ref xs xr test_zero test_gain test_pairs

* INT LOADED BY A NOISELESS 10 KOHM
* The B source adds no noise of its own, and the core's output resistance is many megohms, so
* the noise voltage at INT is the noise current times 10 kohm.
vhold hold 0 {vdd/2}
bload int hold i=1e-4*v(int,hold)

* DAC CONTROLS
* The loop has the sink on INT in some cycles and the source in the others, so the spectrum is
* taken once with each (sinking = 1 and 0).
.param sinking=1
vdsnk dsnk 0 {vdd*sinking}
vdsnkb dsnkb 0 {vdd*(1-sinking)}
vdsrc dsrc 0 {vdd*(1-sinking)}
vdsrcb dsrcb 0 {vdd*sinking}

* SWAP HELD IN THE FIRST PHASE
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core

* INPUT OF THE NOISE ANALYSIS
* Only the output noise is read, so the input is a source on a node of its own.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

.control
set num_threads=1
noise v(int) vnoise_input dec 5 1 100k
setplot noise1
let density = onoise_spectrum*1e-4
let count = length(frequency)
let k = 0
while k < count
  let f = real(frequency[k])
  let d = density[k]
  echo "noise f=$&f density=$&d"
  let k = k + 1
end
.endc
.end
