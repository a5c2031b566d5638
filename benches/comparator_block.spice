comparator alone: decisions at VDD/2 +-1 mV and at the window edges, each after the opposite one

* SUPPLY
vsup vdd 0 {vdd}

* PHASES
* Ideal phases with the clock generator's timing at 50% of the supply: PHI2 falls at each
* decision time, PHI1 rises gap later and lasts phi1_width, and PHI2 rises gap after PHI1
* falls. The configuration sets both at each corner. The first decision, at 0.2 us, only
* sets the latches up; the counted ones follow at 1.2 us and every microsecond after.
* Each source drives its pin through 50 ohm, because the extraction puts coupling capacitors
* between pins, and a capacitor between two ideal sources stalled the time step at a PHI2 edge.
.param gap=2.33n phi1_width=17.5n edge=0.1n period=1u start=0.2u
vphi1 phi1_source 0 pulse(0 {vdd} {start+gap-edge/2} {edge} {edge} {phi1_width-edge} {period})
vphi1b phi1b_source 0 pulse({vdd} 0 {start+gap-edge/2} {edge} {edge} {phi1_width-edge} {period})
vphi2 phi2_source 0 pulse({vdd} 0 {start-edge/2} {edge} {edge} {2*gap+phi1_width-edge} {period})
vphi2b phi2b_source 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {2*gap+phi1_width-edge} {period})
rphi1 phi1_source phi1 50
rphi1b phi1b_source phi1b 50
rphi2 phi2_source phi2 50
rphi2b phi2b_source phi2b 50

* INPUT LEVELS
* INP floats on its 5 pF from 200 ns before each decision until 300 ns after it, as INT does,
* and takes the next level half a period before the next decision. The levels alternate the
* expected decision: 1 mV either side of INM, and the window edges 0.3 V from either rail.
.param level_low=0.3 level_high={vdd-0.3} level_up={vdd/2+1m} level_down={vdd/2-1m}
vlevel level 0 pwl(0 {level_low} 0.7u {level_low}
+ 0.71u {level_high} 1.7u {level_high} 1.71u {level_down} 2.7u {level_down}
+ 2.71u {level_up} 3.7u {level_up} 3.71u {level_low} 4.7u {level_low}
+ 4.71u {level_up} 5.7u {level_up} 5.71u {level_down} 6.7u {level_down}
+ 6.71u {level_high} 7.7u {level_high} 7.71u {level_low} 8.7u {level_low}
+ 8.71u {level_high} 9.7u {level_high} 9.71u {level_down} 10.7u {level_down}
+ 10.71u {level_up} 11.7u {level_up} 11.71u {level_down} 12.7u {level_down}
+ 12.71u {level_up} 13.7u {level_up} 13.71u {level_low} 14.7u {level_low}
+ 14.71u {level_high} 15.7u {level_high} 15.71u {level_down} 16.7u {level_down}
+ 16.71u {level_up} 17.7u {level_up} 17.71u {level_low} 18.7u {level_low}
+ 18.71u {level_up} 19.7u {level_up} 19.71u {level_down})
vhold hold 0 pulse(1 0 1u 1n 1n 498n 1u)
shold level inp hold 0 track
.model track sw(vt=0.5 vh=0.1 ron=1k roff=1e12)
cint inp 0 5p

* THRESHOLD TAP
rtop vdd inm 200k
rbot inm 0 200k

* DUT AND LOADS
vrst rst_source 0 0
rrst rst_source rst 50
xcmp vdd 0 inp inm phi1 phi1b phi2 phi2b rst bit dsnk dsnkb dsrc dsrcb comparator
cbit bit 0 10f
csnk dsnk 0 50f
csnkb dsnkb 0 50f
csrc dsrc 0 50f
csrcb dsrcb 0 50f

* The StrongARM decides wrong at the default trtol of 7 when no XSPICE device is present.
.option trtol=1

.control
set num_threads=1
save v(vdd) v(phi1) v(bit) v(dsnk) v(dsnkb) v(dsrc) v(dsrcb) v(xcmp.qd)
tran 0.1n 20.8u

let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* DECISIONS
* Each output is read 500 ns after its decision. A wrong or unsettled output counts as an
* error. Every measured value is preset to -1, which a failed measure leaves in place.
compose expect values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let failed = 0
let delay_max = 0
let k = 0
while k < 20
  let decided = 0
  let tsample = 1.7e-6 + k*1e-6
  let phi1_rise = k + 2
  let bit_level = -1
  let sink = -1
  let sink_bar = -1
  let source = -1
  let source_bar = -1
  let tphi1 = -1
  let tqd = -1
  meas tran bit_level find v(bit) at=$&tsample
  meas tran sink find v(dsnk) at=$&tsample
  meas tran sink_bar find v(dsnkb) at=$&tsample
  meas tran source find v(dsrc) at=$&tsample
  meas tran source_bar find v(dsrcb) at=$&tsample
  meas tran tphi1 when v(phi1)=$&half rise=$&phi1_rise
  if tphi1 > 0
    meas tran tqd when v(xcmp.qd)=$&half cross=1 td=$&tphi1
  end
  foreach value bit_level sink sink_bar source source_bar tphi1 tqd
    if $value < 0
      let failed = failed + 1
    end
  end

  if bit_level > half
    let decided = 1
  end
  let wrong = 0
  if decided <> expect[k]
    let wrong = 1
  end
  foreach value bit_level sink sink_bar source source_bar
    if $value > low
      if $value < high
        let wrong = 1
      end
    end
  end
  if decided
    if sink < high | sink_bar > low | source > low | source_bar < high
      let wrong = 1
    end
  else
    if sink > low | sink_bar < high | source < high | source_bar > low
      let wrong = 1
    end
  end
  let errors = errors + wrong

  * PHI1 rise to the SR latch's buffered output, which toggles every cycle
  if tqd - tphi1 > delay_max
    let delay_max = tqd - tphi1
  end
  let k = k + 1
end

let delay_ns = delay_max*1e9
if failed > 0
  echo "rejected: $&failed measurements failed"
else
  echo "errors = $&errors"
  echo "delay_ns = $&delay_ns"
end
.endc

.end
