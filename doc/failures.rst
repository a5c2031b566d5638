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

Sensor selection
----------------

Select switch leakage
   A pfet_01v8 at minimum length leaks about 400 nA per 800 um switch at ff_2v00_85C, against a
   limit of 10 nA. The switches are pfet_01v8_hvt at L = 0.18 um (0.07 nA each).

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

Comparator offset from kickback on INM
   The kickback charged the 1.3 pF on INM far more than the 5 pF on INP, which left an offset of
   0.1 to 1 mV at ss. The input pair was halved to 0.5/0.3 and INM carries 1.9 pF, so +-0.1 mV is
   now decided right at ss.

Wrong comparator decisions in long transients
   With a forced pattern of +-10 mV, and later +-100 mV, the comparator followed it only part of
   the time in the kickback bench, while the comparator bench with fine steps was right. Three
   causes were found, in the circuit and in the simulation:

   - The retiming latch's input gate connected the held LAT straight to Q of the SR latch when PHI2
     rose, so the keeper could fight the SR latch. Q now drives the gate through a buffer, and the
     keeper inverter has a long channel.
   - At the simulator's default reltol of 1e-3 the accepted Newton error near mid-supply is about
     1 mV, which seeds the StrongARM's regeneration. Every sign-off simulation runs at
     reltol = 1e-4.
   - With time steps of 5 ns and more, Newton jumped to the other state of the regenerated latches
     in one step (SR latch, retiming latch and StrongARM all flipped together in a run at tt). The
     transient benches of the channel limit the step to 2 ns, which costs about 0.6 s of CPU a
     simulated cycle.

Start-up from the supply ramp
   The first channel runs released RST 6 us after the start of the supply ramp. INT still sat at
   0 V at that moment, 0.79 V below VREF. The likely cause, not yet shown by a start-up run of the
   bias bank alone, is that the 1 uA bench current charges the large gates of the IB sinks. The
   first reset now lasts until 46 us. In the CI run INT sat within 11 mV of VREF at the end of
   every channel reset, and within 21 mV in the ripple runs.

Supply ripple at the fast corner, not yet mended
   Under the 50 mV ripple and the 20 mV clock-edge steps, the count at ff_2v00_85C and x = -5%
   moved by 10.5 counts of 256 (clean -106.5, disturbed -96), against 0 to 0.5 at the other three
   points of the row. In the same runs INT rose to 1.83 V at ff and x = +5%, 140 mV past the
   0.3 V headroom of the output devices. The cause is not analysed yet, and the row stays pending.

Integrator window at the fast corner, not yet mended
   The channel bench prints the smallest headroom of INT against 0.3 V from either rail. At
   ff_2v00_85C it is negative at every x (down to -200 mV at x = +5%), while it is 125 to 257 mV
   at ss and tt. The density rows still pass at ff, but the window is not yet met there.

Ripple runs stopped with a time step too small
   The first ripple bench tied TEST_ZERO and TEST_GAIN straight to a 0 V source, and all four runs
   stopped 3 us into the disturbed segment with "timestep too small" at that source's branch. The
   pins are now driven through 1 kOhm, as in the channel bench, and the runs complete.

Run time-out under load
   The first whole sign-off run gave each channel run 60 minutes. With thirteen long runs shared
   over eight cores, none of the nine channel runs finished in that time, so no density was
   measured. The channel and ripple runs now have 100 minutes.

Window counter
--------------

Second transient in one ngspice process
   The Icarus side of d_cosim starts once a process, so a second ``tran`` after ``reset`` read a
   code of 0 and no VALID. The channel bench runs its three modes in one transient, with a reset
   between them.
