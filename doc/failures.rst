Design failures
===============

Each note gives what failed, why, and what was changed. Figures are from schematic runs of the
bench that each note names, made with `signoff sim` while designing.

Input core
----------

Ir about 1% low at ss and ff
   ``ir_error`` read 1.03% at ss and 0.78% at ff. The 1/8 copies had another total width than
   the eight-unit devices, and the kit scales each corner's threshold shift with 1/W. Every ratioed
   device is now built from one unit device, so all copies share W and L, and ``ir_error`` fell to
   0.05% or less.

VRST push-pull follower without headroom
   At mid-supply and 1.6 V the PMOS follower needed its gate below ground, and both bias devices
   sat in triode. VRST is now an nfet_01v8_lvt source follower at 3 uA with a replica on its own
   divider.

VRST as a flipped voltage follower was unstable
   With the 5 pF of INT on it the loop had 2 to 29 degrees of phase margin, and more than 6 pF of
   compensation would have been needed. The class-A follower above has no loop.

VRST 17 to 100 mV above VREF
   The replica current fed into VMID was not matched by its return sink (narrow-width effect and a
   PMOS source near triode). Finger widths were matched, the sink set to W = 2.2 um and the replica
   Vgs lowered. VRST - VREF is now -2 to -3 mV.

Replica drop of 220 mV
   The res_high_po at W = 0.35 um read high against its nominal sheet. It was shortened to
   L = 392 um, which gives 199 mV at tt.

FVF phase margin fell once the select switches were loaded
   The loop bench first used 20 ohm resistors for the select switches and read 67 degrees. With
   the real test_pairs block on the input nodes (about 3 pF of switch capacitance each) it reads
   61 degrees at ss. This is above the limit of 55 but under the target of 65, and narrower select
   switches are the first remedy.

Residue of the stored zero at the temperature limits
   The zero procedure bench (30 samples in CI, 200 in ``make mismatch``, schematic, tt process)
   stores the zero at 1.8 V and 27 C and reads at 1.6 V, 0 C and at 2.0 V, 85 C. With the first
   sizes three of its four rows missed the 3-sigma limit of 2 counts of 256 (200 samples: cold at
   x = -5% -2.83, hot at x = 0 2.54, hot at x = -5% 2.65). Two causes were found:

   - The whole random offset of the core, 7.2 counts sigma, drifts with temperature. The residue
     is -9.4% of the stored zero at 85 C and +5.4% at 0 C (correlation 0.95), where the budget
     assumed the drift only of the 5.3 counts from shunts, copies and flip.
   - At x = -5% a gain error remains that no zero removes, 0.58 count sigma at 1.8 V and 27 C.
     About 0.3 follows the stored zero (the 1/(1+x) scaling of review R15), and the rest
     follows the threshold draws of the Ir sink and source units, which the budget carries only
     as a fixed 0.3% line.

   A fit of the 200 residues to the threshold draws of one device in each matched pair shows where
   the drift comes from. The flip pair adds about 2.6 counts sigma to the stored zero and the
   reference shunt about 2.0, and both drift by about -12% at 85 C. The followers add 2.2 to
   2.6 counts and drift by about -5%. The mirrors in strong inversion lose gm/I as they warm, so their
   share of the offset shrinks, and the stored zero no longer fits. The means with mismatch switched
   off (-0.35, -0.16, +0.34, +0.61 counts) are the drift of the nominal circuit. Closing the rows
   needed less offset (about 25% less sigma for the hot row at x = 0, larger matched devices) and
   larger Ir units. This was the first recorded attempt.

   Second attempt: the flip pair and the shunt and copy units at L = 20 (from 14 and 16; 20 um is
   the longest nfet and pfet bin of the kit, and in strong inversion the Vt share of a current
   mismatch falls with L alone), and every cascode with its bias diode at L = 2 (from 1), which
   keeps the drains under the cascodes where they were. At 30 samples (schematic,
   ``signoff sim`` of the zero_procedure bench) the rows read -1.31, -2.36, 1.94 and 2.06: the two
   rows at x = 0 met, the two at x = -5% still missed. A fit of 60 residues at x = -5%, 1.6 V and
   0 C to the threshold draw of every device spread the rest over the followers, the IB sinks,
   the shunts and copies and the PMOS Ir flip, with no device above 0.25 count. Doubling the IB
   units changed nothing (0.715 against 0.717 count sigma).

   Third attempt, kept: as the second, with the Ir flip (MI1, MI2) at L = 20 and twice the width
   (1200 um2 a device, from 240), the shunt, copy and Ir copy units at W = 18 (360 um2 a unit) and
   the followers and their replica at L = 4 (864 um2 a follower). Every row met: -1.08, -1.88,
   1.65 and 1.55 at 30 samples, -1.15, -1.96, 1.82 and 1.73 at 200 (schematic, seeds 1 to 30 and
   1 to 200). The row at x = -5%, 1.6 V and 0 C keeps the least margin. With the same sizes the
   offset sigma fell from 0.37% to 0.29% of x (30 samples), the FVF phase margin rose from 60.8
   to 71.0 degrees (more gate capacitance on the dominant pole at Y), the smallest INT headroom at
   ss_1v60_0C moved from 162.6 to 164 mV (one 256-cycle segment at x = -5%), and the drawn core grew
   from 96,152 to 155,372 um2 (155,075 um2 with the later switch rows).

   On the drawn core (extracted, parallel units merged) the same sizes first read -1.24, 1.97, 2.01
   and 1.97 at the 30 samples of CI, and -1.19, -1.92, 1.89 and 1.75 at 200: the hot row at x = 0
   missed by 0.01 at 30 samples. The draws of the extracted netlist fall in another order than
   the schematic's, so its 30 samples are other dice. The dumps of the Ir halves then moved from
   VDD and VSS to VRST (next note but one), so that a dumped half sees the drain voltage of a
   steered one and carries the same current. The rows now read -1.09, 1.76, 1.70 and 1.68 at 30
   samples and -1.08, -1.92, 1.69 and 1.63 at 200 (extracted, ``signoff sim`` and ``make
   mismatch``).

Bit-dependent charge on the extracted core
   With the drawn core (capacitance extracted) in the kickback bench, the bit-dependent charge into
   INT read 4.76 fC a cycle at tt_1v80_27C, against 0.45 fC on the schematic and a limit of
   1.0 fC. Taking the wiring capacitance of ISNK and ISRC out of the extracted netlist changed
   nothing (5.1 fC). Taking out every capacitor between the four steering controls and nets other
   than VDD and VSS brought it back to 0.46 fC. The controls ran beside bias lines, and each toggle
   kicked the Ir source bias VBP (11.2 fF), the sink gate VGN (3.9 fF), IBIAS (3.4 fF) and the
   flip gate FD (2.9 fF). The controls now leave their rows to the right on metal3 risers of
   their own, and the INT trunk runs outermost beside VSS, with a rail shield track above INT in
   each row. No control now couples more than 0.05 fF to a net other than VDD, VSS and the other
   controls, and the charge read 0.33, 0.52 and 0.51 fC at tt, ss and ff (kickback on the
   extracted core, ``signoff sim``). These figures and the 4.76 fC were made at the bench's first
   settings, whose integration error the next note shows.

Bit-dependent charge that was integration error
   After the resizing of the zero-residue note, the kickback bench read 2.97 fC at the crossing
   ff_1v60_85C (schematic) and 2.46 fC at ff_2v00_85C with the dumps moved to VRST, where each
   single size reverted gave 0.27 to 0.52 fC. Rerun at reltol 2.5e-5 with a 0.5 ns step limit,
   every one of these read 0.01 to 0.17 fC. The figure is the difference of two 16-cycle sums
   of about 10 pC of DAC traffic each, and at the channel's reltol of 1e-4 with a 2 ns limit
   their integration error was 0.3 to 3 fC a cycle. The bench now runs at reltol 2.5e-5 and a
   0.5 ns limit, about a minute of CPU a corner. At reltol 6.25e-6 it reads within 0.04 fC of that
   at tt, ss and ff (0.155, 0.020 and 0.168 fC against 0.162, 0.007 and 0.133, schematic). With the
   step limit at 0.125 ns ngspice stops with 'timestep too small' at every corner, so that
   tightening could not be shown. On the extracted core the figure is 0.80 fC at ss_1v60_0C at
   both reltols, against 0.02 on the schematic; it is below the limit of 1.0 fC, and its cause in
   the layout is not yet found (the steering controls couple at most 0.05 fF to INT).

   The dumps of the sink and source halves went from VDD and VSS to VRST in the same search. A
   dumped half then sits near INT instead of 0.1 to 0.3 V away, so the Ir outputs hold their
   voltage and a dumped half carries the current of a steered one. At tight settings this moved the
   bit-dependent charge by no more than the noise (0.12 to 0.82 fC on the extracted core against
   0.15 to 0.80 with rail dumps), and one 256-cycle segment at x = -5% by 0.07 count at ff and 0.03
   at tt (extracted). It was kept for the zero procedure, whose hot rows it lowered by 0.2 count.
   VRST carries the dumped current, at most 1.25 uA either way, which the vrst_hold row covers
   (+-1.5 uA).

Channel on the extracted core
   The extracted core holds 252 transistors (its matched units and 45 dummies) and 184 resistor
   segments, where the schematic has 55 instances. A supply segment on it took 2.1 s of CPU a
   simulated cycle against 0.8 s on the schematic, with the same number of time points. Most of
   it is device evaluation (156 of 235 s).

   One CI run had the core's layout key in signoff/woomet.toml and shortened the density and
   ripple windows to 128 and 130 cycles to pay for it (clean clone, 2026-12-23). It took 33 minutes
   and 244 CPU-minutes on 8 cores, and the density row missed at ff_2v00_85C, x = -5%, with
   2.08 counts of 256. On the extracted core x = -5% reads about 0.5 count closer to zero than on
   the schematic at every corner (-107.24 against -107.77 at tt, -106.57 against -107.25 at ff),
   a gain shortfall of about 0.5%. The DC densities of the extracted core agree with the
   schematic within 0.02 count at every reading of the zero procedure (no mismatch, ff process),
   so the shortfall is dynamic. The ff segment at x = -5% was rerun on the extracted netlist with
   one group of capacitors taken out at a time:

   - every capacitor from INT to a net other than VDD and VSS: -106.553
   - the couplings of the four steering controls to other nets: -106.573
   - every capacitor on ISNK and ISRC, the outputs of the Ir sink and source: -107.332

   against -106.569 with all of them and -107.248 on the schematic. The 48 fF on ISNK and 21 fF on
   ISRC carry the cause. Each time a half is steered from its dump to INT, the charge on that
   wire is shared with INT, and how much depends on INT and on how often the bit changes, so it
   reads as gain. The kickback bench holds INT still at mid-supply and did not show it. The
   steering switches are to sit beside the cascode outputs of the Ir units, so that ISNK and ISRC
   are short and the long wire is INT. The same segment gave the same density at reltol = 2.5e-5,
   so the miss is the circuit's and not the simulator's. The change was reverted, and
   signoff/woomet.toml simulated the core's schematic again (first attempt).

   Second attempt, kept. In the layout the sink switches now end the cascode row that holds the
   cascodes of both Ir sink units, and the source switches follow the three cascodes of the Ir
   source at the end of the PMOS cascode row, so neither output leaves its row. The extracted
   capacitance fell from 53.3 to 5.95 fF on ISNK and from 23.4 to 7.1 fF on ISRC (with the
   resized units of the zero-residue note above). The ff_2v00_85C procedure of the channel bench
   on the extracted core then read -107.372 at x = -5% against -107.333 on the schematic, and a
   worst density error of 1.12 against 1.07 counts of 256 (``signoff sim``, 256-cycle segments).

   The cost came from the 252 separate transistors. make layout now also writes
   build/layout/core_merged.spice with layout/merge_parallel.py: the extraction of ``signoff
   extract`` with the units that share all four nets and their geometry merged into one instance
   (mult and m), and the 46 dummies whose terminals are one net dropped; the wiring capacitors and
   resistor segments stay as extracted. The same ff procedure on it gave every density, packet and
   headroom of the unmerged extraction to the printed digit, at 1.11 to 1.17 s of CPU a cycle
   instead of 2.02 to 2.10. Merging the series resistor segments as well (capacitance of inner
   nodes split to the ends) saved another 9% on one 64-cycle segment at tt, but moved the packet
   by 1.6%, so it was left out. signoff/woomet.toml names the merged netlist as the core's
   extraction, and every bench there runs on it.

Residue of the stored zero at the slow and fast processes
   The four zero-residue rows met at tt, but at the other processes (30 samples, extracted core of
   commit a78fe37, ``signoff sim`` of zero_procedure) they read -1.72, -2.11, -1.71 and 1.69 at
   ss_1v60_0C and 1.85, 2.57, 2.81 and 2.83 at ff_2v00_85C. A linear split shows where each part
   sits: the change of every reading for 1 mV on the threshold of each FET, times the kit's
   mismatch sigma of that device, on the schematic with the mismatch off (scratch runs, not in the
   repository). It reproduced the 30-sample sigmas within their scatter.

   - At the tester's conditions the residue at x = 0 was 0.27 (ss) and 0.45 (ff) count sigma, where
     tt gives 0.007. The zero pair is res_high_po, 325 +-45 ohm a square across the processes, and
     the external sensor is not, so the zero is stored at a current 14% away from the sensor's.
     The IB sinks carry a fixed current and 2.4 counts each of the stored zero, so their share
     scales with 1/I. At ff the flip cascodes add as much, because the flip sat only 60 mV above
     saturation at that process.
   - The drift to 85 C was 0.47 to 0.54 count sigma at every process: the shunt and copy units
     (0.19 each) and the flip pair (0.15 each), whose offsets in the stored zero shrink by 12 to 14%
     as gm/I falls.
   - At x = -5% the 1:8 Ir units add 0.25 to 0.33 count sigma of gain that no zero removes.

   First attempt: each of the five 1:1 pairs (sensor and reference shunt with its copy, the flip,
   the IB sinks and the Ir flip) swapped between two phases of every window, with the switches at
   the cascode drains, so that the cascodes swapped too (the Ir flip's under its cascodes, to keep
   ISRC short). On the schematic the split fell to 0.12 to
   0.15 count sigma at x = 0 and 0.22 to 0.34 at x = -5% (ff). On the extraction each swap edge
   put -170 and -265 fC into INT at ss_1v60_0C and +267 fC at ff_2v00_85C (``swap_charge``),
   because the switched nodes (76 to 95 fF each) moved between XS, FD and INT. On 128-cycle
   segments that moved the readings by up to 0.7 count: the channel procedure read 1.45 at ss
   and 2.18 at ff (limit 2), and at ff one decision went wrong where the swap, then on the CLK
   rise, kicked INT during the evaluation (``signoff sim`` of the channel bench, scratch).

   Second attempt, kept: the switches sit under the cascodes, between each bottom device and the
   cascode sources, where both sides of a switch are at one voltage; SWAP moves on the CLK fall,
   half a period from the decisions; and RCP is 591 um (from 430), which puts the pfet drains near
   VDD - 0.27 V and the flip 0.13 V above saturation at the ff process, so the unswapped flip
   cascodes no longer matter. A swap edge now puts at most 8.4 fC into INT (ss_1v60_0C, extracted).
   The rows read -0.47, -1.07, 0.53 and 1.04 at tt, -0.70, -1.19, 0.51 and 0.97 at ss and -0.56,
   1.10, 0.94 and 1.42 at ff (30 samples, extracted core, CI of commit 52e636d), and within 1.46 at
   200 samples (``make mismatch`` on commit 1f1eae8); the offset sigma fell from 0.34 to 0.09 to
   0.11% of x.

   Rejected: the four Ir copy devices (MIS1, MIR1, MIS2, MIR2) as two units in series by two in
   parallel, for half their sigma. The split fell to 0.14 at x = -5% (ff), but the series units'
   body effect put the Ir copies 2% low, 2.3 counts of gain at x = -5% (schematic, scratch).

   What is left is mostly the nominal die, which no swap removes. At ff_2v00_85C its residue at
   x = 0 rises by 0.14 to 0.19 count for each 0.2 V of supply and by 0.11 from 27 to 85 C
   (schematic, nominal readings at split conditions, scratch). XS follows VDD while INT follows
   VDD/2, so the copy and flip outputs see 0.1 V more or less than their inputs, and their
   output resistance turns that into current.

Flip probe of core_dc at the old length
   The flip_ratio row reads two copies of the flip device held at the pair's own gate and drain
   voltages. The copies kept L = 14 and one finger after the flip moved to L = 20 and eight
   fingers, so the row judged another device. They now match the flip, and the row reads 0.0027,
   0.0054 and 0.0009% at tt, ss and ff on the schematic of the swapped core.

CI over its CPU budget with the swapped core
   The clean-clone CI of commit 1f1eae8 took 28 minutes and 155 CPU-minutes against 150. The 24
   switches and 4 inverters of the swap moved a channel cycle from 1.32 to 1.61 s of CPU (commit
   5a75e37) to 1.45 to 1.65, and the zero procedure and offset rows went to three processes. The ripple
   segments went from 130 cycles to 70, still whole ripple periods, and the run of commit 52e636d
   took 145 CPU-minutes with the count shifts within 0.036 count of the 130-cycle ones. A second
   run of the same work took 161 CPU-minutes on a slower machine, so ``ci_cpu_time`` is pending.

Sensor selection
----------------

Select switch leakage
   A pfet_01v8 at minimum length leaks about 400 nA per 800 um switch at ff_2v00_85C, against a
   limit of 10 nA. The switches are pfet_01v8_hvt at L = 0.18 um (0.07 nA each).

Deselected pair read as a run without excitation
   The segment reader required every excitation current to be positive. With the zero pair
   selected, the external sensor and reference carry only the leakage of their off switches, and
   on the drawn core with swap switches the ss zero segment read -0.93 pA on each, so a good run
   was rejected. A deselected pair must now carry under 10 nA either way (the select switches'
   leakage limit), and a selected one more than zero; tests/test_density.py has both cases.

Modulator
---------

Reset switch resistance
   Standard-threshold 1/0.5 and 2/0.5 devices gave 141 kOhm at ss and mid-supply, which would drop
   240 mV at the largest Idiff. The transmission gate is now lvt 4/0.5 and 8/0.5 (3.1 kOhm at ss).

PHI1 too long at ss
   With 100 kOhm and 250 fF, CLK rise to PHI2 rise took 37.9 ns at ss against a limit of 40 ns,
   because the RC delay spreads about 1.4 times from tt to ss. The resistor is now 80 kOhm
   (31.9 ns at ss, 16.5 ns at ff).

Non-overlap gap of 0.07 ns at ff
   Minimum inverters in the NOR feedback gave almost no gap. Long-channel feedback inverters
   widen it to 0.25 ns at ff and 0.56 ns at ss.

Non-overlap gap of 0.28 ns, too little for the wiring of a drawn block
   The gap was 0.28 ns at ff_2v00_85C, which one wire of the drawn clock generator could close, so
   it must now be at least 1 ns at every corner. The second inverter of each feedback path (MP10,
   MN10, MP14, MN14) went from L = 0.5 to L = 4 um. The first stage keeps L = 0.5, so PHI1 and
   PHI2 carry no more gate load. The ``clock`` bench (schematic, CI of commit 5a75e37) gives gaps of
   2.20, 3.19 and 1.76 ns and PHI1 of 24.0, 34.5 and 18.0 ns at tt, ss and ff. L = 2.5 gave
   1.06 ns at ff and L = 3.5 gave 1.52. 50 fF more on PHI1 and PHI2 left the ff gap at 1.75 ns,
   because the feedback is taken from the phases themselves. The comparator bench made no wrong
   decision at ss and ff, and the bit-dependent charge at ss went from 0.82 to 0.76 fC.

Comparator offset from kickback on INM
   The kickback charged the 1.3 pF on INM far more than the 5 pF on INP, which left an offset of
   0.1 to 1 mV at ss. The input pair was halved to 0.5/0.3 and INM carries 1.9 pF, so +-0.1 mV is
   now decided right at ss.

Wrong comparator decisions in long transients
   With a forced pattern of +-10 mV, and later +-100 mV, the comparator followed it only part of
   the time in the kickback bench, while the comparator bench with fine steps was right. Two
   causes in the circuit were mended first:

   - The retiming latch's input gate connected the held LAT straight to Q of the SR latch when PHI2
     rose, so the keeper could fight the SR latch. Q now drives the gate through a buffer, and the
     keeper inverter has a long channel.
   - At the simulator's default reltol of 1e-3 the accepted Newton error near mid-supply is about
     1 mV, which seeds the StrongARM's regeneration. Every sign-off simulation runs at
     reltol = 1e-4.

   The channel benches then ran at reltol = 1e-3 with a 2 ns step limit, and at ff_2v00_85C 14 of
   358 decisions still went against INT - VREF of +50 to +370 mV. The waveforms of a run with
   ngspice's trtol set back to 7 (``set xtrtol=7``) show how a decision is lost. The StrongARM
   regenerates correctly 4 ns after the CLK rise and the SR latch takes the bit. Steps of 2.5 and
   4.9 ns follow, with trapezoidal ringing of +-5 mV on OUTN, OUTP and Q. The next point, 16 ns
   into PHI1, has the latched StrongARM and the SR latch in their opposite states. Both states are
   solutions at a long step, so Newton lands in the wrong one. INT then runs past the window and
   the loop makes it up in its count, which hides the error from the density rows.

   The channel benches now run at the project's reltol of 1e-4 with no step limit, and ngspice
   keeps the trtol of 1 that it sets for the XSPICE bridges and the counter. Every channel, ripple
   and supply segment counts the cycles whose retimed bit disagrees with the sign of INT - VREF at
   the CLK rise where it exceeds 10 mV, and that count is a row at every corner. At x = +5% over
   256 cycles it was 0 at every corner. The same segments at reltol = 2.5e-5 gave the same code
   (96 at every corner), densities within 0.003 count of 256 and INT headroom within 1 mV
   (``benches/segment.spice``, schematic, run outside CI). The settings cost about 0.8 s of CPU a
   simulated cycle.

   After the core was resized and the benches moved to its extracted netlist with merged units,
   the check was made again once at each corner: a segment of 64 cycles at x = +5% gave the same
   code (24), densities within 0.003 count of 256, the same packet and the same INT headroom at
   reltol 2.5e-5 as at 1e-4, with no wrong decision (tt 97.024 and 97.022, ss 96.553 and 96.556,
   ff 97.262 and 97.261; ``benches/segment.spice``, run outside CI, commit 13a268c). The tighter
   setting cost 1.53 s of CPU a cycle against 1.09.

Start-up from the supply ramp
   The first channel runs released RST 6 us after the start of the supply ramp. INT still sat at
   0 V at that moment, 0.79 V below VREF. The likely cause, not yet shown by a start-up run of the
   bias bank alone, is that the 1 uA bench current charges the large gates of the IB sinks. The
   reset was then lengthened to 46 us.

   A start-up run then followed INT, VREF, VRST, XS, XR and the bias nodes of the core (VCN, VCP,
   VG, YR, the bank's VGN and VBP, the follower's YS) through a 4-cycle segment released at 46 us,
   each sampled at the same phase of every clock period (a copy of ``benches/segment.spice``
   saving those nodes, extracted core, run outside CI on the circuits of commit d307429). From 30 us on, no node moved by more than
   1.2 uV at tt_1v80_27C, 3 uV at ff_2v00_85C and 13 uV at ss_1v60_0C (VREF) from its value just
   before the release. From 24 us on the largest move was 28 uV at tt. The reset now ends at
   30 us, which takes a 128-cycle segment from 174 to 158 simulated cycles. Each channel segment
   prints INT - VREF at the release and the INT headroom, at every corner in CI.

Supply ripple and integrator window at the fast corner
   The first ripple runs moved the count at ff_2v00_85C and x = -5% by 10.5 counts of 256, and INT
   came up to 200 mV closer to VDD than the 0.3 V headroom. Both came from the wrong decisions
   above. With the present settings and residue-corrected segments the same point moves by
   0.09 count (clean -107.229, disturbed -107.140) with no wrong decision, and INT keeps at least
   326 mV of headroom in every channel segment at ff (``signoff sim``, schematic).

Clean ripple run read as disturbed
   The first check of VDD's peak-to-peak on the pin failed a clean ripple run at ff_2v00_85C with
   5.8 mV against the 5 mV allowed (4.0 mV at tt, 2.6 mV at ss). The channel's own current spikes
   at the clock edges, under a nanosecond long, cross the 10 ohm of the supply. The segment deck
   now reads VDD through a 100 ns probe filter (a unity buffer, 1 kOhm and 100 pF, which loads
   nothing), which passes the 100 kHz ripple and the edge steps. A clean ff segment then read
   0.1 mV and the disturbed one 69.0 mV (``signoff sim`` of the ripple bench at 64 cycles and
   x = +5%, extracted core, other blocks schematic).

Ripple runs stopped with a time step too small
   The first ripple bench tied TEST_ZERO and TEST_GAIN straight to a 0 V source, and all four runs
   stopped 3 us into the disturbed segment with "timestep too small" at that source's branch. The
   pins are now driven through 1 kOhm, as in the channel bench, and the runs complete.

Run time-out under load
   The first whole sign-off run gave each channel run 60 minutes. With thirteen long runs shared
   over eight cores, none of the nine channel runs finished in that time, so no density was
   measured. The density now comes from segments of 256 cycles plus their integrator residue,
   each segment its own process, so a channel run is five segments of about 300 cycles.

Run time of a channel segment
   Four settings were tried against the 0.4 s of CPU a cycle that CI aims at, on 78-cycle
   segments at tt_1v80_27C (0.87 s a cycle at the chosen settings):

   - ``set xtrtol=7`` halved the time points (0.6 s a cycle), but 12 of 33 decisions were wrong.
   - ``method=gear`` took 1.1 s a cycle.
   - ``method=gear`` with ``xtrtol=7`` made 17 wrong decisions in 33 cycles.

   - ``bypass=1`` took 0.72 s a cycle, but moved the density by 0.06 count and the INT headroom by
     10 mV, where reltol = 2.5e-5 moves neither, so it was not taken.

   A larger abstol (1e-11) changed nothing. Per cycle, about 150 of the 490 accepted points fall in
   the 3 ns of the CLK rise (regeneration and the counter's event), 160 around PHI2 and 95 on the
   CLK fall, where the delay line of the clock generator switches back. The target stays missed at
   0.8 s a cycle.

Window code read against half of VDD
   The first segment runs at ff_2v00_85C read every CODE bit as 0, because the bench compared the
   bridges' 0 and 1 V levels with half of VDD (1.0 V). The check of the code against the bits of
   BIT stopped the ripple run. Codes are now read against 0.5 V.

CLK rise missed while VDD droops
   The edge finder compared each CLK sample with half of that sample's VDD. VDD droops by 0.5 mV on
   the CLK edge, so a sample just under the level and the next just over a lower one were missed,
   and a segment looked one cycle short. The finder now follows the sign of CLK - VDD/2.

x = -5% short at tt
   The CI of commit 5a75e37 read 0.68, 0.01 and 0.15 counts of 256 at x = -5%, 0 and +5% at
   tt_1v80_27C, where the DC balance of the core with INT held at VREF (``int_balance``, run on
   that core) gives 0.10, 0.00 and -0.08. Two effects of INT's swing make the difference, both
   found with scratch runs on that core:

   - A steered DAC half's output node (about 20 fF on ISNK and 17 fF on ISRC, cascode drains and
     switches) takes its charge from INT while it follows INT, and VRST resets it when the half is
     dumped. The NMOS sink switch lets ISNK follow only below about 0.85 V and the PMOS source
     switch lets ISRC follow only above about 0.95 V, so the net charge depends on where INT
     swings. At x = -5% INT swings from 0.57 to 1.04 V, below the zero pair's range, and after the
     zero this charge adds 0.47 count. Replays of the core alone with the recorded INT and DAC
     controls give no such charge with INT held at VREF, with one DAC state fixed, or with the sink
     half made ideal.
   - INT averages 95 mV below VREF at x = -5%, and the conductance at INT (5.6 nS then) adds 0.19.

   The comparator's kickback (none) and the dumps at VRST (0.02 to 0.06 count) are not the cause.
   At x = 0 the segment swings over the zero pair's range, so every term cancels against the
   stored zero; at +5% INT also swings above VREF, and about 0.1 count of the estimate's window
   ends remains. Both terms scale with the node capacitance over C_INT. The density budget carries
   0.7 count at x = -5% for them. Dumping both halves onto a buffered copy of INT with switches that
   conduct over INT's whole range would cancel the node charge down to the mismatch of the two
   nodes. ``make int_balance`` prints the DC balance against INT's level for the present core.

Drawn blocks
------------

The figures of these notes come from the extracted blocks, with the schematic named where it is
compared, in `signoff sim` runs made while drawing, unless a note names a CI run.

Evaluate window of the first drawn clock generator
   The first layout of the clock generator, in rows and a trunk channel like the core's, put 25 to
   40 fF of wiring on every node of the chain. On its extraction the CLK rise to PHI2 rise read
   37.2, 56.4 and 27.3 ns at tt, ss and ff, against 24.4, 35.0 and 18.3 ns on the schematic and the
   limit of 40 ns. The weak DLYB inverter (n 0.42/1, p 0.42/0.5) and the L = 4 feedback stages were
   the most sensitive: 3 fF on every node of the schematic already gave 40.8 ns at ss. DLYB is now
   a plain inverter, CDLY grew to 12 x 12 um to keep PHI1 high for twice the comparator's decision,
   the feedback stages have L = 3, and the block is drawn in one row pair with local wires
   (62.2 x 26.3 um, 1 to 4 fF a node). The ``clock`` bench on the drawn blocks reads 23.6, 32.0 and
   18.7 ns and gaps of 2.26, 3.35 and 1.79 ns at tt, ss and ff.

Slow decision of the drawn comparator
   The first layout reached the SR latch through the trunk channel, so OUTN and OUTP carried
   12.3 fF of wiring and SETN and SETP 23 fF. The decision (PHI1 rise to QD) took 3.95, 11.17 and
   2.52 ns at tt, ss and ff on the extraction against 0.91, 2.66 and 0.60 ns on the schematic, and
   INP coupled 0.76 fF to SETN against nothing to SETP, a bit-dependent charge into INT. The
   StrongARM, its output inverters and the SR latch now share two mirrored rows with the nets
   between them on one stack of metal1 strips: OUTN and OUTP carry 7.7 fF, SETN and SETP 3.2 fF,
   INP's coupling to OUTN and OUTP differs by 0.015 fF and to SETN is 0.002 fF. The decision takes
   2.54, 7.37 and 1.68 ns, still 2.8 times the schematic's. Without the wiring of OUTN, OUTP, DN,
   DP and TAIL it would take 1.22 ns at tt, so what remains is the StrongARM's own nodes in
   single-finger units; shared diffusion would be the next step. Every decision is right at every
   corner with PHI1 high for 17.5, 22.8 and 14.0 ns.

Comparator decisions lost to the clock's coupling
   A PHI1 strip that passed 0.13 fF closer to OUTN than to OUTP turned every +1 mV decision wrong
   at tt. PHI1 now has a strip at each end of the stack, and OUTN and OUTP each run between a VSS
   and a VDD strip, so PHI1 couples 0.525 fF to each.

Comparator bench stopped at a PHI2 edge
   On the extraction the comparator bench with ideal phase sources stopped with a time step too
   small at a PHI2 edge, because the extraction couples pins that ideal sources drive (RST to
   PHI2B 6.8 fF, BIT to RST 7.0 fF). Each phase and RST is now driven through 50 ohm, as a gate
   would drive them.

Select-switch leakage on the drawn test pairs
   The off current into XS and XR at ff_2v00_85C rose from 0.22 nA on the schematic to 1.45 nA on
   the extraction, against 10 nA. Each select switch is drawn as 40 single-finger units, whose
   drains and sources share no diffusion, so the junctions on XS and XR have twice the area and
   perimeter of the 40-finger device (232 um2 and 1,623 um against 116 um2 and 811 um). The
   schematic with those junctions reads 1.41 nA. The units stay single-finger, which keeps every
   unit of a row alike, and the row keeps 8.5 nA of margin.

Test pairs' select switches above the pairs
   In the first placement the select switches sat above the pairs, so the pair exits and the
   SENSE and REF trunks reached the switch rows from opposite sides, and the zero pair's paths
   differed from the external paths by -1.05 ohm (0.11 count of 256). With the switches below the
   pairs both arrive from above, and the difference is 0.22 ohm (0.022 count, rc extraction).

Figures that moved with the drawn blocks
   The clean-clone CI of commit 9848329, the first with every block drawn, was compared row by row
   with that of commit 4fa71ff, where only the core was drawn. Seven rows moved by more than a tenth
   of their margin; each cause was found by rerunning the bench at the corner with one block back
   on its schematic and the others drawn.

   - ``fvf_phase_margin`` fell from 71.24 to 69.52 deg at ss_1v60_0C. With the test pairs and the
     integrator on their schematics it reads 71.24 again. Of the two only the test pairs load the
     loop's input nodes, where the drawn select switches carry twice the junction capacitance on
     XS and XR (see the select-switch leakage above).
   - ``bit_charge`` rose from 0.68 to 0.74 fC at ss_1v60_0C. With the clock generator on its new
     schematic it reads 0.73, so the redesign (CLK rise to PHI2 rise 2.4 ns shorter at ss) gave
     most of it and the clock generator's layout 0.01. The drawn comparator lowers it: on its
     schematic, with the other blocks drawn, it reads 0.86.
   - ``model_agreement`` went from 0.322 to 0.250 count. The model's fit now reads C_INT as
     5.59 pF against 5.35, because the integrator's extraction adds 231 fF between its plates
     (signoff/pending, ``mim_extraction``). At x = -5% the model moved by 0.065 count and the
     transistors by 0.007, so the change is the model's, through its fitted C_INT.
   - ``zero_residue_cold_minus`` and ``zero_residue_hot_minus`` at ff_2v00_85C rose from 1.10 and
     1.42 to 1.29 and 1.53 counts of 256 (rerun on commit ca0be16 and in the CI of c441eec, since
     every zero-procedure run of that CI stopped in the bench's own check of its draws). With the test pairs on their
     schematic they read 1.10 and 1.42 again, and the nominal die moved by 0.01 count, so the
     circuit is the same. The drawn test pairs are other instances, so each seed draws another die:
     the sigmas stay alike (0.36 and 0.26 against 0.35 and 0.27) while the means of the 30 samples
     moved by 0.18 and 0.15. With seed 7 the same two rows read 1.26 and 1.47. The same change of
     draws took ``zero_residue_cold_minus`` from -1.07 to 0.94 at tt and from -1.19 to -0.94 at ss.
   - ``evaluate_window`` (32.0 against 34.5 ns) and ``select_leakage`` (1.45 against 0.22 nA)
     have their own notes above.

Window counter
--------------

Second transient in one ngspice process
   The Icarus side of d_cosim starts once a process, so a second ``tran`` after ``reset`` read a
   code of 0 and no VALID. Each segment of the channel and ripple benches is now its own ngspice
   process.

OpenSTA stopped at the signed CODE port
   In the first pass of the stock OpenROAD flow, OpenSTA's Verilog reader stopped at the counter's
   signed ``code`` port (STA-0171). A synthesis hook (flow/counter/plain_ports.tcl) now renames the
   RTL and wraps it in a top of the same name with plain ports
   (flow/counter/window_counter_ports.v), so the RTL itself is unchanged.

Reset shorter than the TEST synchroniser
   The reset test on the gate netlist showed unknown outputs after an RST of one CLK rise from
   power-up. The TEST synchroniser has no reset, so its three stages must be clocked before a
   change can be judged. RST must span three CLK rises, or follow three free-running ones; the
   reset test and the datasheet hold to that, and the RTL is unchanged.

SWAP timed against the CLK rise
   Once SWAP left its flip-flop on the CLK fall, the flow read a setup slack of -3.05 ns: the
   constraint of every output, 500 ns after the rise for CODE and VALID read on the fall, left SWAP
   no time after its own edge. SWAP now has its own output delay of 400 ns, 100 ns after the fall
   for the core's switches to settle before the next rise, and the flow reads 96.3 ns of setup
   slack (CI of commit 1f1eae8).

