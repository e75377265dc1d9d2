=============================
lull-sample design review
=============================

1 Scope
=======

The plan of the channel was reviewed before any circuit was drawn, in three
independent passes over ordinary operation, limits and mode changes, and the
budgets, and later in a second reading of the plan and the specification.
The findings came from hand calculations, not from simulation. Each one was
fixed in the plan before design work started, and each is covered by a bench,
a test or a recorded run, named in the tables below. No limit was eased.

2 Serious findings
==================

The findings below would each have broken a binding row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four shield taps under Rf left the CSA response non-exponential. At
       typical a 4 fC hit gave 39 to 41 ns rms of arrival-time error (87 ns
       at fast_hot), test-mode steps 19 to 37 ns off, and 25% less gain.
     - serious
     - One n-well shield for each of 16 rhigh segments, driven at
       (2j+1)/32 of the output swing from an rppd divider whose taps settle
       in 5 ns. Rpz Cd is set to Rf (Cf + C_line/(12 x 256)), and tau is the
       peaking time measured at the same corner.
     - bench csa_step (deviation from one exponential), rows arrival_time
       and test_steps
   * - R2
     - The multiplexer bus was never reset, so slot k read
       (A_k + r A_k-1)/(1 + r) with r of 2 to 3.4%, which alone gave 13 to
       20 ns rms, and a 0.5 fC hit after a 10 fC hit read 3 to 4% high.
     - serious
     - Break-before-make slots. Both buses are reset to VREF for one CLK16
       period at the start of each slot and are held at VREF while idle.
     - row arrival_time, and the project's row recovery (bench recovery,
       a 0.5 fC hit read from cells that still hold a 10 fC hit)
   * - R3
     - The noise budget left out the leakage shot noise (71 e at the worst
       phase) and the shield divider (15 to 43 e), which brought the total
       to 249 to 253 e against 250 e. An ideal current source for the
       leakage would hide 71 e from .noise.
     - serious
     - The sensor leakage is a diode whose shot noise .noise sees, the
       divider stays in the .noise netlist, 16 taps cut its noise to about
       20 e, and the reference capacitor's kT/C enters every element of the
       covariance matrix.
     - row noise, and the tests of the sensor model (2qI) and of a lone
       rhigh (4kT/R) in tests/noise_devices.test
   * - R4
     - The CI time did not close. At 60 s for each 5 us run, about 180 runs
       at three corners needed 22 minutes on 8 cores before any planted
       fault, extraction or flow.
     - serious
     - 25 s or less for each run, the pedestal samples on the amplifier,
       bank and buffer only, no clocks in the power-up run, one run for each
       test-mode phase, and planted faults aimed at short rows.
     - each command bench prints its longest single run (longest_run_s)

3 Minor findings
================

The findings below were fixed in the plan and need no bench of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Failing case
     - Fix
   * - M1
     - A GBW of 100 MHz at a gain of 4 delays the amplifier by 6.4 ns.
     - 130 MHz or more at slow_cold with its real load (bench amp_loop).
   * - M2
     - The peaking time fell to 340 ns at fast_hot, and a time constant
       taken from the CR or the RC part alone gave 54 to 67 ns rms.
     - 530 ns at typical, and tau is the measured peaking time (bench tau).
   * - M3
     - VREF carried the signal current of Rd, Ci and R1 through 0.84 kOhm,
       about 9 ns rms.
     - VREF is buffered to under 200 Ohm up to 10 MHz (bench vref_loop).
   * - M4
     - 1 nA of leakage across Rf lifts the amplifier baseline by up to
       0.11 V at slow_cold and cut the buffer's margin to 0.24 V.
     - The swing budget counts it, and every bench has the 1 nA leakage.
   * - M5
     - The opposite pulse of the injection disturbed the next acquisition
       in back-to-back test-mode runs (-9.4 to +2.3 ns, about 2%).
     - BUSY stays high for 32 CLK2 periods after the injection returns.
   * - M6
     - The CSA gain did not match the shielded line (29 fF of effective
       feedback, 34.5 mV/fC).
     - 16 taps leave 0.6 fF of extra feedback (bench tau, gain_mv_fc).

4 Second reading
================

The cases below were found by reading the plan and the specification again.
Each was checked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - S1
     - The next cell closed on the CLK2 edge that opened the last one, so
       an old sample could share charge with the new one for the overlap
       of the level shifters (1% of the difference each 20 ps).
     - Each cell starts tracking on the CLK16 falling edge after the CLK2
       edge that opens the cell before it, and every readout cell is
       connected half a CLK16 period after the bus reset ends.
     - the sequencer's timing, and the project's row recovery (bench
       recovery)
   * - S2
     - The ripple period divides the sample period exactly, so all four
       samples met the ripple at the phase that the bench's start time set.
     - The ripple bench repeats the run with the ripple delayed in 5 ns
       steps over its 50 ns period and reports the worst sample.
     - bench ripple
   * - S3
     - The power-up run watched only the outputs, which show VREF through
       the followers while idle, so a CSA stuck at a rail would pass.
     - The power-up bench reports the latest settling of OUTP - OUTN, the
       amplifier output and the CSA output.
     - bench powerup. The case held: the CSA and amplifier settled in 43 to
       67 us against their operating point, and in 3.0 to 8.0 us after
       the reset of the input, Cf and the line (lull-sample design notes,
       section 1.7).
   * - S4
     - No bench used the extracted bank, so coupling drawn into one hold
       cell could pass the pedestal row on the schematic.
     - The bank is listed with its layout once it is drawn, and the
       reconstruct, pedestal and ripple benches then simulate the extracted
       netlist.
     - the bank is drawn (layout/sh_bank.tcl), and every bench of
       signoff/channel.toml simulates its extracted netlist

5 Review of the first cut
=========================

The first cut was read as a design review, from its netlists, the waveforms
of a 4 fC acquisition at typical, a clean-clone CI run and runs at the
specification's crossings, and the revised plan was read again in one pass.
The findings below were checked against the simulations.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With ff devices and wcs resistors and capacitors at 3.6 V and 85 C
       the whole channel's operating point went to NaN after a good
       power-up, and at typical 6 of 20 reconstruct runs stalled at node
       vdd and were run again.
     - serious
     - Every bench starts its runs from a 100 us power-up whose node
       voltages hold the operating point (.ic), VDD carries 9.6 pF of
       decoupling in the macro, and every stalled run is counted.
     - the project's rows reruns_* (0 at every corner), and the acquire
       bench at the crossing (make crossings)
   * - C2
     - fast_hot gave 19.2 ns rms of arrival-time error against 20 ns,
       every phase late, because the pole-zero network did not follow the
       CSA's decay over the corners and the chain started 6 ns late.
     - serious
     - tau is measured on the CSA and shaper with the channel's own wires, and
       the pole-zero network was reset against the measured decay, with Rpz
       still rhigh at the line's width.
     - rows arrival_time, peaking_time and pulse_residue (bench tau), and the
       reconstruct bench at the crossings
   * - C3
     - The noise breakdown added to 210 e of the bench's 244 e, so no
       repair could be chosen.
     - serious
     - A breakdown by device group through the same covariance and weights,
       which adds up to the bench's figure, then cuts in noise density.
     - bench noise (figures enc_*_e), tests noise-4.1 to noise-4.6
   * - C4
     - Halving the amplifier's bandwidth to cut its noise would add about
       5 ns to every phase and break the arrival-time row at fast_hot.
     - serious
     - The amplifier's divider was halved instead, which keeps its
       bandwidth and cuts its noise density.
     - benches amp_loop and noise, row arrival_time
   * - C5
     - The start-up bench took its final level from the end of its own run,
       so a tail of the Rf line's 9 to 11 us time constant would pass, and
       shorting Cf alone left the line's charge.
     - serious
     - The final level comes from an operating point with RST_N high, tested
       on a 10 us tail that must fail. While RST_N has been low for 0.4 us
       or more, the CSA input is tied to VREF, Cf is shorted and every
       segment of the line is shorted in its own well, the tie opening
       first.
     - row startup (bench powerup), tests/settle.test, row csa_stability
   * - C6
     - One CI run took 160 CPU-minutes, about 80 minutes on 2 cores before
       the bank, the model and the flow.
     - serious
     - xtrtol kept at 7, START taken 0.375 us earlier, the settled state
       read from wrnodev's few kB, and the ripple row at its own phase in
       CI with the sweep as a make target.
     - .ci/run prints its CPU time, each bench its longest run
   * - C7
     - The peaking time was under 400 ns at fast_hot, three benches never ran
       in sign-off, two definitions of tau disagreed by 6%, and a bench
       stand-in sat in cells/channel.spice.
     - minor
     - The new shaper gives 412 ns at fast_hot. The CSA step, the level
       shifter and tau have rows, tau.sp was removed so the channel's own
       tau run is the one definition, and the stand-in moved to
       bench/quiet.spice.
     - rows peaking_time, csa_exponential, shifter_delay and shifter_skew
