# Woomet readout channel

Woomet converts the resistance ratio of a piezoresistive pressure sensor and a matched reference
resistor into a signed pulse count. It is analog IP for an implantable blood-pressure sensor chip,
on SKY130 1.8 V devices. Both resistors hang from VDD into a flipped-voltage-follower buffer that
holds their bottoms at VDD - 200 mV and forms the difference current Iref - Is. A first-order
charge-balancing modulator answers it with packets of Ir = Iref/8, so the pulse density is a pure
resistance ratio:

    D = (N1 - N0) / N = 8x / (1 + x),   x = dR / R0

A SystemVerilog window counter turns the bitstream into a two's-complement code every 8192 clock
cycles, and every matched pair of the input core trades places at mid-window, so that its
mismatch cancels in the count. The channel contains the input core (buffer and mirror bank, drawn in Magic), a 5 pF MIM
integrator, a StrongARM comparator with a retiming latch, a non-overlap clock generator, the
on-chip test pairs and the counter.

## How it is used

- Connect the sensor and the reference resistor from VDD to SENSE and REF. Both are nominally
  20 kOhm with one temperature coefficient, and each pin sees about 5 pF of pad and lead.
- Feed 1 uA into IBIAS and a 1 MHz clock into CLK. The counter's CLK must come through a buffer,
  because its timing assumes a buf_2 drive and the cells allow 1.5 ns transitions.
- After power-up, hold RST high until at least 30 us after VDD starts to rise and 25 us after it
  reaches its level, as every channel segment bench does with its 5 us ramp, because the bias bank
  and VREF settle over that time and a window that opens sooner reads low (doc/failures.rst,
  "Start-up from the supply ramp"). The benches run no slower ramp. A later reset must span at
  least three CLK rises. RST parks the DAC, ties INT to VRST and clears the counter, and the first
  window opens on the first CLK rise after RST falls.
- Read CODE on each VALID strobe, once every 8192 cycles (8.192 ms). A reading is
  D = (CODE - Z) / 8192, with Z the zero stored at production test, and x = D / (8 - D).
- A change of TEST_ZERO or TEST_GAIN restarts the window and withholds VALID for one window. A
  VALID within two CLK rises of a pin change still belongs to the old mode, because the pins pass
  a two-stage synchroniser, so the first VALID after a change must not be taken.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V; the sensor and reference tops sit on VDD |
| SENSE, REF | in | bottoms of the sensor and reference resistors |
| IBIAS | in | 1 uA bench current into a diode-connected NMOS |
| CLK | in | 1 MHz |
| RST | in | high parks the DAC, ties INT to VRST and clears the counter |
| TEST_ZERO, TEST_GAIN | in | test mode, table below |
| BIT | out | retimed bitstream, one bit a period |
| CODE[14:0], VALID | out | window count in two's complement, and its one-cycle strobe |

| TEST_ZERO | TEST_GAIN | on the buffer inputs |
|---|---|---|
| 0 | 0 | external sensor and reference |
| 1 | 0 | zero pair |
| 1 | 1 | zero pair, crossed |
| 0 | 1 | gain pair, 26:25 units (D = 0.3077) |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.6 to 2.0 V |
| temperature | 0 to 85 C |
| clock | 1 MHz, any duty, 5 ns edges through 50 ohm in the benches |
| bias current | 1 uA |
| sensor and reference | 20 kOhm nominal, matched, one temperature coefficient |
| sensor range | x = -5% to +5% judged in sign-off; about -9% to +11% usable at ss_1v60_0C by the integrator window budget, not run in CI |

## Performance

Every figure names the run that made it and its source. The runs are:

- **CI 9848329**: `.ci/run` in a clean clone of commit 9848329 on 2026-12-24, the first with every
  block drawn. signoff/woomet.toml simulates every block from its extracted capacitance with the
  parallel units merged, and the nets between blocks carry estimated wire loads; each block's own
  configuration judges its DRC, LVS and own row, and all five of those ended in SIGNOFF PASS.
  Channel and model segments are 128 cycles from a 30 us reset, ripple segments 70. The
  zero-procedure runs of that CI failed in the bench's own check.
- **CI c441eec**: the same on commit c441eec, after the fix of that check. Every configuration ended
  in SIGNOFF PASS, every other figure was that of CI 9848329, and the zero-procedure rows come
  from it.
- **CI 52e636d**: the same on commit 52e636d, with only the input core drawn and the other blocks
  from their schematics, before the clock generator's change for its drawn wiring.
- **make core 13a268c**: `make core` on commit 13a268c, the core before its swap switches extracted
  with wire resistance.
- **make mismatch 1f1eae8**: `make mismatch` on commit 1f1eae8, 200 fixed-seed samples at each process.
- **make records ec31191**, **make tester ec31191**: those targets on commit ec31191, model fitted
  at tt_1v80_27C from block runs on the extracted core, with the clock generator before its
  change for the 1 ns gap.
- **counter ec31191**: `signoff sim signoff/woomet.toml counter counter_flow` on commit ec31191.

Each corner name gives process, supply and temperature. ss_1v60_0C also carries high resistors
and capacitors, and ff_2v00_85C low ones.

### Rows of the specification

| row | limit | figure | margin | corner | source | run |
|---|---|---|---|---|---|---|
| density against 8x/(1+x), stored zero, x = -5%, 0, +5% | 2 counts of 256 | 0.78, 0.01, 0.08 | 1.22 | tt_1v80_27C | every block extracted | CI 9848329 |
| the same | 2 counts of 256 | 0.33, 1.10, 1.15 | 0.85 | ss_1v60_0C | the same | CI 9848329 |
| the same | 2 counts of 256 | 1.38, 0.33, 0.37 | 0.62 | ff_2v00_85C | the same | CI 9848329 |
| input-referred offset sigma, mean of the swap phases, 30 samples | 0.5 % of x | 0.099 | 0.401 | tt_1v80_27C | every block extracted | CI 9848329 |
| the same at every process | 0.5 % of x | 0.099, 0.093, 0.109 | 0.391 | tt, ss, ff | the same | CI 9848329 |
| the same, 200 samples | 0.5 % of x | 0.122, 0.115, 0.131 | 0.369 | tt, ss, ff | extracted core and test pairs schematic | make mismatch 1f1eae8 |
| supply ripple count shift, x = -5% and +5% | 2 counts of 256 | 0.062 | 1.938 | ss_1v60_0C | every block extracted | CI 9848329 |
| input-node movement over full scale | 0.5 mV | 0.0057 | 0.494 | ff_2v00_85C | extracted (c) | CI 9848329 |
| the same, with wire resistance, core before the swap switches | 0.5 mV | 0.0065 | 0.494 | ff_2v00_85C | extracted (rc) | make core 13a268c |
| FVF phase margin, both swap phases | at least 55 deg | 69.5 | 14.5 | ss_1v60_0C | every block extracted (c) | CI 9848329 |
| the same, with wire resistance, core before the swap switches | at least 55 deg | 71.2 | 16.2 | ss_1v60_0C | extracted (rc) | make core 13a268c |
| supply current, sensor excitation included | 55 uA | 45.47 | 9.53 | tt_1v80_27C | every block extracted | CI 9848329 |
| model against transistors, x = -5%, 0, +5%, +10% | 1 count of 256 | 0.250 | 0.750 | tt_1v80_27C | model and every block extracted | CI 9848329 |
| resolution over 8192 cycles (stretch) | 0.01 % of x rms | 0.0041 | 0.0059 | tt_1v80_27C | model, noise estimated from .noise | CI 9848329 |
| counter bench failures | 0 | 0 | | no corner | Icarus, RTL and model | CI 9848329 |
| counter outputs unknown after reset | 0 | 0 | | no corner | Icarus, RTL and gate netlist | CI 9848329 |
| counter setup slack, 5% derate | at least 0 ns | 96.3 | 96.3 | ss_n40C_1v60 Liberty | routed, OpenRCX | CI 9848329 |
| counter hold slack, 5% derate | at least 0 ns | 0.19 | 0.19 | ff_n40C_1v95 Liberty | routed, OpenRCX | CI 9848329 |
| counter routing, DRC, antenna and electrical violations | 0 | 0 | | | routed | CI 9848329 |

The density figure is given for each of x = -5%, 0 and +5%, and the margin is that of the worst.
Each density is the count of a 128-cycle segment from reset plus its integrator residue, less one
zero stored at 1.8 V and 27 C from the zero pair straight and crossed on the same die. At x = -5%
about 0.7 count of it is the charge that the steered DAC nodes take from INT and INT's level, and
at ss the x = 0 and +5% readings carry the nominal die's drift to 1.6 V and 0 C (doc/failures.rst).
One segment a corner at x = -5% gave the same code, packet and headroom at reltol 2.5e-5 and a
density within 0.001 count (`benches/channel.py supply --cycles 128`, commit 1f1eae8).

### Rows of the design review

| row | limit | figure | margin | corner | source | run |
|---|---|---|---|---|---|---|
| wrong decisions in every channel, ripple and supply segment | 0 | 0 | | every corner | every block extracted | CI 9848329 |
| INT headroom against 0.3 V from either rail | at least 0 mV | 183.4 | 183.4 | ss_1v60_0C | the same | CI 9848329 |
| the same, ripple segments | at least 0 mV | 171.9 | 171.9 | ss_1v60_0C | the same | CI 9848329 |
| Ir against Iref/8 | 0.3 % | 0.104 | 0.196 | ff_2v00_85C | extracted (c) | CI 9848329 |
| PMOS flip ratio | 0.15 % | 0.0054 | 0.145 | ss_1v60_0C | extracted (c) | CI 9848329 |
| VRST movement at +-1.5 uA | 50 mV | 24.9 | 25.1 | ff_2v00_85C | extracted (c) | CI 9848329 |
| VREF against VDD/2 | 30 mV | below 1e-8 | 30 | every corner | extracted (c) | CI 9848329 |
| bit-dependent charge into INT | 1.0 fC a cycle | 0.74 | 0.26 | ss_1v60_0C | every block extracted | CI 9848329 |
| charge into INT at each swap edge | 100 fC | 8.4 | 91.6 | ss_1v60_0C | every block extracted | CI 9848329 |
| CLK rise to PHI2 rise | 40 ns | 32.0 | 8.0 | ss_1v60_0C | clock generator and comparator extracted | CI 9848329 |
| PHI1 to PHI2 gap | at least 1 ns | 1.79 | 0.79 | ff_2v00_85C | the same | CI 9848329 |
| the same, clock generator alone | at least 1 ns | 1.85 | 0.85 | ff_2v00_85C | extracted (c) | CI 9848329 |
| comparator decisions at +-1 mV | 0 errors | 0 | | every corner | clock generator and comparator extracted | CI 9848329 |
| comparator decisions at +-1 mV and at 0.3 V and VDD - 0.3 V, comparator alone | 0 errors | 0 | | every corner | extracted (c) | CI 9848329 |
| select switch on-resistance | 20 ohm | 12.0 | 8.0 | ss_1v60_0C | extracted (c) | CI 9848329 |
| select switch off-current | 10 nA | 1.45 | 8.55 | ff_2v00_85C | extracted (c) | CI 9848329 |
| gain pair density from DC currents | 0.3027 to 0.3127 | 0.30753 to 0.30759 | 0.0048 | every corner | extracted (c) | CI 9848329 |
| the same, test pairs alone with wire resistance | 0.3027 to 0.3127 | 0.3080 to 0.3081 | 0.0046 | every corner | extracted (rc) | CI 9848329 |
| conductance at INT with the reset open | 0.5 nS | below 1e-7 | 0.5 | ff_2v00_85C | extracted (c) | CI 9848329 |
| stored-zero residue, 3 sigma of 30 samples, 1.6 V 0 C and 2.0 V 85 C, x = 0 and -5% | within 2 counts of 256 | -0.51, 0.94, 0.60, 1.00 | 1.00 | tt_1v80_27C | every block extracted | CI c441eec |
| the same | within 2 counts of 256 | -0.68, -0.94, 0.53, 0.84 | 1.06 | ss_1v60_0C | the same | CI c441eec |
| the same | within 2 counts of 256 | -0.50, 1.29, 1.02, 1.53 | 0.47 | ff_2v00_85C | the same | CI c441eec |
| the same, 200 samples at each process | within 2 counts of 256 | -0.53, -1.10, 0.60, 1.08 (tt); -0.76, -1.21, 0.52, 0.98 (ss); -0.49, 1.19, 0.96, 1.46 (ff) | 0.54 | tt, ss, ff | extracted core, test pairs schematic | make mismatch 1f1eae8 |
| model through the test procedure, 8192-cycle windows | 2 counts of 256 | 0.40 | 1.60 | tt_1v80_27C | model | CI 9848329 |
| model gain pair density after the stored zero | 0.3027 to 0.3127 | 0.30688 | 0.0042 | tt_1v80_27C | model | CI 9848329 |
| dead band, widest flat of a noiseless model ramp across D = 0 (stretch) | 0.01 % of x | 0.010 | 0 | tt_1v80_27C | model | CI 9848329 |

### Density budget

The allowances of the density error at x = -5%, in counts of 256, with the row that measures each
line where one does (CI 9848329, extracted). At x = -5% the reading is about 108 counts, so a
ratio error of 0.1% costs 0.11 count.

| line | allowance | measured | row and corner |
|---|---|---|---|
| residue estimate of each segment, packet from the same run | 0.05 | 0.001 at reltol 2.5e-5 | one segment a corner, outside CI |
| drift of the subtraction ratio between the stored zero and the corner, 8 times its change | 0.41 | | zero-procedure rows |
| Ir against Iref/8, mean of sink and source | 0.32 | 0.11 (0.104%) | `ir_ratio`, ff_2v00_85C |
| input resistance against R0 | 0.22 | | `input_node` |
| PMOS flip ratio in the subtraction | 0.16 | 0.006 (0.0054%) | `flip_ratio`, ss_1v60_0C |
| shunt copy ratio against the Ir copy | 0.11 | | |
| output resistance at INT over +-0.4 V | 0.11 | | |
| bit-dependent charge into INT, 1.0 fC a cycle | 0.20 | 0.15 (0.74 fC) | `bit_charge`, ss_1v60_0C |
| select switch on-resistance against R0 | 0.11 | 0.07 (12.0 ohm) | `select_ron`, ss_1v60_0C |
| zero pair's paths against the external paths, 9.8 ohm a count | 0.05 | 0.022 (0.22 ohm) | `test_pairs_paths.path_counts` of signoff/test_pairs.toml, every corner, rc extraction |
| sum | 1.74 | | against the limit of 2 |

### Mismatch

The zero-procedure rows at 200 fixed-seed samples a process (make mismatch 1f1eae8), in counts of
256. The nominal die is the same reading with the mismatch off; the sigma at the tester is that of
the residue at 1.8 V and 27 C at the same x, and the drift is the reading less that residue. The
row figure is signoff's 3 sigma about the mean. The README has the whole tables, offsets included.

| process | reading | nominal die | sigma | sigma at the tester | sigma of the drift | nominal + 3 sigma | row figure |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.6 V, 0 C, x = 0 | -0.256 | 0.089 | 0.002 | 0.090 | 0.524 | -0.53 |
| tt_1v80_27C | 1.6 V, 0 C, x = -5% | -0.066 | 0.336 | 0.277 | 0.095 | 1.074 | -1.10 |
| tt_1v80_27C | 2.0 V, 85 C, x = 0 | 0.188 | 0.134 | 0.002 | 0.134 | 0.590 | 0.60 |
| tt_1v80_27C | 2.0 V, 85 C, x = -5% | 0.405 | 0.229 | 0.277 | 0.143 | 1.093 | 1.08 |
| ss_1v60_0C | 1.6 V, 0 C, x = 0 | -0.414 | 0.114 | 0.049 | 0.098 | 0.756 | -0.76 |
| ss_1v60_0C | 1.6 V, 0 C, x = -5% | -0.209 | 0.326 | 0.267 | 0.103 | 1.188 | -1.21 |
| ss_1v60_0C | 2.0 V, 85 C, x = 0 | 0.121 | 0.130 | 0.049 | 0.118 | 0.511 | 0.52 |
| ss_1v60_0C | 2.0 V, 85 C, x = -5% | 0.312 | 0.225 | 0.267 | 0.126 | 0.985 | 0.98 |
| ff_2v00_85C | 1.6 V, 0 C, x = 0 | -0.095 | 0.128 | 0.092 | 0.098 | 0.480 | -0.49 |
| ff_2v00_85C | 1.6 V, 0 C, x = -5% | 0.108 | 0.374 | 0.312 | 0.105 | 1.231 | 1.19 |
| ff_2v00_85C | 2.0 V, 85 C, x = 0 | 0.344 | 0.206 | 0.092 | 0.174 | 0.963 | 0.96 |
| ff_2v00_85C | 2.0 V, 85 C, x = -5% | 0.637 | 0.281 | 0.312 | 0.184 | 1.480 | 1.46 |

The target for the nominal die plus 3 sigma is 1.5 counts at every process, and the limit of each
row 2.

## Supply current and area

The supply current is 45.47 uA at tt_1v80_27C and x = -5% (CI 9848329). It includes the sensor and
reference excitation of 21.9 uA and the 1 uA bias current, which all hang from VDD. The counter is
cosimulated and draws nothing in that run. The counter's flow puts its own current at 4.07 uA
(7.32 uW at 1.8 V, 1 MHz, BIT toggling every cycle, RST and TEST static; typical Liberty
tt_025C_1v80, routed, CI 9848329), so the channel with its counter takes about 49.5 uA, against
55 uA.

| block | area | source |
|---|---|---|
| input core (buffer and mirror bank) | 163,146 um2 (376.26 x 433.60 um) | drawn layout, layout/core.tcl |
| test pairs | 77,609 um2 (380.65 x 203.89 um) | drawn layout, layout/test_pairs.tcl |
| integrator | 4,168 um2 (97.6 x 42.7 um) | drawn layout, layout/integrator.tcl |
| comparator | 7,388 um2 (84.96 x 86.95 um) | drawn layout, layout/comparator.tcl |
| clock generator | 1,634 um2 (62.2 x 26.3 um) | drawn layout, layout/clock_gen.tcl |
| window counter | 81 x 81 um die, 345 cells | routed by the stock flow, counter ec31191 |
| channel floorplan | 419,963 um2 (776.9 x 540.6 um) | blocks placed with 20 um channels, counter and top-level routing not included (layout/floorplan.py) |

The block areas are the bounding boxes of the GDS from `make layout` on commit c187c4a, and the
floorplan's on commit 9848329.

## Production test

The tester runs at 1.8 V and 27 C. Each step below sets the TEST pins during RST (held for at
least three CLK rises, and after power-up as How it is used says) and reads the first window after
RST falls. A tester that changes the pins while the channel runs must skip the withheld window
after each change instead.

1. TEST_ZERO = 1, TEST_GAIN = 0: one window gives the zero count Z1.
2. TEST_ZERO = 1, TEST_GAIN = 1: one window gives the crossed zero count Z2.
3. Store the zero as Z = (Z1 + Z2) / 2, which cancels the zero pair's own mismatch.
4. TEST_ZERO = 0, TEST_GAIN = 1: one window gives the gain count G. (G - Z) / N must read 0.3077
   within 0.005.
5. In use, with both TEST pins low, a reading is (CODE - Z) / N.

`make tester` runs this procedure at tt_1v80_27C. On transistors each step is a 1024-cycle window
from its own reset, in its own ngspice process, and the reading is the sensor at x = +5%. The
model runs the same steps in one sequence with the product's 8192-cycle window, with the TEST
changes restarting its window.

The stored counts of make tester ec31191:

| step | transistors, 1024 cycles | model, 8192 cycles |
|---|---|---|
| zero pair, Z1 | 0 | -16 |
| zero pair crossed, Z2 | 0 | -14 |
| stored zero Z | 0.0 | -15.0 |
| gain pair, G | 312 | 2502 |
| (G - Z) / N, 0.3077 expected | 0.30469 | 0.30725 |
| reading at x = +5% | 388 | 3096 |
| reading less Z, as x | +4.972% | +4.984% |

A 1024-cycle count carries up to one count of quantization (0.1% of full scale), so the tester's
gain figure is good to about 0.001 there. Every transistor step decided right, and the residue
corrected gain density was 0.30641 after the zero (78.231 and -0.210 counts of 256). These 1024-cycle
segments run at the settings of the density segments, whose check at a four times tighter reltol
was made once at each corner on 64-cycle segments (doc/failures.rst), not on these.

## Channel model

The model (model/woomet_model.sv) is a real-number SystemVerilog model that updates once a clock
period. It reads like the equations of the channel:

- Each follower holds its input at a zero-current level V0 behind R_IN, so Is = (VDD - V0s) /
  (Rs + R_SELECT + R_IN), and Iref likewise.
- The subtraction gives Idiff = COPY_GAIN (FLIP Iref - Is) - G_OUT (V - VREF).
- The DAC sinks SINK_RATIO Iref/8 + G_SINK (V - VREF) or sources SOURCE_RATIO Iref/8 -
  G_SOURCE (V - VREF), as the bit says.
- The integrator steps by T (Idiff + Idac + In) / C_INT, plus Q_TRANSITION / C_INT when the bit
  changes.
- The comparator decides on V > VREF. Its own offset is not fitted. It shifts where INT sits, and
  through the conductance at INT 1 mV of it moves the density by about 0.001 count of 256
  (estimate from the fitted conductances, not simulated).
- The counter is the RTL itself (rtl/window_counter.sv).
- In is a seeded noise current with the white floor and the 1/f part of the core's .noise
  spectrum (model/current_noise.sv). ngspice's transient is noiseless, so every noise figure is an
  estimate from .noise.

The model bench (benches/model.py) fits every parameter at the corner from block runs on the
corner's cells. The DC of core and test pairs (benches/model_core.spice) gives the input law, the
subtraction, the DAC and its conductances, and each pair as the resistance that its follower
sees. An AC run of INT with the integrator, core, comparator and wire load gives C_INT. The
kickback bench gives Q_TRANSITION, and .noise of the core (benches/model_noise.spice) gives the
noise. The model refuses to compile unless every fitted parameter is given and no unknown one is.
The bench then runs the model with its noise off and four transistor segments of 128 cycles from
reset, at x = -5%, 0 and +5%, where R_IN, COPY_GAIN and FLIP are fitted, and at +10%, off the fit
points and inside the usable range. Each density is the count plus the integrator residue.

The parameters fitted at tt_1v80_27C (model bench of CI 9848329, every block extracted):

| parameter | value | from |
|---|---|---|
| VDD - V0, both inputs | 203.2 mV | DC of core and test pairs |
| R_IN, follower input resistance | 4.09 ohm | the same, x = -5% against +5% |
| R_SELECT, select switch | 6.79 ohm | the same |
| COPY_GAIN | 0.99942 | the same |
| FLIP | 0.99987 | the same |
| SINK_RATIO, 8 Ir / Iref | 1.00055 | the same, sink on INT at VREF |
| SOURCE_RATIO | 1.00038 | the same, source on INT at VREF |
| G_SINK, G_SOURCE, G_OUT | 0.56, 0.08 and 4.12 nS | the same, INT at VREF -+ 0.25 V |
| zero pair, each side with its switch | 19,951.1 ohm | the same |
| gain pair, sensor and reference side | 20,748.9 and 19,951.1 ohm | the same |
| VREF, VRST | 0.9000 and 0.8979 V | the same |
| C_INT | 5.590 pF | AC of INT with integrator, core, comparator and wire load; 231 fF of it is the extraction's second count of the MIM plates (signoff/pending, mim_extraction) |
| Q_TRANSITION | -0.044 fC a bit change | kickback bench |
| noise floor | 4.06e-23 A2/Hz (6.4 pA/rtHz) | .noise of core, sink and source on INT averaged |
| 1/f noise | 1.74e-20 A2, corner at 430 Hz | the same, fitted from 1 Hz to 10 kHz |

| x | model (counts of 256) | transistors (counts of 256) | difference |
|---|---|---|---|
| -5% | -107.825 | -107.575 | 0.250 |
| 0 | -0.377 | -0.559 | 0.183 |
| +5% | 96.999 | 97.040 | 0.040 |
| +10% | 185.453 | 185.405 | 0.048 |

These densities are raw, with no zero correction, and both start from the same reset (model bench
of CI 9848329). The largest difference, 0.25 count at x = -5%, is the agreement figure; the model
leaves out the charge that the steered DAC nodes take from INT, which is largest there.

The transistor bench takes its packet from the INT steps 60 ns after each CLK rise, which catch
the first 20 ns of the next bit's current and the charge of each steering change. It therefore
reads 211 to 218 mV where the model's packet, Ir T / C, is 227 mV. The packet only scales the
residue term, so the densities agree all the same.

`make records` runs what is too long for CI on the model fitted at tt_1v80_27C (make records
ec31191):

- Linearity through the test procedure, x from -9% to +11% in steps of 1%, one 8192-cycle window
  each after the stored zero: the largest error is 0.39 count of 256, at x = -9%, and it stays
  within 0.30 from -8% to +11%.
- Two records of 1024 windows each, at x = 0 and +5%: codes from -20 to -6 and from 3096 to 3108,
  rms 0.0038% and 0.0041% of x. The noise in them is the estimate from .noise, so these are
  estimates too. The model bench's own figure over 64 windows at x = 0 is 0.0043%.

The model_window bench also ramps the noiseless model across D = 0 in steps of 0.001% of x, one
8192-cycle window a step, and prints the widest span over which the code does not move. It reads
0.010% of x (CI 9848329), code 0 from +0.010% to +0.019% of x, at the stretch target of 0.01%. The
conductance at INT (G_OUT plus the mean of G_SINK and G_SOURCE, 4.4 nS, against 5.59 pF) leaks
7.9e-4 of INT's offset a period, and a first-order loop with that leak locks its pattern over
about +-0.005% of x around D = 0. It read 0.013% with 5.6 nS before the swap switches went under
the cascodes.

### Not modelled

The model leaves out the following. Each was checked against model/woomet_model.sv and its fit.

- The comparator's offset, noise, delay and metastability. The decision is instant and exact.
- The leak current's change within a period. It is taken at the INT level at the start of each
  period.
- The dependence of the bit-change charge on INT. Q_TRANSITION is one constant.
- The leakage of the reset switch at INT. The integrator fit reads capacitance only.
- The supply and temperature dependence of the core. Every core parameter is fixed at the fit
  corner, and VDD and temperature reach only the external sensor and reference.
- Mismatch, and with it the swap of the matched pairs, which the model's counter drives to no
  circuit. The model is the nominal die, whose two phases balance alike.
- The charge of each swap edge into INT, at most a few fC (row `swap_charge`).
- The charge that a steered DAC half's output node takes from INT as it follows INT, which
  depends on where INT swings (doc/failures.rst, "x = -5% short at tt").
- The sensor's own 1/f noise. The bench resistors carry thermal noise only, and the core's noise is
  the .noise spectrum at x = 0 with INT held at VREF, white above 10 kHz and without 1/f below
  0.1 Hz. The integrator, comparator and clock generator add none.
- Conductances and ratios away from x = 0, and any nonlinearity of the input law beyond its fit at
  x = -5% and +5%. The conductances at INT are linear, fitted at VREF -+ 0.25 V.
- The difference between the two select switches. R_SELECT is their mean.
- Settling of the pads and followers after RST or a TEST change. INT starts at VRST for every x,
  where the transistors read INT - VREF at release of -8 to +11 mV from x = -5% to +10%.
- Clipping of INT and loss of DAC headroom near the rails.
- Supply ripple, the supply's source resistance and the supply current.
- The clock phases and switching edges of the DAC. Its charge is the current times T, plus the
  fitted bit-change charge.

## Window counter

The counter (rtl/window_counter.sv) samples BIT on each CLK rise and counts N1 - N0 over 8192
cycles. RST clears it, and the first window opens on the first rise after RST falls. The TEST pins
pass a two-stage synchroniser with no reset, and a change restarts the window and withholds VALID
for one window. Its SWAP output is low for the first half of each window and high for the second,
moving on the CLK fall, and drives the swap switches of the input core.

| figure | value | run |
|---|---|---|
| counter bench | 0 failures in RTL cases at windows of 16, 64, 260, 1024 and 8192, with RST and each TEST pin toggled mid-window, SWAP checked after every CLK fall and its phases counted in every window, and in model cases at 256 and 8192 | CI 52e636d |
| reset test | 0 unknown outputs after reset, SWAP included, on the RTL and on a Yosys gate netlist | CI 52e636d |
| flow | stock OpenROAD flow, sky130hd, 1 us clock | CI 52e636d |
| setup slack | 96.3 ns at ss_n40C_1v60 with a 5% derate, on SWAP, which must reach the core within 100 ns of the CLK fall | CI 52e636d |
| hold slack | 0.19 ns at ff_n40C_1v95 with a 5% derate | CI 52e636d |
| violations | 0 (routing DRC, KLayout DRC, antenna, slew, capacitance, fanout, placement) | CI 52e636d |

The flow's `make lvs` fails as installed, so the routed counter has no LVS.

## Plots

Density error against x after the stored zero. The points are the 256-cycle transistor segments of
the clean-clone CI of commit 251b431 at each corner, before the clock generator's change for the
1 ns gap; the line is the model through the test procedure with 8192-cycle
windows (make records ec31191).

![density error](density_error.png)

Loop gain and phase of the sensor-side FVF, extracted core with capacitance, at each corner
(`signoff sim signoff/woomet.toml fvf_loop` in make plots, on the circuits of commit ec31191).

![FVF loop](fvf_loop.png)

x read from each of 1024 windows of 8192 cycles at x = 0, before zero correction, model with the
noise estimated from .noise (make records ec31191). Codes of an even window are even, so the bars
stand two counts apart.

![model noise](model_noise.png)

The floorplan and the layout of each block (make png, from the GDS of commit c187c4a).

![floorplan](floorplan_layout.png)
![core layout](core_layout.png)
![test pairs layout](test_pairs_layout.png)
![integrator layout](integrator_layout.png)
![comparator layout](comparator_layout.png)
![clock generator layout](clock_gen_layout.png)

Schematics of the leaves (make png):

![core](schematic_core.png)
![input buffer](schematic_input_buffer.png)
![mirror bank](schematic_mirror_bank.png)
![integrator](schematic_integrator.png)
![comparator](schematic_comparator.png)
![clock generator](schematic_clock_gen.png)
![test pairs](schematic_test_pairs.png)

The plots are written by doc/plots.py from the logs of those runs (`make plots`).

## Open items

Every row of the specification is met. These items stay open in signoff/pending:

| item | best figure | aim |
|---|---|---|
| cycle_time | 1.1 s of CPU a channel cycle alone on the extracted core (0.8 on the schematic), 1.53 to 1.73 s under CI's load with every block drawn (CI c441eec) | 0.4 s |
| input_node_rc | 0.0065 mV and 71.2 deg with wire resistance on the core before its swap switches (make core 13a268c), outside CI | in CI |
| bench_measurement_tests | the block benches' own measurements have no tests | tests |
| ci_cpu_time | 152 CPU-minutes and 30 min with every block drawn (CI 500a0c8), 161 and 31 (CI c441eec), 182 and 37 on a slower run of the same circuits (CI 9848329) | 150 CPU-minutes and 30 min on 8 cores |
| segment_int_sample | INT is read 35 ns after the DAC switches: packet 2 to 8% low, about 0.1 count of window-end error on 128-cycle segments | INT read before the switching |
| mim_extraction | tool: the extraction counts 231 fF between the integrator's MIM plates on top of the devices, 4.6% of C_INT | the MIM devices alone |
