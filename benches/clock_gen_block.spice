clock generator timing, block alone

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 200n 5n 5n 495n 1u)
rclk clksrc clk 50

* DUT
xclk vdd 0 clk phi1 phi1b phi2 phi2b clock_gen

* PHASE LOADS
* Comparator gates from its netlist, taken as the charge of a full swing at tt: PHI1 drives
* MTAIL and the four reset pfets (3.2 fF), PHI2 and PHI2B one nfet and one pfet of the
* retiming latch each (0.8 fF), PHI1B no gate. Each phase also carries the channel's 20 fF wire.
cphi1 phi1 0 23.2f
cphi1b phi1b 0 20f
cphi2 phi2 0 20.8f
cphi2b phi2b 0 20.8f

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi2)
tran 0.05n 4.5u

let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
define smaller(a, b) 0.5*(a + b - abs(a - b))
define larger(a, b) 0.5*(a + b + abs(a - b))

* CYCLES 2 TO 4
* Edges are cleared before each cycle, so a missing edge leaves no value from the cycle before.
foreach k 2 3 4
  unlet tclk phi2_up phi2_off phi1_on phi1_off phi2_on phi1_up phi1_down
  meas tran tclk when v(clk)=$&half rise=$k
  meas tran phi2_up when v(phi2)=$&half rise=1 td=$&tclk
  let phi1_len_$k = phi2_up - tclk
  meas tran phi1_up when v(phi1)=$&half rise=1 td=$&tclk
  meas tran phi1_down when v(phi1)=$&half fall=1 td=$&tclk
  let phi1_high_$k = phi1_down - phi1_up

  * gaps at 10% of the supply
  meas tran phi2_off when v(phi2)=$&low fall=1 td=$&tclk
  meas tran phi1_on when v(phi1)=$&low rise=1 td=$&tclk
  meas tran phi1_off when v(phi1)=$&low fall=1 td=$&tclk
  meas tran phi2_on when v(phi2)=$&low rise=1 td=$&tclk
  let gap_lead_$k = phi1_on - phi2_off
  let gap_trail_$k = phi2_on - phi1_off
end

* FIGURES
let phi1_ns = 1e9*larger(larger(phi1_len_2, phi1_len_3), phi1_len_4)
let gap_ns = 1e9*smaller(smaller(smaller(gap_lead_2, gap_trail_2), smaller(gap_lead_3, gap_trail_3)), smaller(gap_lead_4, gap_trail_4))
let phi1_high_ns = 1e9*smaller(smaller(phi1_high_2, phi1_high_3), phi1_high_4)
print phi1_ns
print gap_ns
print phi1_high_ns
.endc

.end
