Woomet comparator and DAC: bit-dependent charge into INT at a fixed INT
.include "$ROOT/build/netlist/core.spice"

* SUPPLY, SENSOR AND REFERENCE AT x = 0
vsupply vdd 0 {vdd}
rsensor vdd sense 20k tc1=1.5m
rreference vdd ref 20k tc1=1.5m
cpad_sense sense 0 5p
cpad_ref ref 0 5p
ibias vdd ibias 1u
rbias_out vdd ibias 50meg

* INT HELD AT MID-SUPPLY
* The integrator capacitor is left out, so that the current in vint is the charge that
* the core and the comparator put into INT.
vint int 0 {vdd/2}

* DECISION PATTERN
* The comparator threshold is mid-supply -+100 mV from its own source, so that INM's kickback
* stays out of vint.
vmiddle middle 0 {vdd/2}
* 0101 for 20 cycles, then 0011, each step half a period before a CLK rise.
vpattern middle inm pwl(0 100m 1.5u 100m {1.5u+5n} -100m 2.5u -100m {2.5u+5n} 100m 3.5u 100m 
+ {3.5u+5n} -100m 4.5u -100m {4.5u+5n} 100m 5.5u 100m {5.5u+5n} -100m 6.5u -100m {6.5u+5n} 100m 
+ 7.5u 100m {7.5u+5n} -100m 8.5u -100m {8.5u+5n} 100m 9.5u 100m {9.5u+5n} -100m 10.5u -100m 
+ {10.5u+5n} 100m 11.5u 100m {11.5u+5n} -100m 12.5u -100m {12.5u+5n} 100m 13.5u 100m {13.5u+5n} -100m 
+ 14.5u -100m {14.5u+5n} 100m 15.5u 100m {15.5u+5n} -100m 16.5u -100m {16.5u+5n} 100m 17.5u 100m 
+ {17.5u+5n} -100m 18.5u -100m {18.5u+5n} 100m 19.5u 100m {19.5u+5n} -100m 20.5u -100m {20.5u+5n} 100m 
+ 22.5u 100m {22.5u+5n} -100m 24.5u -100m {24.5u+5n} 100m 26.5u 100m {26.5u+5n} -100m 28.5u -100m 
+ {28.5u+5n} 100m 30.5u 100m {30.5u+5n} -100m 32.5u -100m {32.5u+5n} 100m 34.5u 100m {34.5u+5n} -100m 
+ 36.5u -100m {36.5u+5n} 100m 38.5u 100m {38.5u+5n} -100m 40.5u -100m {40.5u+5n} 100m 42.5u 100m 
+ {42.5u+5n} -100m)

* CLOCK
vclock clock_source 0 pulse(0 {vdd} 0 5n 5n 495n 1u)
rclock clock_source clk 50
vrst rst 0 0

* CORE, COMPARATOR AND CLOCK
* SWAP HELD IN THE FIRST PHASE
vswap swap 0 0

xcore vdd 0 ibias sense ref int vref vrst dsnk dsnkb dsrc dsrcb swap core
xcomparator vdd 0 int inm phi1 phi1b phi2 phi2b rst bit dsnk dsnkb dsrc dsrcb comparator
xclock vdd 0 clk phi1 phi1b phi2 phi2b clock_gen

.tran 10n 44u 0 0.5n

* The figure is a difference of two 16-cycle sums of about 10 pC of DAC traffic each. At the
* channel's reltol of 1e-4 with a 2 ns step limit their integration error read as 0.3 to 3 fC a
* cycle. At these settings it agreed within 0.04 fC with reltol 6.25e-6 at tt, ss and ff on the
* core's schematic and at ss on its extraction (doc/failures.rst).
.option reltol=2.5e-5

.control
set num_threads=1
save i(vint) v(bit)
run
meas tran charge_alternate integ i(vint) from=4.2u to=20.2u
meas tran charge_pairs integ i(vint) from=24.2u to=40.2u
let charge = abs(charge_alternate - charge_pairs) / 16 * 1e15
echo "charge = $&charge"

* The alternating pattern changes the bit 8 times more than the paired one, so the signed charge
* a change is the difference over 8, for the channel model.
let transition = (charge_alternate - charge_pairs) / 8 * 1e15
echo "transition_charge = $&transition"
.endc
.end
