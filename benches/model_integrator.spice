Woomet model fit: capacitance at INT of integrator, core, comparator and wire
.include "$ROOT/build/netlist/core.spice"
.include "$ROOT/build/netlist/integrator.spice"
.include "$ROOT/build/netlist/comparator.spice"
.include "$ROOT/build/netlist/clock_gen.spice"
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

* INT DRIVEN AT VREF WITH A SMALL SIGNAL
* V(INT) is -1 in the small signal, so the current of vint into INT is -j w C.
eint drive 0 vref 0 1
vint drive int dc 0 ac 1

* CLOCK AT REST AND RESET OPEN
vclk clk 0 0
vrst rst 0 0

* SWAP HELD IN THE FIRST PHASE
vswap swap 0 0

xcore vdd 0 ibias xs xr int vref vrst dsnk dsnkb dsrc dsrcb swap core
xintegrator vdd 0 int vrst rst integrator
xcomparator vdd 0 int vref phi1 phi1b phi2 phi2b rst bit dsnk dsnkb dsrc dsrcb comparator
xclock vdd 0 clk phi1 phi1b phi2 phi2b clock_gen
cwire_int int 0 60f

.control
set num_threads=1
save i(vint)
ac lin 1 100k 100k
let value = -imag(i(vint))/(2*pi*100k)
echo "c_int = $&value"
.endc
.end
