clock generator timing

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 200n 5n 5n 495n 1u)
rclk clksrc clk 50

* DUT
xclk vdd 0 clk phi1 phi1b phi2 phi2b clock_gen

* COMPARATOR LOAD
einp inp 0 vdd 0 0.5
rtop vdd inm 200k
rbot inm 0 200k
vrst rst 0 0
xcmp vdd 0 inp inm phi1 phi1b phi2 phi2b rst bit dsnk dsnkb dsrc dsrcb comparator
cbit bit 0 10f
csnk dsnk 0 50f
csnkb dsnkb 0 50f
csrc dsrc 0 50f
csrcb dsrcb 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(phi1) v(phi2)
tran 0.05n 4.5u

let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
define smaller(a, b) 0.5*(a + b - abs(a - b))
define larger(a, b) 0.5*(a + b + abs(a - b))

* CYCLES 2 TO 4, AFTER START-UP
* The edges are cleared before each cycle and every result takes the cycle's own name, so a
* missing edge leaves no earlier value behind and the figure that needs it is never printed.
foreach k 2 3 4
  unlet tclk phi2_up phi2_off phi1_on phi1_off phi2_on
  meas tran tclk when v(clk)=$&half rise=$k
  meas tran phi2_up when v(phi2)=$&half rise=1 td=$&tclk
  let phi1_len_$k = phi2_up - tclk

  * gaps at 10% of the supply on both edges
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
print phi1_ns
print gap_ns
.endc

.end
