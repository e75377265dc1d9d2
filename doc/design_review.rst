=============================
lull-sample design review
=============================

1 Scope
=======

The plan of the channel was reviewed in three passes before the design work
that it fixed was carried out. Each pass had only the specification and the
plan and looked for one kind of fault over the whole channel: ordinary
operation, limits and mode changes, and the budgets. It was later read a second time
against the specification. The findings of sections 2 and 3 came from hand
calculations, not from simulation, and each was fixed in the plan. Each is
covered by a bench, a test or a recorded run, named in the tables below.
Sections 5 to 9 record the later reviews of the first cut, of the finished
first version, of the amended plan, of the steady-operation version and of
its amendments. No limit of the specification was eased.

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
     - row arrival_time, and the project's row pileup (reconstruct bench,
       0.5 fC read in the acquisition right after 10 fC, the second START
       at E9 with no reset in between)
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
       and its CPU time (cpu_s)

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
     - The swing budget counts it. The sensor model leaks 1 nA unless a
       bench sets another value.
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
     - the sequencer's timing, and the project's row pileup (reconstruct
       bench)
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
     - the bank is drawn (layout/sh_bank.tcl). The whole-channel benches
       (acquire, reconstruct, testmode, noise, pedestal, ripple, leakage,
       powerup, model) simulate its extracted netlist. The loop benches,
       csa_step, tau and shifter hold no bank.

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
     - Every acquisition starts from a 40 us power-up (RST_N released at
       6 us) whose node voltages hold the operating point (.ic), VDD
       carries 9.6 pF of decoupling in the macro, and every stalled run is
       counted.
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
       CI with the sweep as a make target. The sweep returned to the ripple
       row later (F6).
     - .ci/run prints its CPU time, each bench its longest run
   * - C7
     - The peaking time was under 400 ns at fast_hot, three benches never ran
       in sign-off, two definitions of tau disagreed by 6%, and a bench
       stand-in sat in cells/channel.spice.
     - minor
     - The new shaper gives 412 ns at fast_hot. The CSA step, the level
       shifter and tau have rows, tau.sp was removed so the channel's own
       tau run is the one definition, and the stand-in moved out of the
       channel's netlist into the benches' own files.
     - rows peaking_time, csa_exponential, shifter_delay and shifter_skew

6 Review of the finished first version
======================================

The finished first version, in which every row of the specification first
stood at the three corners with the bank drawn and extracted and the model,
logic and flow built, was read as a design review. Its netlists and decks
were read, small benches were run on a scratch copy at one corner each, its
figures were compared with a clean-clone CI run, and the noise estimate was
checked against a seeded transient. Each finding was shown by a run, and no
limit was eased. The findings are those of the design review of the plan,
section 4, numbered F1 to F10 here. Where a remedy is not made yet, the row
that covers it stands open where it fails. The table below gives each
finding with its fix and the row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The hold nodes were preset but the inner plates of their cap_cmim
       started at 0.07 V. With no hit the first acquisition's pedestals
       spread by 5.66 mV and the second's by 1.33 mV at typical.
     - serious
     - Each hold node and its inner plate, found in the bench's own netlist,
       start at the idle level (VREF for the reference cell). The power-up
       feeds VDD through the 1 Ohm of the acquisitions, as a 0.8 mV step of
       VDD at each start moved the first pedestal by 0.5 mV.
     - project row start_state_mv (two idle acquisitions without reset,
       0.2 mV at most, 0.084 mV at typical), tests plates-* in
       tests/sim.test
   * - F2
     - pedestal_spread was judged on a stand-in top with no sensor
       (0.41 mV). The whole channel gave 2.14 mV at slow_cold without
       mismatch, a slope over the four slots.
     - serious
     - The pedestal bench runs the whole channel with its sensor, and the
       stand-in top was removed. The slope is not repaired yet, and the row
       stands open where it fails.
     - row pedestal_spread (20 mismatch samples at typical), project row
       pedestal_spread_corners (slow_cold and fast_hot, nominal circuit)
   * - F3
     - 0.5 fC at phase 3, 4.5 us after 10 fC at phase 3, read -4.80 % at
       typical and -11.7 % at slow_cold on the first pulse's tail.
     - serious
     - Not made yet. The remedy is a pulse that follows CR-RC to 8 us or a
       correction of the tail. The row stands open where it fails.
     - project row pileup (reconstruct bench, 10 fC then 0.5 fC, both at
       phase 1, in one run)
   * - F4
     - Each nA of leakage moved the amplifier output by about 107 mV. At
       slow_cold 10 fC read -6.0 % with 4 nA, and the noise row held only
       to about 2 nA.
     - serious
     - The sensor model's leakage is a parameter, 1 nA by default. The
       remedy is not made yet, and the row stands open where it fails.
     - project row leakage_amplitude (leakage bench, 0.5 and 10 fC at
       phases 1 and 5 with 5 nA, gain fitted at 4 fC at that leakage)
   * - F5
     - Clipped samples were reconstructed without a flag. At slow_cold and
       phase 1, 20 fC read -18.4 % with a time error of -50 ns.
     - minor
     - lull::reconstruct::pulse takes -limit and flags a sample beyond it
       instead of giving a number. lull::reconstruct::series also flags
       the acquisition after an overflow.
     - tests 7.x to 12.x in tests/reconstruct.test, project row
       linear_range_fc (10, 14 and 20 fC at phase 1 to the 3 % crossing),
       whose figure linear_range_mv is the limit
   * - F6
     - The ripple row ran one ripple phase, 61 e at fast_hot, where the
       ten-phase sweep gave 81.8 e.
     - serious
     - The row takes the worst of ten phases 5 ns apart at every corner.
       The make target ripple-sweep was removed.
     - row ripple
   * - F7
     - csa_loop and amp_loop took VREF from an ideal 0.75 V source, where
       the channel's VREF is 0.847 to 0.965 V.
     - minor
     - csa_loop, amp_loop and csa_step take VREF from the channel's bias
       block. The CSA loop also runs at 100 fF, the least sensor
       capacitance of the datasheet (100 to 400 fF).
     - rows csa_stability and amp_stability, project rows csa_exponential
       and csa_stability_small_sensor
   * - F8
     - No noise test had an absolute answer, and sqrt(2 x variance) in the
       final conversion passed every test.
     - minor
     - Closed-form cases (one RC pole, the hold, reference and buffer terms,
       an ngspice .noise run of an RC) pass through lull::noise::enc. Each
       of 36 factors of 2 or sqrt(2) planted in a scratch copy of the chain
       failed at least one test.
     - tests noise-2.7 to noise-2.10, noise-5.1 to noise-5.9 and
       rc-estimate
   * - F9
     - The path gain to OUTP - OUTN was read at S2 of each phase, on the
       steep edge at phase 7 (0.980 against 0.920 to 0.941 elsewhere).
     - minor
     - The path is read once, at S2 of phase 0 (469 ns after the hit, the
       flattest S2), for every phase. The worst phase moved from phase 7
       at 238.75 e to phase 5 at 230.96 e.
     - row noise (slow_cold and 85 C)
   * - F10
     - The documents claimed more than was shown about the review's scope,
       the benches on the extracted bank, the power-up, the DRC rules run,
       the shaper's peaking times and the run behind each figure.
     - minor
     - Each claim is corrected in its document. Sign-off's DRC runs no
       antenna rules, and density rules only where density = true.
     - the documents read again, with no bench or test

7 Review of the amended plan
============================

The amendments of the plan for steady operation, leakage, the drawn signal
path and the macro's views were reviewed in one pass from the
specification, the plan and the findings of section 6 alone, with
closed-form estimates in place of simulation. The findings are those of the design review of the plan,
section 5, numbered A1 to A6 here. They were checked against the circuits,
and the plan was fixed. The table below gives each finding with its fix and
the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A leakage fix after the CSA leaves its output about 280 mV above the
       1 nA level at slow_cold with 5 nA and 10 fC, and the stages after it
       lose their room.
     - serious
     - A cancellation of the leakage at the CSA input, with its noise well
       under 2qI, is the chosen remedy. No circuit change is made yet.
     - project row leakage_amplitude, open
   * - A2
     - A baseline loop of 100 us gives about 19 % on 0.5 fC after 10 fC,
       and one of 1 ms needs milliseconds to settle after reset.
     - serious
     - Any baseline loop gets a fast mode after reset and a long time
       constant after it. None is built yet.
     - project row pileup, row startup
   * - A3
     - The reconstruction already cancels an earlier ideal CR-RC pulse of
       the same tau, so the -11.7 % is the pulse's departure from CR-RC 4 to
       8 us after the hit.
     - serious
     - A pulse that follows CR-RC to 8 us, or a correction from the
       same-corner pulse measured to 8 us. Not built yet.
     - project row pileup
   * - A4
     - Sign-off's LVS refuses the 16 ideal well capacitors, and the kit's
       extraction gives no well capacitance and stops on the isolbox, so
       about 2.4 pF would vanish.
     - serious
     - Open. The choice between the project's own extracted netlist, with
       the wells' junction capacitance, and a stiffer divider is made with
       the layout of the signal path.
     - none yet, as the layout of the signal path is not started
   * - A5
     - Ten ripple phases at three corners add about 16 CPU-minutes and the
       pile-up row 3.5, which takes CI past its CPU budget.
     - serious
     - Each command bench prints cpu_s, and make check ends with the CPU
       minutes of each bench. tau runs whose waveforms no bench reads stop
       at 2.1 us and write no files. The recovery bench became one run of
       the reconstruct bench, and the pedestal row's extreme corners run
       without mismatch. The run still takes 155.2 CPU-minutes against 120
       and stands open in signoff/pending.
     - the CPU time that .ci/run prints (revision db651c6)
   * - A6
     - A Liberty file without timing arcs hides the 0.096 ns hold slack,
       the noise row cannot hold at 5 nA, and a clipped hit spoils the next
       acquisition's correction.
     - minor
     - The acquisition after a clipped hit is flagged. Timing arcs with the
       macro views, and the noise row at 1 nA with ranges row by row, are
       not made yet.
     - tests 11.1 to 11.8 in tests/reconstruct.test for the flag, none yet
       for the rest

8 Review of the steady-operation version
========================================

The version that judges every row in steady operation was read as a design
review, with a clean-clone CI run of revision fef29f1, small benches on
scratch copies at one corner each, and single mutations of the tests. The
findings are those of the design review of the plan, section 6, numbered S1
to S7 here. The table below gives each finding with its fix and the row or
test that covers it, or the pending row where the fix is not made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - 0.5 fC in the acquisition after 10 fC read -3.83, -10.25 and
       -0.04 % at typical, slow_cold and fast_hot, and a 10 fC hit 2 to
       3 us before S0 that was never acquired moved a 0.5 fC hit -7.1 % at
       typical and -10.7 % at slow_cold. Rpz Cd is 1.25 times the CSA's
       decay, and the loaded shaper poles are unequal.
     - serious
     - Rpz Cd equal to the decay at every corner (Rpz 49.5 um of rhigh),
       a reconstruction with both loaded time constants and the latency of
       the two-pole pulse fitted at the same corner, and a pile-up flag from
       the residual at S0 and S1 against the same-corner noise (design
       notes, notes 11.1 to 11.4). In the CI run of revision e4b0d98 the two
       cases read 0.61, 0.62 and 0.05 % and 1.23, 0.51 and 1.02 %.
     - project rows pileup and pileup_unacquired, flag_errors, and
       pulse_residue; tests 19.x to 38.x in tests/reconstruct.test
   * - S2
     - A canceller that carries the whole leakage adds 0.71 to 1.46 times
       2qI at 5 nA and 2.1 to 5.9 times at 1 nA, which takes the noise row
       from 231 e to 242 to 254 e.
     - serious
     - A canceller whose zero-current point is the noise row's 1 nA, or a
       servo on the far end of the feedback line, each with a slow loop and
       a fast mode after reset (corrected by S9 and S11). Not made yet.
     - project row leakage_amplitude, pending
   * - S3
     - Every pedestal moves 99, 123 and 74 mV per nA of leakage, and the
       pedestal spread at 5 nA is 7.6 mV at slow_cold. The leakage row takes
       gain and pedestals at 5 nA and sees neither. At slow_cold the 5 nA
       failure is clipping (amplifier output 1.63 V).
     - serious
     - The CSA output held at its level against the leakage, judged by the
       pedestals' move from 1 to 5 nA and their spread at 5 nA. Not made
       yet.
     - project row leakage_amplitude, pending; rows leakage_pedestal_e and
       leakage_pedestal_spread come with the fix
   * - S4
     - The shield divider returns its current into VREF, which rises 3.5 mV
       on a 190 mV CSA step at typical and 5.2 mV on 199 mV at fast_hot.
       The step deviates 2.39 and 3.46 % from one exponential and the loop
       keeps 57.3 and 56.4 degrees with a 100 fF sensor.
     - serious
     - A closed-loop return of its own for the divider, biased from the
       VREF replica (corrected by S10). Not made yet.
     - project rows csa_exponential and csa_stability_small_sensor,
       pending
   * - S5
     - The drawn bank held 11.9 fF between the signal bus and the reference
       bus, so the reference cell kept about 1 % of each earlier read. The
       pedestals sloped over the four slots, 1.93 mV at slow_cold without
       mismatch and 1.91 mV over the 20 mismatch samples at typical, and
       the reference cell stood 19.6 mV above VREF after a 10 fC
       acquisition at slow_cold.
     - serious
     - A grounded Metal4 shield between the two buses takes the coupling to
       0.10 fF (design notes, note 10.1). In the CI run of revision
       ce2101b the pedestal spread is 0.41 mV at slow_cold and 0.20 mV at
       fast_hot without mismatch, and at most 0.46 mV over the 20 samples
       at typical. The reference cell stands 2.8 mV above VREF after a
       10 fC acquisition, its level after an idle one.
     - row pedestal_spread, project row pedestal_spread_corners, and the
       bank's own row bank_pedestal_spread
   * - S6
     - No bench called the reconstruction's overflow limit or its series
       flag, the limit was calibrated at phase 1 only, and a change of
       ``>`` to ``>=`` in the limit passed every test.
     - minor
     - The reconstruct bench passes its own 23 acquisitions through the
       flag in the order taken, with the range and the limit taken at
       phases 1 and 5. The 20 fC run at phase 1 goes on into a 0.5 fC
       acquisition (design notes, note 10.4).
     - project row flag_errors (0 at every corner in the CI run of
       revision ce2101b), tests 13.x to 18.x in tests/reconstruct.test and
       range-3.x and range-4.x in tests/gain.test
   * - S7
     - The noise bench's path-gain step had no test (three mutations
       passed all 272 tests). The CPU figures, several design-note figures
       and one row's reason did not match the runs, two documents said
       what was done by whom, and an idle acquisition 13 us after a 10 fC
       hit read 0.41 to 0.57 mV below the preset pedestals.
     - minor
     - The path gain and its referral to the amplifier output are library
       procedures with closed-form tests. The figures that the review
       named now name the runs that made them, and the CPU figures are
       those of one CI run with the spread between runs. The late idle
       offset is the shaper's undershoot after the CSA's decay (design
       notes, note 10.2). With the pole-zero repair of S1 it reads 0.36
       to 0.39 mV low (note 11.6), and the rest is not traced.
     - tests path-1.1 to path-2.7 in tests/noise.test, each mutation
       failing three; the CPU time printed by .ci/run

9 Review of the amendments for steady operation
===============================================

The plan's answers to section 8 were reviewed in one pass from the
specification, the plan and section 8 alone, with a closed-form model of the
two-pole pulse that reproduced the measured +2.4 and +6.3 %. The findings
are those of the design review of the plan, section 7, numbered S8 to S12
here. The fixes of S8 and S12 are made, and the rows that the others bear
on stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S8
     - A passive shaper cannot have equal poles. Cd 5 pF and Ci 0.62 pF
       load to 0.76 and 0.37 us, and with the equal-pole kernel 0.5 fC
       after 10 fC reads +3.6 % at slow_cold, and 4 fC gives 16.6 ns rms at
       fast_hot.
     - serious
     - Rpz Cd equal to the decay, and a reconstruction with both loaded
       time constants measured at the same corner, landed together. Cd is
       kept at 6.7 pF and Rpz is 161 kOhm at typical, because Cd 5 pF with
       the proposed Ci peaks under 400 ns at fast_hot. The peaking time
       stays 544, 686 and 412 ns.
     - project rows pileup (0.61, 0.62 and 0.05 %) and pileup_unacquired
       (1.23, 0.51 and 1.02 %), CI run of revision e4b0d98
   * - S9
     - A leakage loop takes the signal's mean current for leakage. 4 fC
       hits at 5 kHz lower the baseline 1.0 and 1.4 mV at typical and
       slow_cold, and 0.5 fC then reads 3.1 and 4.7 % low.
     - serious
     - The loop blanked for about 8 us after any CSA excursion, or the hit
       rate stated and a train judged on the model.
     - project row leakage_amplitude, pending
   * - S10
     - A plain follower as the divider's return has about 0.84 kOhm of
       output resistance at 40 uA, against a step error of 6.1 % behind
       1 kOhm, and must sink 43 uA at 10 fC and slow_cold.
     - serious
     - A closed-loop return of about 80 uA, rd0 set against its impedance
       at the CSA loop's 57 MHz crossing, and current found elsewhere so
       that power keeps 5 % of margin.
     - project rows csa_exponential and csa_stability_small_sensor,
       pending
   * - S11
     - A fast mode that runs while Cf and the line are shorted settles
       about 60 mV off and leaves 12 and 27 mV at the amplifier output
       9 us after release, which fails the start-up row.
     - serious
     - The loop held during the short, then a proportional-integral fast
       mode whose zero tracks Rf Cf.
     - row startup, and project row leakage_amplitude, pending
   * - S12
     - The pile-up flag was untested on noisy samples, a canceller with its
       zero at 1 nA holds nothing below 1 nA, and the proposed shaper would
       peak at about 392 ns at fast_hot.
     - minor
     - The flag's threshold from the noise covariance with seeded-noise
       tests (made: 5 sigma against the same-corner covariance, no false
       flag in 4800 draws), the datasheet's leakage range row by row (not
       made, pending with S3), and the peaking time kept at 400 ns or more
       (412 ns at fast_hot).
     - project rows peaking_time and flag_errors, tests 31.x to 33.x in
       tests/reconstruct.test
