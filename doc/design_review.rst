Design review
=============

The plan of the channel was read against the specification before the first circuit, and again for
the cases below. Each row gives the failing case that was shown, its severity, the fix, and the bench
or run that covers it. "Built" means that the bench exists and runs in CI; "not yet built" means that
the part is on the pending list (signoff/pending).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Reset tied INT to VREF while the Ir source stayed on INT. Ir + Idiff (0.7 to 1.7 uA) then ran
       into a high-impedance VREF, which rose 0.3 V and pushed the PMOS outputs out of saturation.
     - serious
     - RST parks both DAC halves on their dumps with separate controls. INT is tied to VRST, and
       VREF is a separate tap. VRST is a class-A nfet_01v8_lvt follower with a 3 uA sink rather
       than the planned push-pull node, because a push-pull follower has no headroom at 1.6 V. It
       takes +-1.5 uA with 21 to 25 mV of movement (``core_dc``, schematic).
     - each channel segment prints INT - VREF at the release of reset; row ``vrst_hold`` of
       ``core_dc`` at every corner. Built.
   * - R2
     - The zero pair's own res_high_po mismatch (about 0.13% of x, 2.6 counts of 256 at 1 sigma)
       enters every zero-corrected reading, and no corner run carries mismatch.
     - serious
     - TEST_ZERO = 1, TEST_GAIN = 1 selects the zero pair crossed, and the stored zero is the mean
       of the straight and crossed zero pair.
     - crossed zero in every channel run; rows ``zero_residue_*`` of the ``zero_procedure`` bench
       (DC of core and test_pairs, 30 samples), whose extra figure ``pair_error`` shows the pair's
       own mismatch and ``residue_test_zero`` what is left of it. Built.
   * - R3
     - A TEST change in mid-window averaged two modes (49 counts in the stored zero), and the counter
       ignored RST.
     - serious
     - RST clears the counter and the window opens on the first CLK rise after it. A TEST change
       restarts the window and withholds VALID for one window.
     - the channel runs use RST and the counter's VALID; row ``counter_bench`` (RTL and model
       cases with RST and each TEST pin toggled mid-window, VALID withheld after a TEST change,
       codes against a reference count) and row ``counter_reset`` (Icarus, RTL and gate netlist,
       unknown outputs after reset). Built. The bench showed that RST must span three CLK rises
       and that a window ending within two rises of a TEST change still carries the old mode;
       both are in the datasheet.
   * - R4
     - The counter stood outside the transistor runs.
     - serious
     - The channel runs the SystemVerilog counter through d_cosim with Icarus.
     - channel bench reads CODE and VALID from the counter. Built.
   * - R5
     - Bit-dependent charge costs 0.51 count of 256 per 2.5 fC, which took the density budget to 2.10.
     - serious
     - Bit-dependent charge held to 1.0 fC a cycle.
     - row ``bit_charge`` of the ``kickback`` bench (comparator and DAC, patterns 0101 and 0011),
       on the extracted core at reltol 2.5e-5, where it holds at a four times tighter reltol
       (doc/failures.rst). Built.
   * - R6
     - The offset budget left out IB mismatch through Vsg of M1, and 300 um2 followers give 0.48 mV.
     - serious
     - IB sinks cascoded and matched to 0.4%, followers 430 um2 in weak inversion, target 0.40%.
     - row ``offset_sigma`` (30 samples); ``make mismatch`` at 200 samples, recorded in the
       README. Built.
   * - R7
     - The integrator window was checked with a nominal packet, and the DAC moved up to 0.115 T after
       sampling, so the claimed input range did not exist.
     - serious
     - DAC within 0.05 T of sampling, cascodes for 0.30 V, VREF = VDD/2 within 30 mV. The range is
       stated as about -9% to +11% of x at ss_1v60_0C.
     - rows ``channel_headroom`` and ``ripple_headroom`` (smallest headroom of INT in every
       segment), ``evaluate_window`` and ``vref_tap``; the passive crossing run behind
       ``make crossings``, recorded in the README.
   * - R8
     - The IB/8 part of Ir did not share the drain voltage of the shunt copies.
     - minor
     - M2, the IB sinks and every copy are cascoded from one VCN.
     - row ``ir_ratio`` of ``core_dc`` at every corner. Built.
   * - R9
     - The PMOS flip had no budget line.
     - minor
     - Budget line of 0.15% (0.16 count).
     - row ``flip_ratio`` of ``core_dc``. Built.
   * - R10
     - Rin = 40 ohm needs a loop gain near 500, not 1500.
     - minor
     - Corrected.
     - rows ``input_node`` and ``fvf_phase_margin`` of signoff/woomet.toml on the schematic, and
       ``fvf_phase_margin`` and ``input_node_extracted`` of signoff/core.toml on the extracted
       core. Built.
   * - R11
     - The FVF bias was counted on top of the excitation that carries it.
     - minor
     - Supply budget corrected to 49.4 uA.
     - row ``supply_current``. Built.
   * - R12
     - Comparing model and transistors after zero correction adds up to 1 count of quantization.
     - minor
     - The model is compared on raw densities from the same reset state.
     - row ``model_agreement``: the model bench runs the fitted model and four transistor
       segments from reset at x = -5%, 0, +5% and +10%, each density taken as count plus residue.
       Built.
   * - R13
     - The run estimates came to 40 to 80 minutes a landing.
     - minor
     - x is a row parameter, so runs spread over the cores, and faults aim at short benches.
     - CI log; seconds a cycle recorded in the README.
   * - R14
     - The on-chip pairs run at 10 uA at every corner while the sensor current moves by up to 20%, so
       an absolute offset is removed with up to 20% error.
     - minor
     - None. It is about 0.014% of x.
     - extra figure ``light_shift`` of the ``zero_procedure`` bench (R0 = 24 kOhm at the
       tester's conditions). Built.
   * - R15
     - Follower offset scales with 1/(1+x), so the zero correction leaves about 0.2 count (1 sigma)
       at x = -5%.
     - minor
     - None. Recorded for the datasheet.
     - rows ``zero_residue_cold_minus`` and ``zero_residue_hot_minus``. Built.
   * - R16
     - Off-state leakage of the wide select and reset switches at ff_2v00_85C was not worked.
     - open
     - Select switches and reset switch sized for leakage as well as Ron.
     - row ``select_leakage`` of the ``test_pairs`` bench. Built.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - case
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The channel bench takes a fresh zero at each corner, while the product subtracts one zero
       stored at test (1.8 V, 27 C). A flip ratio that moves by 0.15% between test and use moves
       the reading at x = 0 by up to 3.1 counts of 256.
     - serious
     - The density rows store the zero at 1.8 V and 27 C with the corner's process and apply it
       to readings at the corner's supply and temperature (review C3).
     - rows ``density_typ`` and ``density`` of the ``channel`` bench. Built.
   * - S2
     - The input-node row is meant for the extracted core, but its bench runs the schematic, which
       would miss 600 ohm of wiring between XS and the follower (0.6 mV over full scale).
     - serious
     - XS and XR run on wide metal from the pins to the follower sources. The input_node bench
       simulates the drawn core, and fails when its netlist is missing.
     - row ``input_node_extracted`` of signoff/core.toml (capacitance extraction, every corner);
       with wire resistance in ``make core``, recorded in the README and listed as
       ``input_node_rc``.
   * - S3
     - The TEST codes were written as bit pairs (01, 10) that can be read in either pin order. A
       tester programmed by pin name would average the gain pair with the crossed zero pair and store
       a zero of about 39 counts.
     - serious
     - One column per pin everywhere: external 0/0, zero pair TEST_ZERO = 1 and TEST_GAIN = 0, gain
       pair 0/1, zero pair crossed 1/1. The decode, the benches and the documents use this table.
     - ``test_pairs`` bench reads each mode by pin name; the channel bench selects the zero pair
       with TEST_ZERO = 1, TEST_GAIN = 0. Built.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - At ff_2v00_85C, reltol 1e-3 and a 2 ns step limit, 14 of 358 decisions went against
       INT - VREF of +50 to +370 mV, and INT left the window. The loop forgave the errors in its
       count.
     - serious
     - The cause is numerical: after long steps with trapezoidal ringing, Newton lands in the
       opposite state of the latched StrongARM (doc/failures.rst). The channel benches run at
       reltol 1e-4 with no step limit, and ngspice keeps trtol at 1 for the XSPICE devices.
     - rows ``channel_decisions``, ``ripple_decisions`` and ``supply_decisions`` (wrong decisions
       in every segment, at zero). The same count and INT range at reltol 2.5e-5, run once at each
       corner outside CI on the schematic core and again on the extracted resized core, recorded
       in doc/failures.rst.
   * - C2
     - CI took 73 min on 8 cores, about 540 CPU-minutes.
     - serious
     - The density comes from five segments a corner (128 cycles since D13), with the residue
       estimate.
     - ``.ci/run`` prints the CPU time of the sign-off; README records it.
   * - C3
     - The density rows took a fresh zero at each corner.
     - serious
     - Zero stored at 1.8 V and 27 C on the same die, as S1.
     - rows ``density_typ`` and ``density``. Built.
   * - C4
     - ``make typ`` ran 1024 cycles at two of its points.
     - minor
     - One segment of 256 cycles from reset at each x, in parallel, each x its own ``--at`` value.
     - ``make typ``, time recorded in the README.
   * - C5
     - The schematics were written by Python generators as unwired lists of devices and labels.
     - minor
     - The .sch files are the sources, and the generators are gone. Every leaf is redrawn with
       wires (devices placed by function, labels only for supplies, biases and nets that leave
       the page).
     - the netlist of each redrawn leaf is byte-identical to the one before, and LVS of the core
       still matches (commit ec31191). Built.
   * - C6
     - The README's two commands both ran the tests.
     - minor
     - ``make typ`` and ``bash .ci/run``.
     - README.
   * - C7
     - 23 segments of 1024 cycles at 0.8 to 0.9 s a cycle are over 300 CPU-minutes.
     - serious
     - Each segment's density is its count plus its integrator residue over the packet, measured
       in the same run.
     - tests of the estimator in tests/test_density.py; CPU time printed by ``.ci/run``.
   * - C8
     - Long runs passed signoff's default 30-minute limit on a loaded machine.
     - serious
     - Long benches set ``minutes``, and each ngspice process of a segment has its own limit.
     - CI log.
   * - C9
     - With the stored zero, drift of the subtraction ratio reads as offset, and the budget had no
       line for it.
     - serious
     - Budget line of 0.41 count, paid for by the residue estimate.
     - density rows at x = 0 on the stored zero. Built.
   * - C10
     - Random offset drifts after the stored zero with gm/I, and no bench saw it.
     - serious
     - The zero procedure bench takes each sample's zero at 1.8 V and 27 C and reads at both
       supply and temperature limits.
     - rows ``zero_residue_*``. Built. After three attempts at the sizes (flip, shunts, copies
       and Ir flip at L = 20, followers at L = 4, cascodes at L = 2) and with the Ir halves dumped
       into VRST, all four are met on the extracted core at the 30 samples of CI and at the 200 of
       ``make mismatch`` (doc/failures.rst).

Review of the finished specification
------------------------------------

The landed channel was read as netlists, layout and benches, rerun in a clean clone, and run at x
values and process corners that no bench used. D13 to D16 came from a read of the changed plan.
"Next stage" named the work that followed, every block drawn (D14, D15), which is now built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The zero-procedure rows ran at the tt process only. At ss and ff the 3-sigma residue of 30
       samples reached -2.11 and 2.83 counts of 256 against +-2.
     - serious
     - The four zero-residue rows and a second offset row at all three processes. Every matched
       1:1 pair of the core (shunts and copies, the flip, the IB sinks, the Ir flip) trades
       places at mid-window through switches under its cascodes, so its mismatch cancels in the
       count (doc/failures.rst).
     - rows ``zero_residue_*`` and ``offset_sigma_processes`` at tt, ss and ff in CI: -0.47 to 1.42
       counts of 256 and 0.093 to 0.109% of x (CI of commit 52e636d); ``make mismatch`` at 200
       samples at each process, README. Built.
   * - D2
     - A failed measure inside a segment's .control went unseen: a missing VALID strobe decoded as
       code -2, and a failed idd measure echoed the supply voltage as 1.8 uA. ``ngspice -b`` exits 0
       after such errors.
     - serious
     - The segment and zero-procedure readers reject every error and failed-measure line, every
       code level must lie within 0.1 V of 0 or 1 V, every echo has its own vector, every average
       must span the window, and idd must exceed the sensor, reference and bias currents it
       includes.
     - tests/test_density.py and tests/test_zero_procedure.py on logs recorded from short runs,
       one case for each failure. Built.
   * - D3
     - No run checked that it got the inputs it was asked for. The law used the echoed x, not the
       resistor in the deck, and the TEST levels and ripple were not read back.
     - serious
     - Each segment echoes the sensor and reference resistances as simulated (tc1 included), the
       TEST levels over the window and the peak-to-peak of VDD through a 100 ns probe filter. The
       reader compares them with the ``.param`` lines of its own deck: about 70 mV p-p (60 to 80)
       on a disturbed run and under 5 mV on a clean one, the supply level on clean runs only.
     - the same tests, with a wrong echo or a wrong request of each kind. Built.
   * - D4
     - CI took 29 and 39 min and 206 and 284 CPU-minutes on 8 cores, with up to 26 simulation
       processes at once, which 2 cores would not finish inside CI's 120 minutes.
     - serious
     - Sign-off runs ``nproc / 2`` benches at once and each command bench two ngspice processes, so
       no more simulations run than cores. Reset of 30 us, shown sufficient by a start-up run
       (doc/failures.rst).
     - ``.ci/run`` prints CPU and wall time: 27 min and 145 CPU-minutes on 8 cores (clean clone
       of commit 52e636d), but 30 min and 161 in a second run of the same work (commit 4fa71ff),
       listed as ``ci_cpu_time``; about 81 to 89 min on 2 cores as an estimate; README. Built.
   * - D5
     - The model was compared with the transistors only at its own fit points, with noise on the
       model side only.
     - minor
     - A fourth comparison at an x off the fit points, and the model noiseless for every
       comparison.
     - row ``model_agreement`` prints every point, x = +10% off the fit points: 0.322 count of 256
       at worst, 0.024 at +10% (CI of commit 52e636d). Built.
   * - D6
     - Every model parameter had an ideal default, so a renamed key compiled at its ideal value.
     - minor
     - The model run refuses to start unless every fitted parameter is given, and rejects unknown
       names.
     - tests/test_model.py with one parameter missing and one unknown. Built.
   * - D7
     - The leak at INT gives the first-order loop a dead band around D = 0 that the resolution row
       cannot see.
     - serious for resolution
     - A noiseless model ramp across D = 0 in steps of 0.001% of x prints its widest flat.
     - stretch row ``model_dead_band`` (0.01 % of x). Built; it read 0.013 until the swap
       switches under the cascodes lowered the conductance at INT, and reads 0.010 in the CI of
       commit 52e636d.
   * - D8
     - The PHI1 to PHI2 gap was 0.28 ns at ff, so a drawn clock generator could close it.
     - minor
     - The second feedback inverters of the clock generator at L = 4 um.
     - row ``non_overlap`` at least 1 ns at every corner: 1.79 ns at ff_2v00_85C with the clock
       generator and comparator drawn (CI 9848329), and 1.85 ns on the drawn clock generator alone
       (signoff/clock_gen.toml). The drawn block needed a plain DLYB inverter and L = 3 stages
       (doc/failures.rst).
   * - D9
     - x = -5% read 0.62 count short at tt while 0 and +5% were within 0.01, and no bench named
       the cause.
     - minor
     - ``int_balance``, the DAC balance of the core against INT's level. The cause is the charge
       that a steered DAC half's output node takes from INT as it follows it (0.47 count) and
       INT's mean 95 mV below VREF (0.19), both set by where INT swings; 0.7 count is budgeted at
       x = -5%.
     - failure note "x = -5% short at tt" with the runs' figures; ``make int_balance``. Built.
   * - D10
     - The supply row left out the counter's own current.
     - minor
     - The counter's flow reports its power at 1 MHz from the typical Liberty.
     - ``counter_flow`` prints ``supply_ua``, 4.07 uA; the datasheet gives it beside the supply
       figure. Built.
   * - D11
     - The README's results table was cut in two, and CPU time on 2 cores was called CPU time
       where wall time was meant.
     - minor
     - One results table, and wall time called wall time.
     - README.
   * - D12
     - The datasheet named only one effect that the model leaves out.
     - minor
     - A "not modelled" list in the datasheet.
     - doc/datasheet.md.
   * - D13
     - The plan's CPU table came to 195 to 245 CPU-minutes with every addition, against 150.
     - serious
     - Channel and model segments of 128 cycles, ripple segments of 70 (7 whole ripple periods),
       reset of 30 us, merged parallel units.
     - ``.ci/run`` times; one segment a corner at 128 and at 256 cycles, within 0.072 count of 256
       of each other, and the ripple row at 70 and 130 cycles, within 0.036 count, recorded in the
       README. Built.
   * - D14
     - Once the clock generator and test pairs have layout keys, their schematic fault patches no
       longer reach the simulated circuit.
     - serious
     - Each slip drawn in the block's Tcl and its schematic together; the faults' builds redraw
       and extract the blocks.
     - In the faults of CI 9848329, clock_delay_length.patch fails ``evaluate_window`` with
       43.8 ns at ss_1v60_0C, and gain_pair_missing_unit.patch fails ``gain_pair`` of
       signoff/test_pairs.toml at every corner (0.0007 to 0.0009) and ``model_gain`` (0). LVS
       matches both, as it must; test_pairs_missing_via.patch is caught by LVS.
   * - D15
     - test_pairs' own row on a capacitance-only extraction reads the schematic's DC whatever the
       wiring.
     - serious
     - test_pairs extracted with resistance in its own configuration, its bench printing the zero
       pair's paths against the external paths.
     - signoff/test_pairs.toml: the zero pair's paths differ from the external ones by 0.22 ohm
       (0.022 count of 256, budget line 0.05) and the gain row reads 0.3080 to 0.3081 at every
       corner (CI 9848329).
   * - D16
     - Halving the drift does not halve the residue: each row is the nominal die's drift plus
       3 sigma, and part of sigma at x = -5% is the gain of the 1:8 Ir units.
     - serious
     - The zero-procedure bench prints each row's nominal value (the same die with its mismatch
       switched off) and its drift from the tester's reading beside the tester's residue. Levers
       were taken for each part: the swap for the offsets' drift and tester residue, RCP for the
       flip's margin, and two-by-two Ir units for the gain, rejected for their body effect.
     - zero_procedure figures ``nominal_*`` and ``drift_*``; ``benches/mismatch_table.py`` in
       ``make mismatch``; README mismatch tables. Built.
   * - D17
     - The datasheet's three CLK rises of RST after power-up fell short of the bias bank's and
       VREF's 30 us settling.
     - minor
     - RST held 30 us from the ramp's start and 25 us at full VDD.
     - Datasheet, README, doc/failures.rst.
