comparator decisions, delay and kickback

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 200n 5n 5n 495n 1u)
rclk clksrc clk 50
xclk vdd 0 clk phi1 phi1b phi2 phi2b clock_gen

* INPUT LEVELS
* The level moves half a period after each CLK rise, and INP floats on its
* 5 pF from 200 ns before each rise until 300 ns after it, as INT does.
emid mid 0 vdd 0 0.5
vstep level mid pwl(0 0.5
+ 0.7u 0.5 0.71u -0.5
+ 1.7u -0.5 1.71u 1m
+ 2.7u 1m 2.71u -1m
+ 3.7u -1m 3.71u 1m
+ 4.7u 1m
+ 5.7u 1m 5.71u -1m
+ 6.7u -1m
+ 7.7u -1m 7.71u 0.5
+ 8.7u 0.5 8.71u 1m
+ 9.7u 1m 9.71u -0.5
+ 10.7u -0.5 10.71u 1m
+ 11.7u 1m 11.71u 0.5
+ 12.7u 0.5 12.71u -1m)
vhold hold 0 pulse(1 0 0 1n 1n 498n 1u)
shold level inp_node hold 0 track
.model track sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
cint inp_node 0 5p
vkick inp_node inp 0

* THRESHOLD TAP
rtop vdd inm 200k
rbot inm 0 200k

* DUT AND LOADS
vrst rst 0 0
xcmp vdd 0 inp inm phi1 phi1b phi2 phi2b rst bit dsnk dsnkb dsrc dsrcb comparator
cbit bit 0 10f
csnk dsnk 0 50f
csnkb dsnkb 0 50f
csrc dsrc 0 50f
csrcb dsrcb 0 50f

.control
set num_threads=1
save v(vdd) v(clk) v(bit) v(dsnk) v(dsnkb) v(dsrc) v(dsrcb) i(vkick)
tran 0.05n 14u

let half = 0.5*v(vdd)[0]
let settled_low = 0.1*v(vdd)[0]
let settled_high = 0.9*v(vdd)[0]

* expected decision in each of the 14 cycles
compose expect values 1 0 1 0 1 1 0 0 1 1 0 1 1 0
let errors = 0
let delay_max = 0
let previous = 0
let k = 0
while k < 14
  let cycle = k + 1
  meas tran tclk when v(clk)=$&half rise=$&cycle
  meas tran decision find v(bit) when v(clk)=$&half fall=$&cycle
  let decided = 0
  if decision > half
    let decided = 1
  end
  if decided <> expect[k]
    let errors = errors + 1
  end

  * output delay where the decision changes
  * Each edge is taken with cross=1, because rise=1 or fall=1 after td
  * returned the next opposite edge in this ngspice.
  if k > 0
    if decided <> previous
      if decided
        meas tran tbit when v(bit)=$&settled_high cross=1 td=$&tclk
        meas tran tsnk when v(dsnk)=$&settled_high cross=1 td=$&tclk
        meas tran tsrc when v(dsrc)=$&settled_low cross=1 td=$&tclk
        meas tran tsnkb when v(dsnkb)=$&settled_low cross=1 td=$&tclk
        meas tran tsrcb when v(dsrcb)=$&settled_high cross=1 td=$&tclk
      else
        meas tran tbit when v(bit)=$&settled_low cross=1 td=$&tclk
        meas tran tsnk when v(dsnk)=$&settled_low cross=1 td=$&tclk
        meas tran tsrc when v(dsrc)=$&settled_high cross=1 td=$&tclk
        meas tran tsnkb when v(dsnkb)=$&settled_high cross=1 td=$&tclk
        meas tran tsrcb when v(dsrcb)=$&settled_low cross=1 td=$&tclk
      end
      let last = tbit
      foreach edge tsnk tsrc tsnkb tsrcb
        if $edge > last
          let last = $edge
        end
      end
      if last - tclk > delay_max
        let delay_max = last - tclk
      end
    end
  end
  let previous = decided
  let k = k + 1
end

* KICKBACK
* Charge into INP over cycles 6 (+1 mV) and 8 (-1 mV), from the level
* settling before the CLK rise to just before the next level change.
meas tran tclk6 when v(clk)=$&half rise=6
meas tran tclk8 when v(clk)=$&half rise=8
let from6 = tclk6 - 400n
let to6 = tclk6 + 490n
let from8 = tclk8 - 400n
let to8 = tclk8 + 490n
meas tran charge_one integ i(vkick) from=$&from6 to=$&to6
meas tran charge_zero integ i(vkick) from=$&from8 to=$&to8
let kickback_fc = abs(charge_one - charge_zero)*1e15
let delay_ns = delay_max*1e9

echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "kickback_fc = $&kickback_fc"
.endc

.end
