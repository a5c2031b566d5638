# Woomet

Woomet is the readout channel of an implantable blood-pressure sensor, transistor-level analog IP
on SKY130 1.8 V devices. It drives one piezoresistor and a matched reference resistor into a
current-sensing input buffer, and a synchronized charge-balancing first-order modulator turns their
difference current into a signed pulse count. The switched reference current Ir is mirrored from
the reference branch at 1:8, so the conversion law is a pure resistance ratio:

    D = (N1 - N0) / N = 8x / (1 + x),   x = dR / R0

The channel runs from 1.6 to 2.0 V and from 0 to 85 C. R0 is 20 kOhm, each branch carries about
10 uA, Ir is 1.25 uA and the clock is 1 MHz.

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
        └───────────────────────┬─────────────────────────────────┘
                                INT ── integrator (5 pF MIM, reset to VRST)
                                 │
   CLK ── clock_gen ── PHI1/PHI2 ─ comparator (StrongARM, SR latch, retiming latch)
                                 │        └─ DSNK, DSRC steer the Ir halves
                                BIT ── window_counter (SystemVerilog) ── CODE[14:0], VALID
```

## Results

Every figure below comes from the schematic (xschem netlists with junction areas, and the
estimated wire loads of `spice/woomet_channel.spice`). No block is drawn yet, so no figure
comes from an extracted layout, and no real-number model exists yet.

Every figure below was made by `signoff run signoff/woomet.toml` in a clean clone by `.ci/run` on
2026-12-22, on the schematic. The worst of the three corners is given unless a corner is named.
The sign-off table of every CI run is in build/signoff/woomet/spec/table.md.

| row | limit | figure | where |
|---|---|---|---|
| density against 8x/(1+x), zero-corrected, 1024 cycles, x = -5%, 0, +5% | 2 counts of 256 | 0.04, 0.00, 1.27 | tt_1v80_27C |
| the same | 2 counts of 256 | 0.29, 0.50, 1.02 | ss_1v60_0C |
| the same | 2 counts of 256 | 1.04, 0.00, 0.52 | ff_2v00_85C |
| supply ripple count shift, 1024 cycles, x = -5% and +5% | 2 counts of 256 | 0 and 0.5 (ss), 10.5 (missed) and 0.5 (ff) | ss_1v60_0C, ff_2v00_85C |
| input-referred offset sigma, 30 samples | 0.5 % of x | 0.366 | tt_1v80_27C |
| input-node movement, x = -5% to +5% | 0.5 mV | 0.0132 | ff_2v00_85C (schematic, not yet extracted) |
| FVF phase margin, two-node return ratio | at least 55 deg | 60.8 | ss_1v60_0C (schematic, not yet extracted) |
| supply current at x = -5%, sensor excitation included | 55 uA | 44.23 | tt_1v80_27C |
| Ir against Iref/8 (R8) | 0.3 % | 0.049 | ss_1v60_0C |
| PMOS flip ratio (R9) | 0.15 % | 0.014 | ss_1v60_0C |
| VRST movement at +-1.5 uA (R1) | 50 mV | 24.9 | ff_2v00_85C |
| VREF against VDD/2 (R7) | 30 mV | below 1e-9 | every corner |
| bit-dependent charge into INT (R5) | 1.0 fC a cycle | 0.98 | ff_2v00_85C |
| CLK rise to PHI2 rise (R7) | 40 ns | 31.9 | ss_1v60_0C |
| PHI1 to PHI2 gap | at least 0 ns | 0.28 | ff_2v00_85C |
| comparator decisions at +-1 mV | 0 errors | 0 | every corner |
| select switch on-resistance | 20 ohm | 12.6 | ss_1v60_0C |
| select switch off-current | 10 nA | 0.22 | ff_2v00_85C |
| gain pair density, 0.3077 nominal | 0.3027 to 0.3127 | 0.3075 to 0.3076 | every corner |

The supply ripple row is missed at ff_2v00_85C and x = -5% (first attempt, cause not analysed
yet). The channel bench also prints the smallest headroom of INT, which is negative at ff
(INT up to 200 mV above VDD - 0.3 V at x = +5%), so the integrator window at the fast corner is
still open. The model rows, the counter's bench and flow, and the extracted core are not built
yet. All of these are listed in `signoff/pending`.

## Blocks

| cell | file | contents |
|---|---|---|
| input_buffer | xschem/input_buffer.sch | two flipped voltage followers, shunt copies, PMOS flip, subtraction into INT |
| mirror_bank | xschem/mirror_bank.sch | bias from IBIAS, VCM replica, cascode biases, VREF, VRST, Ir sink and source with steering |
| core | xschem/core.sch | wrapper of input_buffer and mirror_bank |
| integrator | xschem/integrator.sch | 5 pF cap_mim_m3_1 and the reset switch to VRST |
| comparator | xschem/comparator.sch | StrongARM, SR latch, retiming latch, DAC steering gates |
| clock_gen | xschem/clock_gen.sch | PHI1 evaluate pulse after each CLK rise, PHI2 for the rest of the period |
| test_pairs | xschem/test_pairs.sch | res_high_po zero and gain pairs, eight select switches, TEST decode |
| woomet_channel | spice/woomet_channel.spice | the channel above the leaves, with wire loads and the counter |
| window_counter | rtl/window_counter.sv | N1 - N0 over a window of 8192 cycles (256 in the benches) |

The schematics of the core, the modulator and the test pairs are written by `tools/gen_core.py`,
`tools/gen_modulator.py` and `tools/gen_test_pairs.py`, which hold the sizes and their reasons.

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

| TEST_ZERO | TEST_GAIN | selected on XS and XR |
|---|---|---|
| 0 | 0 | external sensor and reference |
| 1 | 0 | zero pair, straight |
| 1 | 1 | zero pair, crossed |
| 0 | 1 | gain pair, 26:25 units (D = 0.3077) |

## Production test

1. Assert RST, set TEST_ZERO = 1, TEST_GAIN = 0, release RST and read one window (zero count Z1).
2. Assert RST, set TEST_ZERO = 1, TEST_GAIN = 1, release RST and read one window (Z2).
3. Store the zero as (Z1 + Z2) / 2, which cancels the zero pair's own mismatch.
4. Assert RST, set TEST_ZERO = 0, TEST_GAIN = 1, release RST and read one window; the gain count
   is this count minus the stored zero, expected 0.3077 of full scale.
5. In use, with both TEST pins low, a reading is the count minus the stored zero.

A change of a TEST pin outside reset restarts the window and withholds VALID for one window.

## Running it

A fresh machine needs the PDK under `PDK_ROOT` and the tools named below. Two commands then
set it up and test it:

```
bash .ci/run        # installs the packages, then builds and tests everything (calls make test)
make test           # builds netlists and RTL, runs the unit tests and signoff run on signoff/*.toml
```

`make typ` gives a quick look at typical: 256 cycles at x = -5%, 0 and +5%, printed against
8x/(1+x). At 256 cycles quantization alone can reach 2.4 counts of 256, so it is no sign-off.

Other targets: `make corners` (the channel at every corner), `make mismatch` (the offset bench
at 200 samples), `make unit` (tests of the density measurement). `make core`, `make tester` and
`make model` are not built yet and say so.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`),
as well as xschem, ngspice with d_cosim, Icarus Verilog and the SKY130 PDK. Sign-off runs
`signoff run` on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed
off. Until every row is met, the last line is SIGNOFF OPEN, and `signoff/pending` lists what is
not met or not built, with the reason.

## Run time

A channel transient costs about 0.9 s of CPU a simulated cycle on one thread (reltol 1e-3 and a
2 ns step limit, see doc/failures.rst), so one channel run of three segments of 1024 cycles takes
about 45 CPU-minutes. The whole `.ci/run` took 73 minutes on 8 cores (4399 s, clean clone,
2026-12-22), well over the 30-minute aim. The nine channel runs and four ripple runs dominate it,
and `make test` starts sign-off with 1.5 times as many jobs as cores so that they share the cores
instead of running in two waves.
