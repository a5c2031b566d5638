# Woomet

Woomet is the readout channel of an implantable blood-pressure sensor, transistor-level analog IP
on SKY130 1.8 V devices. It drives one piezoresistor and a matched reference resistor into a
current-sensing input buffer, and a synchronized charge-balancing first-order modulator turns their
difference current into a signed pulse count. The switched reference current Ir is mirrored from
the reference branch at 1:8, so the conversion law is a pure resistance ratio:

    D = (N1 - N0) / N = 8x / (1 + x),   x = dR / R0

The channel runs from 1.6 to 2.0 V and from 0 to 85 C. R0 is 20 kOhm, each branch carries about
10 uA, Ir is 1.25 uA and the clock is 1 MHz. The current-sensing input and the charge-balancing
modulator follow the scheme of A Low-Voltage Low-Power CMOS Interface Circuit for Piezoresistive
Transducer (master's thesis, King Mongkut's Institute of Technology Ladkrabang, 2007), sections
4.3 and 5.6.

```
 VDD ──┬────────────┐
    sensor      reference            test_pairs: zero pair, gain pair 26:25
       │            │                 and eight select switches (TEST_ZERO, TEST_GAIN)
     SENSE ──┐  ┌── REF
           select switches
             XS    XR
        ┌────┴────┴─────────────── core ────────────────────────┐
        │ input_buffer: two FVFs at VDD - 200 mV, Idiff = Iref - Is │
        │ mirror_bank:  bias, replica, VREF, VRST,                   │
        │               Ir = Iref/8 sink and source, steered         │
        │ every matched 1:1 pair swapped at mid-window (SWAP)        │
        └───────────────────────┬─────────────────────────────────┘
                                INT ── integrator (5 pF MIM, reset to VRST)
                                 │
   CLK ── clock_gen ── PHI1/PHI2 ─ comparator (StrongARM, SR latch, retiming latch)
                                 │        └─ DSNK, DSRC steer the Ir halves
                                BIT ── window_counter (SystemVerilog) ── CODE[14:0], VALID, SWAP
```

## Results

The figures below come from the `.ci/run` in a clean clone of commit 9848329 on 2026-12-24, the
first with every block drawn, except the rows marked `make core` (one run of that target on the
core before its swap switches, commit 13a268c) and the zero-procedure rows, whose runs in that CI
stopped in the bench's own check (doc/failures.rst) and which come from the clean-clone CI of
commit c441eec, after the fix. That CI ended in SIGNOFF PASS on every configuration with every
other figure the same. Every block is
simulated from its drawn layout with the capacitance extracted and the parallel units merged
(build/layout/NAME_merged.spice), and the nets between blocks carry the wire loads of
`spice/woomet_channel.spice`. Each block's own row runs on that block alone in its own
configuration. The worst of the three corners is given unless a corner is named, and the table of
every CI run is in build/signoff/NAME/spec/table.md. doc/datasheet.md has every row with its margin.

| row | limit | figure | where | source |
|---|---|---|---|---|
| density against 8x/(1+x) on the stored zero, x = -5%, 0, +5% | 2 counts of 256 | 0.78, 0.01, 0.08 | tt_1v80_27C | every block extracted |
| the same | 2 counts of 256 | 0.33, 1.10, 1.15 | ss_1v60_0C | the same |
| the same | 2 counts of 256 | 1.38, 0.33, 0.37 | ff_2v00_85C | the same |
| wrong decisions in every channel, ripple and supply segment | 0 | 0 | every corner | the same |
| INT headroom against 0.3 V from either rail | at least 0 mV | 183.4 (channel), 171.9 (ripple) | ss_1v60_0C | the same |
| supply ripple count shift, x = -5% and +5% | 2 counts of 256 | 0.04 and 0.06 (ss), 0.02 and 0.03 (ff) | ss_1v60_0C, ff_2v00_85C | the same |
| supply current at x = -5%, sensor excitation included | 55 uA | 45.47 | tt_1v80_27C | the same |
| bit-dependent charge into INT (R5) | 1.0 fC a cycle | 0.74 | ss_1v60_0C | the same |
| charge into INT at each swap edge | 100 fC | 8.4 | ss_1v60_0C | the same |
| input-referred offset sigma, mean of the swap phases, 30 samples | 0.5 % of x | 0.099, 0.093, 0.109 | tt, ss and ff | the same |
| residue of the stored zero, 3 sigma of 30 samples, 1.6 V 0 C at x = 0 and -5%, 2.0 V 85 C at x = 0 and -5% | within 2 counts of 256 | -0.51, 0.94, 0.60, 1.00 | tt_1v80_27C | the same |
| the same | within 2 counts of 256 | -0.68, -0.94, 0.53, 0.84 | ss_1v60_0C | the same |
| the same | within 2 counts of 256 | -0.50, 1.29, 1.02, 1.53 | ff_2v00_85C | the same |
| input-node movement, x = -5% to +5% | 0.5 mV | 0.0057 | ff_2v00_85C | extracted (c) |
| the same, `make core` | 0.5 mV | 0.0065 | ff_2v00_85C | extracted (rc), core before the swap |
| FVF phase margin, two-node return ratio, both swap phases | at least 55 deg | 69.5 | ss_1v60_0C | every block extracted (c) |
| the same, core alone (signoff/core.toml) | at least 55 deg | 71.2 | ss_1v60_0C | extracted (c) |
| the same, `make core` | at least 55 deg | 71.2 | ss_1v60_0C | extracted (rc), core before the swap |
| Ir against Iref/8 (R8) | 0.3 % | 0.104 | ff_2v00_85C | extracted (c) |
| PMOS flip ratio (R9) | 0.15 % | 0.0054 | ss_1v60_0C | extracted (c) |
| VRST movement at +-1.5 uA (R1) | 50 mV | 24.9 | ff_2v00_85C | extracted (c) |
| VREF against VDD/2 (R7) | 30 mV | below 1e-8 | every corner | extracted (c) |
| CLK rise to PHI2 rise (R7) | 40 ns | 32.0 | ss_1v60_0C | clock generator and comparator extracted |
| PHI1 to PHI2 gap (D8) | at least 1 ns | 1.79 | ff_2v00_85C | the same |
| the same, clock generator alone (signoff/clock_gen.toml) | at least 1 ns | 1.85 | ff_2v00_85C | extracted (c) |
| comparator decisions at +-1 mV | 0 errors | 0 | every corner | clock generator and comparator extracted |
| the same and at the window edges, comparator alone (signoff/comparator.toml) | 0 errors | 0 | every corner | extracted (c) |
| select switch on-resistance | 20 ohm | 12.0 | ss_1v60_0C | extracted (c) |
| select switch off-current | 10 nA | 1.45 | ff_2v00_85C | extracted (c) |
| gain pair density, 0.3077 nominal | 0.3027 to 0.3127 | 0.30753 to 0.30759 | every corner | extracted (c) |
| the same, test pairs alone with wire resistance (signoff/test_pairs.toml) | 0.3027 to 0.3127 | 0.3080 to 0.3081 | every corner | extracted (rc) |
| zero pair's paths against the external paths (D15), printed | | 0.22 ohm, 0.022 count of 256 | every corner | extracted (rc) |
| conductance at INT with the reset open (signoff/integrator.toml) | 0.5 nS | below 1e-7, with a constant 1.4 pA | ff_2v00_85C | extracted (c) |
| model against transistors, x = -5%, 0, +5% and +10%, 128-cycle segments from reset, model noiseless | 1 count of 256 | 0.250 | tt_1v80_27C | model and every block extracted |
| model through the test procedure, 8192-cycle windows, x = -5%, 0, +5% | 2 counts of 256 | 0.40 | tt_1v80_27C | model |
| model gain pair count after the stored zero | 0.3027 to 0.3127 | 0.30688 | tt_1v80_27C | model |
| resolution over an 8192-cycle window (stretch), noise from .noise | 0.01 % of x rms | 0.0041 | tt_1v80_27C | model, estimate from .noise |
| dead band, widest flat of a noiseless ramp across D = 0 (stretch, D7) | 0.01 % of x | 0.010 | tt_1v80_27C | model |
| counter bench failures, RTL at windows of 16 to 8192 and the model at 256 and 8192, SWAP included | 0 | 0 | no corner | Icarus |
| unknown counter outputs after reset, RTL and gates | 0 | 0 | no corner | Icarus |
| counter setup and hold slack, 5% derate | at least 0 ns | 96.3 and 0.19 | ss_n40C_1v60 and ff_n40C_1v95 Liberty | routed |
| routing, DRC, antenna and electrical violations of the counter | 0 | 0 | | routed |
| counter supply current at 1 MHz, BIT toggling each cycle (D10) | | 4.07 uA (7.32 uW) | tt_025C_1v80 Liberty | routed |
| area of every block and of the floorplan | | see Layout | | layout |

The density rows hold with a zero stored at the tester's 1.8 V and 27 C, and the rows of the zero
procedure under mismatch hold at the supply and temperature limits at every process, with the
matched pairs of the core swapped at mid-window (doc/failures.rst). The counter's own 4.1 uA is
not in the supply row, whose cosimulated counter draws nothing; with it the channel takes 49.5 uA
at tt_1v80_27C and x = -5%, against 55. The setup slack is that of SWAP, which leaves its
flip-flop on the CLK fall and must reach the core within 100 ns of it. What is still open is
listed in `signoff/pending`.

## Blocks

| cell | file | contents |
|---|---|---|
| input_buffer | xschem/input_buffer.sch | two flipped voltage followers, shunt copies, PMOS flip, subtraction into INT, swap switches of the shunt and copy pairs, the flip and the IB sinks |
| mirror_bank | xschem/mirror_bank.sch | bias from IBIAS, VCM replica, cascode biases, VREF, VRST, Ir sink and source with steering, swap switches of the Ir flip and the SWAP driver |
| core | xschem/core.sch, layout/core.tcl | wrapper of input_buffer and mirror_bank, and its common-centroid layout in Magic Tcl |
| integrator | xschem/integrator.sch, layout/integrator.tcl | 5 pF cap_mim_m3_1 and the reset switch to VRST |
| comparator | xschem/comparator.sch, layout/comparator.tcl | StrongARM, SR latch, retiming latch, DAC steering gates |
| clock_gen | xschem/clock_gen.sch, layout/clock_gen.tcl | PHI1 evaluate pulse after each CLK rise, PHI2 for the rest of the period |
| test_pairs | xschem/test_pairs.sch, layout/test_pairs.tcl | res_high_po zero and gain pairs, eight select switches, TEST decode |
| drawing helpers | layout/lib.tcl | unit cells from the PDK's Magic generators, rows, guard rings and trunks, shared by every block script |
| blocks, extracted | layout/merge_parallel.py | each block's extraction with the parallel units of each device merged, which the channel benches run on |
| floorplan | layout/floorplan.py | the blocks placed as on the chip, with their areas and the routes between them |
| woomet_channel | spice/woomet_channel.spice | the channel above the leaves, with wire loads and the counter |
| window_counter | rtl/window_counter.sv | N1 - N0 over a window of 8192 cycles (64, 70, 128, 256 or 1024 in the benches), and the SWAP phase |
| window counter flow | flow/counter_flow.sh, flow/counter/ | the counter through the stock OpenROAD flow on sky130hd |
| channel model | model/woomet_model.sv, model/current_noise.sv | real-number SystemVerilog model of the channel, with the counter's RTL inside |

The .sch files are the sources of the schematics. Each leaf is drawn with wires, and its netlist
was compared device by device with the one before the redraw (byte-identical). `make png` prints
the schematics to doc/schematic_CELL.png, which doc/datasheet.md shows.

## Layout

Every block is drawn by a short Magic Tcl script (layout/NAME.tcl) from single-finger units of the
PDK's Magic generators, with every wire drawn by the script and the shared helpers in
layout/lib.tcl. `make layout` writes each GDS to build/layout, extracts its capacitance with
`signoff extract` (runs/layout.toml) and writes build/layout/NAME_merged.spice, in which units that
share all four nets and their geometry are one instance and shorted dummies are dropped. For the
core that halves the CPU time and simulates as the unmerged extraction does. Each block has its own
configuration, signoff/NAME.toml, which judges its DRC in Magic and KLayout, its LVS in Netgen and
one row on the block alone. signoff/test_pairs.toml extracts the wire resistance as well, because
one count of 256 in the stored zero is 9.8 ohm between the zero pair's paths and the external ones.

| block | size | area | matching and layout |
|---|---|---|---|
| core | 376.26 x 433.60 um | 163,146 um2 | every matched set common-centroid, dummies at both ends of each array, guard ring around each block, XS and XR on wide metal |
| test_pairs | 380.65 x 203.89 um | 77,609 um2 | zero units A and B in two interleaved rows with a common centroid, gain units S and R interleaved in one row with S's extra unit at the centroid, dummies at both ends of every row, select switches below the pairs on 3 um metal |
| integrator | 97.6 x 42.7 um | 4,168 um2 | two MIM units side by side on one metal4 feed, the reset switches at INT, guard rings |
| comparator | 84.96 x 86.95 um | 7,388 um2 | StrongARM, output inverters and SR latch in two rows mirrored about the centre line with dummies, their shared nets on one stack of strips between the rows, INP and INM on the bottom edge, MIM on INM, retiming latch and DAC drivers above |
| clock_gen | 62.2 x 26.3 um | 1,634 um2 | one row pair of gates with local wires, RDLY as two 40 um segments and CDLY beside it |
| floorplan | 776.9 x 540.6 um | 419,963 um2 | the core at the bottom left, the integrator, clock generator and comparator in one row above it, the test pairs beside it, 20 um between blocks |

The areas are the bounding boxes of the GDS, from `make layout` on commit c187c4a for the blocks
and on commit 9848329 for the floorplan. In the core the
steering switches end the cascode rows of the Ir units, so that the Ir outputs stay inside their
rows (10.8 and 11.8 fF of wiring capacitance). The NMOS swap switches end the nfet cascode row and
the PMOS ones the flip-cascode row, each switch mirrored about its group's centre with its
counterpart, and SWAP, SWAPN and SWAPP leave their rows to the right on risers of their own, with
no extracted coupling to INT or any bias net.

The floorplan places the integrator over the core's INT pin, then the clock generator and the
comparator with INP and INM facing the core, and the test pairs beside the core with their pins
level with its own. Top-level routing is not drawn.
`make layout` prints each route between blocks as the half perimeter of its pins at 0.087 fF/um of
metal3; every one comes to less than the wire load that spice/woomet_channel.spice keeps for that
net (INT 26 against 60 fF, XS and XR 35 against 100 fF, the DAC controls 24 against 25 fF). `make
png` draws the pictures below from the GDS with KLayout.

![floorplan](doc/floorplan_layout.png)

| core | test pairs |
|---|---|
| ![core layout](doc/core_layout.png) | ![test pairs layout](doc/test_pairs_layout.png) |

| integrator | comparator | clock generator |
|---|---|---|
| ![integrator layout](doc/integrator_layout.png) | ![comparator layout](doc/comparator_layout.png) | ![clock generator layout](doc/clock_gen_layout.png) |

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V; the sensor and reference tops sit on VDD |
| SENSE, REF | in | bottoms of the external sensor and reference resistors |
| IBIAS | in | 1 uA bench current into a diode-connected NMOS |
| CLK | in | 1 MHz |
| RST | in | high parks the DAC, ties INT to VRST and clears the counter |
| TEST_ZERO, TEST_GAIN | in | test mode, table below |
| BIT | out | retimed bitstream |
| CODE[14:0], VALID | out | window count in two's complement, and its one-cycle strobe |

SWAP is not a pin: the counter drives it into the core (next section).

| TEST_ZERO | TEST_GAIN | selected on XS and XR |
|---|---|---|
| 0 | 0 | external sensor and reference |
| 1 | 0 | zero pair, straight |
| 1 | 1 | zero pair, crossed |
| 0 | 1 | gain pair, 26:25 units (D = 0.3077) |

## Swap of the matched pairs

Each matched 1:1 pair of the core trades places at mid-window: the sensor shunt and its copy, the
reference shunt and its copy, the two devices of the PMOS flip, the two IB sinks and the two
devices of the Ir flip. The two devices of a pair share their gate, so only their drains move.
Switches connect each device's drain to the source of one cascode or the other (nfet 1/0.15 for
the nfet pairs, two pfet 2/0.15 units for each flip switch), so every cascode stays on its own
output and both sides of a switch sit at one voltage. A pair's mismatch then reads with opposite
signs in the two halves of a window and cancels in its count, while the law stays 8x/(1+x).

| signal | from | function |
|---|---|---|
| SWAP | window counter | low for the first WINDOW/2 periods of each window and high for the rest, moving on the CLK fall; RST and a TEST change restart it with the window |
| SWAPN, SWAPP | two inverters in mirror_bank | gate drives of the switches, full supply swing |

SWAP moves on the CLK fall, half a period from the comparator's decisions, because each swap
puts some charge into INT (row `swap_charge`). The cascodes do not swap. RCP puts the pfet drains
near VDD - 0.27 V, which leaves the flip 0.13 V above saturation at ff_2v00_85C, so the flip
cascodes' own mismatch stays small. The zero-procedure and offset benches balance the DAC in both
phases and take the mean, as the count does.

## Production test

1. Assert RST, set TEST_ZERO = 1, TEST_GAIN = 0, release RST and read one window (zero count Z1).
2. Assert RST, set TEST_ZERO = 1, TEST_GAIN = 1, release RST and read one window (Z2).
3. Store the zero as (Z1 + Z2) / 2, which cancels the zero pair's own mismatch.
4. Assert RST, set TEST_ZERO = 0, TEST_GAIN = 1, release RST and read one window; the gain count
   is this count minus the stored zero, expected 0.3077 of full scale.
5. In use, with both TEST pins low, a reading is the count minus the stored zero.

The tester runs at 1.8 V and 27 C. RST must span at least three CLK rises, because the TEST
synchroniser has no reset, and after power-up until 30 us after VDD starts to rise and 25 us after
it reaches its level. A change of a TEST pin outside reset restarts the window and withholds VALID
for one window; a VALID within two CLK rises of the change still belongs to the old mode.

`make tester` (commit ec31191, tt_1v80_27C) stored a zero of 0.0 and a gain count of 312 from
1024-cycle windows on transistors, a gain density of 0.30469 after the zero, and read x = +5% as
+4.972%. The model with the product's 8192-cycle window stored -15.0 and 2502 (0.30725) and read
+4.984%. doc/datasheet.md has the table.

## How the channel is measured

Each channel segment is its own ngspice process: a supply ramp, a reset of 30 us, then one counter
window of 128 cycles (70 in the ripple runs, 7 whole periods of the 100 kHz ripple). The density
of a segment is its count plus its integrator residue,
D = (N1 - N0)/N + (V_end - V_start)/(N P), where V is INT 60 ns after a CLK rise and the packet P is
half the difference between the mean INT step of a source cycle and of a sink cycle in the same
run. This removes the quantization of a short window, so 128 cycles serve. The bench also checks the
counter's code against the bits of BIT, counts the cycles whose retimed bit disagrees with the sign
of INT - VREF at the CLK rise where it exceeds 10 mV, and takes the smallest headroom of INT
against the 0.3 V that the cascoded sink and source need.

A segment is rejected unless its log holds no error or failed-measure line, every CODE level lies
within 0.1 V of 0 or 1 V, and its echoes agree with the `.param` lines of its own deck: x, cycles,
release and temperature, the sensor and reference resistances as simulated with their tc1, the
TEST pin levels over the window, the supply current above the sensor, reference and bias currents
it includes, and the peak-to-peak of VDD through a 100 ns probe filter (60 to 80 mV in a disturbed
ripple run, under 5 mV in a clean one, where the supply level is checked too).

The density rows run the production test: the zero pair straight and crossed at 1.8 V and 27 C
with the corner's process, then the sensor at x = -5%, 0 and +5% at the corner's supply and
temperature, each reading less that one stored zero (`benches/channel.py`, `benches/segment.spice`).

## Channel model

model/woomet_model.sv is a real-number SystemVerilog model of the channel, one update a clock
period, with the counter's RTL inside. Its equations are those of the architecture: follower
inputs behind R_IN, the subtraction COPY_GAIN (FLIP Iref - Is), Ir = Iref/8 with its sink and
source ratios and their conductance at INT, the integrator with the bit-change charge, and a
seeded noise current from the core's .noise spectrum. `make model` fits every parameter from
block runs at tt_1v80_27C on the corner's cells (benches/model.py), then runs the model without
its noise and four transistor segments of 128 cycles from reset, at x = -5%, 0 and +5%, where
R_IN, COPY_GAIN and FLIP are fitted, and at +10%, off the fit points. The model refuses to
compile unless every fitted parameter is given and no unknown one is. In the CI of commit
52e636d the two agreed within 0.322 count of 256 at x = -5%, 0.094 at 0, 0.086 at +5% and 0.024 at
+10%; the model leaves out the charge that a steered DAC half's node takes from INT, which is
largest at x = -5% (doc/failures.rst). doc/datasheet.md lists the
fitted parameters and what the model leaves out. `make records` runs what is too long for CI on
the model.

The conductance at INT (4.4 nS fitted, 4.1 of it the subtraction output and 0.3 the mean of the
DAC halves, against 5.35 pF) leaks 8.3e-4 of INT's offset a period, so the first-order loop locks its pattern
over a band of inputs around D = 0. The model_window bench ramps a noiseless model across D = 0 in
steps of 0.001% of x with 8192-cycle windows and prints the widest flat: 0.010% of x in the CI of
commit 52e636d, at the stretch target of 0.01%, the resolution that the specification asks for. It
read 0.013% with 5.6 nS before the swap switches went under the cascodes, whose on-resistance
raises the output resistance of the copy and flip.

## Planted faults

Each fault is a patch in tests/faults that sign-off applies to a copy, and each must fail its row.
Every block is simulated from its layout, so a circuit slip is drawn in the block's script and its
schematic together, and its build redraws and extracts the block. LVS merges series resistors and
compares no resistor bodies, so it does not see a string drawn one unit short; the rows do.

| patch | slip | caught by |
|---|---|---|
| core_missing_via.patch | one shunt-copy unit of the core layout loses its drain via | LVS, signoff/core.toml |
| test_pairs_missing_via.patch | one unit of the select switch MZAS loses its gate via | LVS, signoff/test_pairs.toml |
| clock_delay_length.patch | the PHI1 delay resistor drawn and netlisted as three 40 um segments (120 um) instead of two | row `evaluate_window` |
| gain_pair_missing_unit.patch | the gain pair's sensor string drawn and netlisted with 25 units instead of 26 | rows `gain_pair` of signoff/test_pairs.toml and `model_gain` |
| counter_valid_after_test.patch | a TEST change restarts the window but no longer withholds VALID | row `counter_bench` |

## Running it

A fresh machine needs the PDK under `PDK_ROOT` and the tools named below. The main job and the tests
are then:

```
make typ            # the channel at typical, 256 cycles at x = -5%, 0 and +5%, against 8x/(1+x)
bash .ci/run        # installs the packages, builds everything and runs make test
```

`make typ` prints the residue-corrected density (`density`) and the raw count (`raw`) of each
segment against the law, with no zero correction, and its wrong decisions and INT headroom.

| target | what it does |
|---|---|
| `make test` | netlists, RTL and layout, the unit tests, then `signoff run` on each block's configuration, side by side, and on `signoff/woomet.toml` |
| `make layout` | draws and extracts every block, merges its parallel units and places the floorplan, printing the areas and the routes between blocks |
| `make corners` | the channel on the production procedure at every corner |
| `make mismatch` | the offset bench and the zero procedure at 200 fixed-seed samples at each process (`runs/mismatch.toml`), and their tables (`benches/mismatch_table.py`) |
| `make int_balance` | the DAC balance of the core against INT's level at tt_1v80_27C, with the conductance at INT (`benches/int_balance.py`) |
| `make crossings` | every block bench and one channel segment at the crossings of the ranges (`runs/crossings.toml`) |
| `make core` | draws the core, checks DRC and LVS, extracts it and reruns the buffer benches with wire resistance |
| `make unit` | tests of the segment and zero-procedure readers on recorded logs, the model and its fit, and the merge of an extracted block |
| `make png` | the layout and floorplan pictures (KLayout, from the GDS) and the schematic pictures |
| `make model` | fits the channel model at tt_1v80_27C and compares it with four transistor segments |
| `make records` | the model's linearity from -9% to +11% of x and two records of 1024 windows (`runs/records.toml`) |
| `make tester` | the production test on transistors (1024-cycle windows) and on the model (8192) (`runs/tester.toml`) |
| `make counter` | the counter bench and the reset test in Icarus |
| `make counter_flow` | the counter through the stock OpenROAD flow, with slack, violations and supply current |
| `make plots` | the datasheet's plots, from a finished sign-off and `make records` |

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`),
as well as xschem, ngspice with d_cosim, Icarus Verilog, Yosys, OpenROAD with its flow scripts
(`FLOW_HOME`, /opt/orfs/flow when unset), Magic and the SKY130 PDK. `make png` also needs xvfb
and pngquant from Debian, and `make plots` matplotlib from PyPI. Sign-off runs
`signoff run` on each configuration in `signoff/`: `woomet.toml` (kind models, the channel and its
blocks) and one of kind analog for each drawn block (`core.toml`, `test_pairs.toml`,
`integrator.toml`, `comparator.toml`, `clock_gen.toml`). Only a last line of SIGNOFF PASS is signed
off. Until every row is met, the last line is SIGNOFF OPEN, and `signoff/pending` lists what is
not met or not built, with the reason.

## Crossings of the ranges

Before the corners count as closed, every block bench and one channel segment at x = -5% and +5%
were run once at each crossing of the supply, temperature and passive ranges, outside CI, with the
runs of `make crossings` (`runs/crossings.toml`, input core extracted with merged units, the other
blocks from their schematics, commit 13a268c, 2026-12-23). The passive crossing of review R7 is
ss_1v60_0C_rhigh_clow (res_high_po high, MIM low).

| crossing | process | VDD | temperature | res_high_po | MIM |
|---|---|---|---|---|---|
| ss_2v00_0C | ss | 2.0 V | 0 C | high | high |
| ff_1v60_85C | ff | 1.6 V | 85 C | low | low |
| ss_1v60_0C_rlow_clow | ss | 1.6 V | 0 C | low | low |
| ff_2v00_85C_rhigh_chigh | ff | 2.0 V | 85 C | high | high |
| ss_1v60_0C_rhigh_clow | ss | 1.6 V | 0 C | high | low |

| bench | figure | limit | ss_2v00_0C | ff_1v60_85C | ss_1v60_0C_rlow_clow | ff_2v00_85C_rhigh_chigh | ss_1v60_0C_rhigh_clow |
|---|---|---|---|---|---|---|---|
| core_dc | ir_error (R8) | 0.3 % | 0.026 | 0.006 | 0.043 | 0.012 | 0.032 |
| core_dc | flip_error (R9) | 0.15 % | 0.0056 | 0.0093 | 0.0128 | 0.0033 | 0.0120 |
| core_dc | vrst_move (R1) | 50 mV | 20.5 | 25.4 | 20.9 | 24.9 | 21.0 |
| core_dc | vref_offset (R7) | 30 mV | 6.9e-09 | 3.6e-09 | 2.9e-09 | below 1e-9 | 5.5e-09 |
| input_node | move | 0.5 mV | 0.0033 | 0.0068 | 0.0049 | 0.0043 | 0.0042 |
| fvf_loop | phase_margin, worse loop | at least 55 deg | 71.0 | 72.2 | 71.6 | 71.5 | 71.3 |
| kickback | charge (R5) | 1.0 fC | 0.161 | 0.142 | 0.647 | 0.134 | 0.751 |
| clock | phi1_ns (R7) | 40 ns | 28.2 | 20.1 | 23.1 | 28.7 | 28.3 |
| clock | gap_ns (D8) | at least 1 ns | 2.00 | 2.46 | 3.19 | 1.75 | 3.19 |
| comparator | errors | 0 | 0 | 0 | 0 | 0 | 0 |
| test_pairs | ron | 20 ohm | 6.58 | 8.32 | 12.6 | 5.61 | 12.6 |
| test_pairs | leak_na | 10 nA | 0.0010 | 0.220 | 0.0010 | 0.220 | 0.0010 |
| test_pairs | gain_density | 0.3027 to 0.3127 | 0.30761 | 0.30755 | 0.30747 | 0.30761 | 0.30753 |

One segment each, before zero correction (law -107.79 at x = -5% and +97.52 at x = +5%):

| crossing | x | density of 256 | raw | packet | wrong decisions | INT headroom |
|---|---|---|---|---|---|---|
| ss_2v00_0C | -5% | -107.68 | -108 | 232.0 mV | 0 | 359 mV |
| ss_2v00_0C | +5% | 97.10 | 96 | 231.8 mV | 0 | 365 mV |
| ff_1v60_85C | -5% | -107.60 | -108 | 209.8 mV | 0 | 186 mV |
| ff_1v60_85C | +5% | 96.89 | 96 | 209.8 mV | 0 | 193 mV |
| ss_1v60_0C_rlow_clow | -5% | -107.98 | -108 | 210.8 mV | 0 | 188 mV |
| ss_1v60_0C_rlow_clow | +5% | 96.65 | 96 | 210.8 mV | 0 | 196 mV |
| ff_2v00_85C_rhigh_chigh | -5% | -107.53 | -108 | 231.0 mV | 0 | 361 mV |
| ff_2v00_85C_rhigh_chigh | +5% | 97.25 | 96 | 231.0 mV | 0 | 366 mV |
| ss_1v60_0C_rhigh_clow | -5% | -108.03 | -108 | 280.3 mV | 0 | 87 mV |
| ss_1v60_0C_rhigh_clow | +5% | 96.47 | 96 | 280.2 mV | 0 | 100 mV |

No block stops working and no row is missed at any crossing. The clock, comparator and kickback
rows were rerun at every crossing once the clock generator's feedback inverters went to L = 4 um
(`signoff sim runs/crossings.toml clock comparator kickback`, commit 5a75e37). The other rows
and the segments are of commit 13a268c, before that change, and were not rerun. None of the
crossings was rerun on the core with its swap switches (commit 52e636d). At the R7
crossing the packet is 280 mV and INT keeps 87 mV of headroom. Before zero correction x = +5% reads 0.3 to 1.1 counts
under the law at every crossing, while x = -5% is within 0.3, so a gain shortfall of about 0.3 to
0.6% is left for the density rows to absorb.

## Mismatch

`make mismatch` ran the offset bench and the zero procedure at 200 fixed-seed samples at each
process (`runs/mismatch.toml`, input core extracted with merged units, commit 1f1eae8, 2026-12-24),
and `benches/mismatch_table.py` wrote the tables below. The zero procedure takes each sample's zero
from the zero pair straight and crossed at 1.8 V and 27 C with the corner's process and reads the
sensor at the supply and temperature limits; each reading is the mean of the DAC balances of the
two swap phases. Offsets are in % of x, residues and zeros in counts of 256. For each row the
nominal die is the same reading with the mismatch switched off, the sigma at the tester is that of
the residue at 1.8 V and 27 C at the same x, and the drift is the row less that residue.

### tt_1v80_27C

Offset before zero correction, 200 samples: mean -0.018 and sigma 0.122 % of x (sigma 0.256 and 0.286 in the first and second swap phase alone), worst -0.332 (seed 98).

| figure | samples | nominal die | mean | sigma | sigma at the tester | sigma of the drift | nominal + 3 sigma | worst sample (seed) |
|---|---|---|---|---|---|---|---|---|
| residue, 1.6 V, 0 C, x = 0 | 200 | -0.256 | -0.262 | 0.089 | 0.002 | 0.090 | 0.524 | -0.533 (175) |
| residue, 1.6 V, 0 C, x = -5% | 200 | -0.066 | -0.091 | 0.336 | 0.277 | 0.095 | 1.074 | -0.989 (51) |
| residue, 2.0 V, 85 C, x = 0 | 200 | 0.188 | 0.195 | 0.134 | 0.002 | 0.134 | 0.590 | 0.530 (175) |
| residue, 2.0 V, 85 C, x = -5% | 200 | 0.405 | 0.394 | 0.229 | 0.277 | 0.143 | 1.093 | 1.119 (127) |
| residue at the tester, x = 0 | 200 | | 0.002 | 0.002 | | | | 0.009 (141) |
| residue at the tester, x = -5% | 200 | | 0.164 | 0.277 | | | | 0.913 (45) |
| stored zero | 200 | | -0.451 | 2.395 | | | | 6.256 (70) |
| offset that the swap cancels, half the phase difference | 200 | | -0.150 | 4.770 | | | | 11.901 (32) |
| zero pair straight less crossed, half | 200 | | -0.172 | 1.626 | | | | -4.312 (160) |
| zero at 17% less sensor current, shift | 200 | | 0.072 | 0.081 | | | | 0.325 (28) |

### ss_1v60_0C

Offset before zero correction, 200 samples: mean -0.035 and sigma 0.115 % of x (sigma 0.258 and 0.286 in the first and second swap phase alone), worst -0.336 (seed 98).

| figure | samples | nominal die | mean | sigma | sigma at the tester | sigma of the drift | nominal + 3 sigma | worst sample (seed) |
|---|---|---|---|---|---|---|---|---|
| residue, 1.6 V, 0 C, x = 0 | 200 | -0.414 | -0.416 | 0.114 | 0.049 | 0.098 | 0.756 | -0.798 (175) |
| residue, 1.6 V, 0 C, x = -5% | 200 | -0.209 | -0.228 | 0.326 | 0.267 | 0.103 | 1.188 | -1.159 (41) |
| residue, 2.0 V, 85 C, x = 0 | 200 | 0.121 | 0.133 | 0.130 | 0.049 | 0.118 | 0.511 | 0.409 (162) |
| residue, 2.0 V, 85 C, x = -5% | 200 | 0.312 | 0.308 | 0.225 | 0.267 | 0.126 | 0.985 | 1.024 (127) |
| residue at the tester, x = 0 | 200 | | -0.048 | 0.049 | | | | -0.196 (28) |
| residue at the tester, x = -5% | 200 | | 0.111 | 0.267 | | | | 0.952 (45) |
| stored zero | 200 | | -0.383 | 2.200 | | | | 5.834 (70) |
| offset that the swap cancels, half the phase difference | 200 | | -0.152 | 4.633 | | | | 11.745 (32) |
| zero pair straight less crossed, half | 200 | | -0.170 | 1.618 | | | | -4.298 (160) |
| zero at 17% less sensor current, shift | 200 | | 0.065 | 0.072 | | | | 0.282 (28) |

### ff_2v00_85C

Offset before zero correction, 200 samples: mean -0.008 and sigma 0.131 % of x (sigma 0.245 and 0.278 in the first and second swap phase alone), worst 0.346 (seed 52).

| figure | samples | nominal die | mean | sigma | sigma at the tester | sigma of the drift | nominal + 3 sigma | worst sample (seed) |
|---|---|---|---|---|---|---|---|---|
| residue, 1.6 V, 0 C, x = 0 | 200 | -0.095 | -0.109 | 0.128 | 0.092 | 0.098 | 0.480 | -0.402 (162) |
| residue, 1.6 V, 0 C, x = -5% | 200 | 0.108 | 0.071 | 0.374 | 0.312 | 0.105 | 1.231 | 1.167 (158) |
| residue, 2.0 V, 85 C, x = 0 | 200 | 0.344 | 0.342 | 0.206 | 0.092 | 0.174 | 0.963 | 0.921 (175) |
| residue, 2.0 V, 85 C, x = -5% | 200 | 0.637 | 0.613 | 0.281 | 0.312 | 0.184 | 1.480 | 1.294 (127) |
| residue at the tester, x = 0 | 200 | | 0.130 | 0.092 | | | | 0.438 (28) |
| residue at the tester, x = -5% | 200 | | 0.323 | 0.312 | | | | 1.146 (158) |
| stored zero | 200 | | -0.608 | 2.682 | | | | -6.855 (175) |
| offset that the swap cancels, half the phase difference | 200 | | -0.146 | 4.939 | | | | 12.631 (41) |
| zero pair straight less crossed, half | 200 | | -0.174 | 1.643 | | | | -4.341 (160) |
| zero at 17% less sensor current, shift | 200 | | 0.080 | 0.097 | | | | 0.384 (28) |

Every row is met at every process. The rows' own figures of signoff (3 sigma about the mean of 200
samples) are -0.53, -1.10, 0.60 and 1.08 at tt, -0.76, -1.21, 0.52 and 0.98 at ss and -0.49, 1.19,
0.96 and 1.46 at ff, and the offset sigma 0.122, 0.115 and 0.131% of x. The nominal die plus
3 sigma stays within 1.48 counts, against the target of 1.5 and the limit of 2; the largest is
the hot reading at x = -5% and ff, where the nominal die alone drifts 0.64 count (its copy and
flip outputs see the supply move by half as much as their inputs, doc/failures.rst). The swap
cancels an offset of 4.6 to 4.9 counts sigma, half the difference of the two phases, and leaves
a stored zero of 2.2 to 2.7 counts sigma, mostly the followers. At x = -5% the 1:8 Ir units leave
0.27 to 0.31 count sigma of gain that no zero removes. The zero pair's own mismatch (1.6 counts
sigma) is cancelled by the crossed reading (review R2).

## Run time

The whole `.ci/run` in a clean clone of commit c441eec, with every block drawn, took 31 minutes of
wall time and 161 CPU-minutes on 8 cores (2026-12-24), against the aims of 30 minutes and 150
CPU-minutes; `.ci/run` prints both as its last line. Every configuration ended in SIGNOFF PASS,
with every figure that of CI 9848329 and the zero-procedure rows those given above. The Makefile
first runs the five block configurations side by side, `nproc / 2` at a time with two processes
each, and then the channel's configuration with `nproc / 2` sign-off jobs that each let a command
bench start two ngspice processes, so no more simulations run than cores; at most 8 ngspice
processes ran at once (counted every 2 s). A second clean-clone run, of commit 500a0c8, which
changes only the comparator bench's phase timing and documents, ended in SIGNOFF PASS on every
configuration with the same figures and took 30 minutes and 152 CPU-minutes (segments of 1.44 to
1.59 s of CPU a cycle). The CPU aim is missed in both and `ci_cpu_time` stays in `signoff/pending`.

The first run with every block drawn, of commit 9848329, took 37 minutes and 182 CPU-minutes with
its zero-procedure runs stopped early; its segments cost 1.82 to 2.35 s of CPU a cycle against 1.53
to 1.73 in the run of c441eec, for the same circuits. One segment at tt cost 1.70 s a cycle with
every block drawn and 1.78 s with only the core drawn, in one run of four that shared the machine,
so the drawn blocks add no measurable cost to a channel cycle; the block configurations add about
12 CPU-minutes and 3 minutes of wall time. The earlier runs with only the core drawn took 27 and
30 minutes and 145 and 161 CPU-minutes for the same work (commits 52e636d and 4fa71ff).

The run of commit 1f1eae8, the same design with 130-cycle ripple segments, took 28 minutes and
155 CPU-minutes: the swap had added 24 switches and 4 inverters to every channel cycle and the
zero procedure and offset rows had gone to three processes. The ripple segments are now 70 cycles,
7 whole periods of the ripple. At both corners and both x, their count shifts were within 0.036
count of 256 of the 130-cycle ones (0.044 and 0.055 against 0.080 and 0.058 at ss, 0.022 and 0.035
against 0.018 and 0.028 at ff, in the CI of commit 52e636d against that of 1f1eae8), with the
smallest headroom 161.5 mV in both and every decision right.

The transient segments take most of it. Each is its own ngspice process: a reset of 30 us, then
128 cycles (70 in the ripple runs). The CPU-minutes are the sums of the seconds each segment
printed in the run of c441eec.

| transient work of one CI | segments | simulated cycles | CPU-minutes |
|---|---|---|---|
| channel: 3 corners, 5 segments each | 15 | 2,370 | 65.4 |
| ripple: 2 corners, 2 x, clean and disturbed | 8 | 800 | 21.1 |
| supply: 64 cycles | 1 | 94 | 2.6 |
| model: 4 transistor segments | 4 | 632 | 17.0 |
| total transient | 28 | 3,896 | 106.1 |
| the rest: build, unit tests, the five block configurations, block benches, DC, mismatch samples at three processes, model fits and ramp, counter bench and flow, faults | | | 55 |
| whole CI | | | 161 |

A segment cost 1.53 to 1.73 s of CPU a cycle with eight simulations on eight cores. Alone on a
core it cost 1.1 s a cycle on the extracted core with merged units and 0.8 s on the core's
schematic before the swap switches (reltol 1e-4 and no step limit, doc/failures.rst), against an
aim of 0.4 s that four settings did not reach; it is listed as `cycle_time`.

On 2 cores the Makefile runs one sign-off job of two processes at a time, the block
configurations one after another. As an estimate, not a run, the wall time is then about half the
CPU-minutes, 81 minutes, plus the serial build and the counter's flow (about 3 minutes), plus half
of the three rounds in which a corner's fifth channel segment runs alone (about 5 minutes), so
about 89 minutes against CI's 120; with the slower segments of the run of 9848329 it would be
about 100.

At each corner one segment at x = -5% was run at 128 and at 256 cycles, outside CI on commit
5a75e37's circuits (`benches/channel.py supply`, extracted core):

| corner | density of 256, 128 cycles | density of 256, 256 cycles | difference | the same 128 at reltol 2.5e-5 |
|---|---|---|---|---|
| tt_1v80_27C | -107.785 | -107.713 | 0.072 | -107.785 |
| ss_1v60_0C | -108.149 | -108.146 | 0.003 | -108.148 |
| ff_2v00_85C | -107.339 | -107.289 | 0.050 | -107.339 |

Every decision was right in all nine runs, and at reltol 2.5e-5 the code, the packet and the INT
headroom (within 1 mV) were those of reltol 1e-4.

With the swapped core, one segment a corner at x = -5% and 128 cycles was run again at reltol
2.5e-5 on commit 1f1eae8 (`benches/channel.py supply --cycles 128`, scratch configuration): it read
-107.567, -107.923 and -107.119 at tt, ss and ff against -107.568, -107.924 and -107.119 in that
commit's CI, with the same code, packet and headroom, and every decision right.

With every block drawn, one segment a corner at x = -5% and 128 cycles was run at reltol 2.5e-5
and at 1e-4 on commit c187c4a (`benches/channel.py supply --cycles 128`, scratch configurations
that differ only in reltol): it read -107.574, -107.913 and -107.120 at tt, ss and ff against
-107.575, -107.914 and -107.121, with the same code and packet, the headroom within 1 mV and every
decision right. The same segment at tt cost 1.70 s of CPU a cycle with every block drawn and
1.78 s with only the core drawn, four such runs sharing the machine, so the drawn blocks add no
measurable cost to a channel cycle.

`make typ` took 5.9 minutes and 16.8 CPU-minutes, and `make core` 10.5 minutes and 37 CPU-minutes
(commit 13a268c, 302-cycle segments of the time). On commit ec31191, with the three targets sharing
the 8 cores, `make model` took 7 minutes of wall time, `make records` 12 and `make tester` 24. The
counter bench and reset test take about 13 s, and the counter's flow about 2 minutes of wall time.
