integrator leakage at INT with the reset open

* SUPPLY AND RESET
vsup vdd 0 {vdd}
vrst vrst 0 {vdd/2}
vreset rst 0 0

* DUT
* Two copies, INT held 0.25 V below and above VRST, give the conductance from one operating point.
vlow int_low 0 {vdd/2 - 0.25}
vhigh int_high 0 {vdd/2 + 0.25}
xlow vdd 0 int_low vrst rst integrator
xhigh vdd 0 int_high vrst rst integrator

.control
set num_threads=1
* At the default gmin and abstol the figure is ngspice's own 1 pS a junction, not the devices.
option gmin=1e-18 abstol=1e-18
op
let conductance = 1e9*abs(i(vhigh) - i(vlow))/0.5
let leak_pa = 1e12*(i(vhigh) + i(vlow))/2
print conductance leak_pa
.endc

.end
