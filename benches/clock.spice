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
let phi1_max = 0
let gap_min = 1

* cycles 2 to 4, after start-up
foreach k 2 3 4
  meas tran tclk when v(clk)=$&half rise=$k
  meas tran phi2_up when v(phi2)=$&half rise=1 td=$&tclk
  let phi1_len = phi2_up - tclk
  if phi1_len > phi1_max
    let phi1_max = phi1_len
  end

  * gaps measured at 10% of the supply on both edges
  meas tran phi2_off when v(phi2)=$&low fall=1 td=$&tclk
  meas tran phi1_on when v(phi1)=$&low rise=1 td=$&tclk
  meas tran phi1_off when v(phi1)=$&low fall=1 td=$&tclk
  meas tran phi2_on when v(phi2)=$&low rise=1 td=$&tclk
  let gap_lead = phi1_on - phi2_off
  let gap_trail = phi2_on - phi1_off
  if gap_lead < gap_min
    let gap_min = gap_lead
  end
  if gap_trail < gap_min
    let gap_min = gap_trail
  end
end

let phi1_ns = phi1_max*1e9
let gap_ns = gap_min*1e9
echo "phi1_ns = $&phi1_ns"
echo "gap_ns = $&gap_ns"
.endc

.end
