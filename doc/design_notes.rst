==========================
lull-sample design notes
==========================

Each note below records a failure met while the channel was designed, with
its cause and the fix that was made. The figures are from schematic runs at
the corner named.

1 Charge amplifier and shaper
=============================

1.1 Droop after the output step
-------------------------------

A 7% droop over 20 ns followed every CSA output step. The step kicked the
bias lines through the cascode overlaps (pc by 18 mV, nc by 6 mV, nb by
5 mV), and their recovery showed on the output. The follower's sink was
cascoded and pc, nc and nb were decoupled with cap_cmim.

1.2 Phase margin of 37 degrees
------------------------------

The input stage's gm against the small parasitic capacitance of the high
impedance node put the crossover at 135 MHz with 37 degrees of margin. A
96 fF cap_cmim on that node moved it to about 40 MHz with 66 degrees at all
three corners (bench csa_loop).

1.3 Shield taps slower than estimated
-------------------------------------

The first divider was sized from the Thevenin resistance of each tap, which
misses the slowest mode of the ladder (its total resistance times its total
capacitance over pi squared, about 6 ns at 25.6 kOhm). VREF's impedance
also reached the input through the first shield. The ladder was lowered to
12.8 kOhm, which brought the deviation from one exponential at typical from
3.2% to 1.5% (bench csa_step). The taps still lag the output by about
2.5 ns, so they settle in about 10 ns, not 5 ns.

1.4 Loading split the shaper poles
----------------------------------

The first shaper (Cd 4 pF, Ci 2 pF) was 14% off an ideal CR-RC pulse and had
a long tail, because the ratio Ci/Cd sets how far the loaded poles split.
Cd of 6 pF, Ci of 0.5 pF and Ri of about 860 kOhm give 4.5% and a gain of
0.32 of the CSA step.

1.5 Headroom at slow_cold
-------------------------

With its body on vss, the NMOS output follower's threshold put the high
impedance node too close to VDD at 3.0 V and -20 C. The follower was moved
into an isolated p-well tied to its source, which lowers its Vgs by about
0.2 V.

1.6 Folding source in triode
----------------------------

The folding PMOS had 0.29 V across it where 0.28 V was needed. It was
widened to 180 um, and its cascode gate is now a diode and a 90 kOhm
resistor, which leaves about 0.32 V.

1.7 Slow start-up
-----------------

The start-up row allows 20 us from the end of a 10 us supply ramp until the
output baseline is within 2 mV of its final level. OUTP - OUTN stands at 0
while the channel is idle, so the bench powerup judges the amplifier and
CSA outputs as well. In the first cut the input node started at 0 V with
the input device off and charged only through Rf, while the shields, driven
from a divider that ends on VREF, stood up to 0.2 V away from the line's own
potential. The line kept that charge and gave it back with its own
distributed time constant, Rf C_line over pi squared, about 9 us at typical
and 11 us at slow_cold. A line 1 mV off its final state moves the output
by a few millivolts, because about half of the line's 1.75 pF drains into
the input through Rf.

Two attempts failed. Two stacked diodes from the output to the input
changed nothing, because the output follower stops 1.3 V above the input. A
reset switch across Cf, closed while RST_N is low, brought the CSA out of
power-up at its working point, but the line's charge from the ramp
remained, and every reset of the logic also reset the CSA. Their figures
(29.3 and 26.2 us at slow_cold) came from a bench that took the final level
from the end of its own 40 us run, which hid a tail still a few millivolts
off (section 4.8). The first cut measured against its operating point
settles in 43.3 us at typical, 66.7 us at slow_cold and 50.9 us at
fast_hot.

The third attempt resets the input, Cf and the line together. The elements
are listed in the table below, with the instant each opens after RST_N
rises.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Element
     - Device
     - Opens
   * - Input tie to VREF
     - NMOS 0.3/0.45 and 2 MOhm rhigh
     - 7 ns after RST_N
   * - Cf short
     - NMOS 0.3/0.45 and 2 MOhm rhigh
     - 0.6 to 1.4 us after RST_N
   * - Segment shorts, 16
     - PMOS 0.3/0.45 in the segment's well, with dummies
     - with the Cf short
   * - Folding-source filter short
     - PMOS 1/0.45
     - with the Cf short
   * - VREF filter short
     - NMOS 1/0.45
     - 0.6 to 1.4 us after RST_N

The tie opens before the Cf short, because in the other order the CSA's
offset from VREF would charge Cf. Both are weak, so that the loop and not
the tie sets the input while they are closed. With a Cf short of about
7 kOhm the loop rang by 100 mV once the tie had opened, because the input's
0.35 pF then stood behind the short. The switches at the input add 1.3 fF
and 3 fA at 85 C, of which the tie is 0.2 fF and 1.7 fA.

With the tie and the Cf short alone, the CSA output overshot its final
level by 19 mV at 15 us and the amplifier output settled in 24.1 us at
typical. The ramp had left the line's inner junctions up to 8 mV below
their final state. Each junction was then tied to its own shield tap through
a PMOS in the segment's well, which gave 20.7 us. In its final state the
line stands at the input's potential, 5.6 mV below VREF at typical, while
the shields follow the divider from VREF, so a line reset to the shield
potential is still off. A short across each segment leaves the line at the
input's potential with the shields on their taps, which is its final state.
Without dummies the shorts' channel and overlap charge left on the line
returned through it, and the amplifier output settled in 28.3 us.

The CSA is reset only after 0.4 to 1.1 us of RST_N low. Reset by the
benches' 0.1 us pulse, the CSA lost the sensor leakage's drop across Rf
(50 mV at 1 nA), and the pedestal samples of an acquisition at typical ran
from -35 to +38 mV. With the delay they lie within 0.5 mV of each other
(0.8 mV before the change). The VREF filter short is armed and released
the same way, because the replica still lags the end of the ramp by about
5 mV, which the filter held for its 20 us.

The results are given in the table below, from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - typical
     - slow_cold
     - fast_hot
   * - settle_us, first cut (powerup)
     - 43.3
     - 66.7
     - 50.9
   * - settle_us, third attempt (powerup)
     - 4.9
     - 8.0
     - 3.0
   * - phase_margin_deg, before (csa_loop)
     - 65.6
     -
     -
   * - phase_margin_deg, third attempt (csa_loop)
     - 65.0
     - 65.5
     - 66.0

The CSA output is the last node to settle at typical and slow_cold, and the
amplifier output at fast_hot. A 4 fC acquisition at typical reads 4.007 fC
and +10.4 ns (bench acquire), against 4.004 fC and +10.5 ns before. The
noise at slow_cold and 85 C is 244.6 e (bench noise), against 244.0 e
before. The segment shorts and their dummies raise the output noise of the
.noise run by about 0.5%, through the dummies' channel capacitance to their
gate line, while the tie and the Cf short change it by under 0.01%.

1.8 Bias noise in the folding source
------------------------------------

The first noise estimate at slow_cold and 85 C was 298 e at the worst phase
(bench noise), against 250 e. A breakdown of the same .noise run by device,
weighted for phase 7 with an ideal CR-RC pulse, gave 272 e, of which the Rf
line was 188 e, the bias chain of the CSA's folding source 160 e (the CSA's
reference diode 95 e, the bias block's mirror 89 e and reference 74 e), the
leakage 67 e and the amplifier 66 e. The folding source copies the 10 uA of
ib at 22.5 times, so every noise current in the chain reaches the fold node
22.5 times larger. Its gate is now filtered by 10 MOhm of rhigh and 7.5 pF to
VDD, which brought the same breakdown to 227 e and the bench to 250.7 e. The
VREF replica's noise, 36 e of the rest, reached the CSA, shaper and amplifier
through VREF, so the replica now feeds the VREF buffer through 2 MOhm and
10 pF, and the bench gives 244 e. Both filters are shorted by a switch while
RST_N is low, so that they follow a power-up, and the shorts open 0.6 to
1.4 us after RST_N rises (section 1.7).

1.9 Noise breakdown that did not add up
---------------------------------------

The breakdown of note 1.8 was made with an ideal CR-RC pulse's weights and
dates from before the bias filters, and its named terms added to only
210 e of the 244 e that the bench gave. The noise bench now runs .noise with
a summary at every point, so that ngspice keeps each device's output
spectrum, sums the spectra in power into groups, and passes each group
through the same covariance and weights as the total, at the worst phase.
The squares of the groups with the hold capacitors' kT/C and the buffer
then add up to the bench's figure within 0.1%. The table gives the first
result (bench noise at slow_cold and 85 C, schematic, phase 7).

.. list-table::
   :header-rows: 1

   * - Group
     - Electrons
   * - Rf line, 16 segments
     - 207.1
   * - Sensor leakage, 1 nA
     - 74.2
   * - Amplifier with R1 and R2
     - 71.8
   * - Shaper (Rd, Ri)
     - 38.3
   * - VREF buffer
     - 37.1
   * - CSA input device
     - 33.6
   * - CSA folding source and its filter
     - 27.5
   * - Other CSA devices
     - 25.0
   * - Output buffer
     - 16.9
   * - Bias block
     - 10.6
   * - kT/C of the hold and reference capacitors
     - 9.8
   * - Shield divider
     - 3.6
   * - Total
     - 243.75

The line is larger than the plan's 188 e, and the shaper, the VREF buffer
and the CSA's own devices make up most of what the old breakdown missed.
Within the amplifier the feedback divider gave 45 e, the input pair 44 e
and the mirror load 29 e. R1 and R2 were halved to 5 and 15 kOhm, which
keeps the bandwidth (GBW 142 to 143 MHz, margin 74 to 78 degrees, bench
amp_loop at the three corners) and brought the amplifier to 62.7 e and the
bench to 239.9 e. The VREF buffer's mirror load gave 31 e of its 37 e, and
was made 5 um by 1 um in place of 20 um by 0.5 um, which lowers its gm and
kept 64 to 69 degrees of margin and 143 to 166 Ohm at 10 MHz (bench
vref_loop at the three corners). After the shaper of note 1.10 the bench
gives 238.75 e, with the line at 206.6 e, the leakage 73.6 e, the amplifier
59.1 e, the CSA input device 35.4 e, the shaper 35.3 e and the VREF buffer
30.3 e (bench noise at slow_cold and 85 C, extracted bank). The aim of
225 e is not reached. The line and the leakage alone give 219 e at this
peaking time, and the line's noise current is set by rhigh's capacitance
per ohm at its narrowest width, whatever its length, so a further cut needs
a shorter peaking time at the slow corner, which the 400 ns floor at
fast_hot leaves little room for.

1.10 Pole-zero network that did not track
-----------------------------------------

The first cut read every phase late, +21.7 to +6.1 ns at typical and +35.5
to +7.4 ns at fast_hot, 19.2 ns rms there against the 20 ns row. Against an
ideal CR-RC pulse of the same peak and peaking time, the pulse started
about 6 ns late and kept a tail of about 2% from 1 to 2.7 us. Two causes
were found. The peaking time that the reconstruction takes was measured on
the CSA and shaper without the wire loads that the channel carries, and
read 2% short, which alone put phase 0 about 15 ns late. The CSA and shaper
are now one subcircuit, front, with those wires, and the tau run, the
noise spectrum and the channel all use it. The pole-zero network also left
a tail. Cd is now 6.7 pF and Rd and Ri were set so that Rpz Cd is about
1.25 times the CSA's decay, whose undershoot cancels most of the tail of
the slower loaded pole within the four samples. Rpz stays rhigh at the
line's width, so it follows Rf over corners and temperature. The tau bench
now prints the residue against the ideal pulse, 2.5%, 1.7% and 4.0% at
typical, slow_cold and fast_hot, with peaking times of 545, 688 and 412 ns,
and the rows peaking_time and pulse_residue hold them.

The reconstruct bench then gives 4.10, 3.51 and 7.06 ns rms at typical,
slow_cold and fast_hot, from -12.9 ns at phase 0 to +7.0 ns at phase 7 at
fast_hot, and an amplitude error of 0.56% at the most (extracted bank,
schematic of every other block). The same bench with the first shaper and
the tau run without wires gave 7.6, 5.6 and 12.0 ns. A delay of 2.5 to
4.6 ns on the tracking lines, which would lag the sample instant behind the
chain's latency, was also tried. An intermediate version with it gave
2.1 ns rms at fast_hot (1.1 to 2.3 ns at the three corners), but with it
the noise estimate at phase 7 rose to 284.6 e at slow_cold and 85 C against
the row's 250 e, where the shaper change alone gave 242.2 e, so the delay
was left out. The rise is most likely the bench's and not the circuit's.
The noise bench takes the path gain from sample S2 against the amplifier
output at the CLK2 edge, and with the cells opening a few ns later, at
phase 7 the held S2 has grown since the edge, so the path reads about 15%
high. The bench now reads the path at a flat S2 (note 9.8), but the delay
has not been tried again.

2 Amplifier, bias and buffer
============================

2.1 VREF output impedance
-------------------------

The first VREF buffer (10 uA tail, 40 uA output stage) gave 416 Ohm at
10 MHz. The closed-loop output impedance goes as 2 pi f (Cc + Cx) / (gm1
gm2), so the tail was raised to 20 uA and the output device was made wide,
near weak inversion, at 60 uA, with a zero resistor. It now gives 150 to
173 Ohm (bench vref_loop).

2.2 VREF zero resistor
----------------------

With a 10 kOhm zero resistor the VREF loop's margin fell to 51 degrees at
slow_cold when the reference hold cell was disconnected, because the lighter
load moves the crossover past the zero. 8 kOhm keeps 65 degrees or more at
both loads.

2.3 Amplifier noise at the hold capacitor
-----------------------------------------

The amplifier's wideband noise reaches the hold capacitor unshaped, with a
noise bandwidth of about 55 MHz. The first cut gave 604 uV (57 e per sample
at slow_cold and 85 C). A long, low-gm mirror load and a GBW trimmed from
165 to 145 MHz brought it to 518 uV, at the cost of 3 to 5 mV of offset.
R1 and R2 (10 and 30 kOhm) give about 380 uV of it.

2.4 Loop gain injected on the wrong side
----------------------------------------

With the current of Tian's method injected on the load side of the series
voltage source, the loop gain read 0.5 for a loop of 900. The current must
go into the node at the source's positive terminal, where the voltage is
read. The corrected bench matched an ideally opened loop, loaded on both
sides.

2.5 rppd body near the rail
---------------------------

rppd resistors with their body on vss and their terminals near VDD exceeded
the model's vmax at fast_hot. The level-shift resistors of VDD-referred bias
lines now have their body on VDD, which also puts their capacitance on the
rail that those lines follow.

3 Logic and measurement
=======================

3.1 Amplitude of the closed form
--------------------------------

The closed form of the reconstruction, (I1 + I2/a) exp(-eta x), is e times
the peak of the pulse A (t/tau) exp(1 - t/tau), because the deconvolution is
normalised for A (t/tau) exp(-t/tau). The library folds exp(-1) into it, and
its tests check the peak of an ideal pulse to 0.1%.

3.2 One output, two clock edges
-------------------------------

A tracking switch must close on a CLK16 falling edge and open on a CLK2
rising edge, which one register can't do. Each such output is the AND (OR
for the bus reset) of a rising-edge and a falling-edge register. Only one of
the two changes at any edge and reset moves both alike, so the output can't
glitch.

3.3 Truncated spectrum files
----------------------------

A spectrum file cut in the middle of a number still parsed. Every line of a
complete file ends in a newline, so a file without a final newline is now
refused.

3.4 START taken one period late
-------------------------------

The sequencer locks to CLK2 on the first CLK2 rising edge after reset and
takes START on the next one. The first benches raised START around the
second edge after reset, so the acquisition never started. START is now held
over the edge at 1 us, and E0 is that edge.

3.5 Sequencer bench and reset test
----------------------------------

Two Icarus benches judge the sequencer, run by ``make logic`` and by the
sign-off bench logic. The first, bench/logic_tb.sv, drives the channel model
with the sequencer inside it through 23 acquisitions and 3 acquisitions cut
by RST_N. It logs the time of every change of the sequencer's outputs and
judges each edge against the CLK2 edges E0 to E40 of its acquisition, within
1 ns. The checks are listed below.

* BUSY rises once at E0 and falls at E8, or at E40 in test mode.
* Cell k tracks from half a CLK16 period after Ek until Ek+1, and the
  reference cell from half a CLK16 period after E0 until E4.
* rd[k] and rd_ref close two CLK16 periods into slot k and open at its end,
  each sample is read 4T after it was taken, and SLOT shows k through the
  slot.
* Both buses are reset for one CLK16 period, from half a period after the
  outgoing switch opens until half a period before the incoming cell closes.
* inj rises (k + 1/2) x 62.5 ns after S1 for PHASE 0 to 7, and for nine AUTO
  acquisitions after a reset, which give k = 0 to 7 and then 0 with a plain
  acquisition among them. It falls at E8, and BUSY falls 16 us later.
* START held high through BUSY, in a plain and in a test acquisition, starts
  nothing.
* RST_N low while S2 is tracked, in slot 1 of a test acquisition and in the
  decay after an injection opens every switch, resets the buses and returns
  inj in the time step of its falling edge. Nothing else moves until it
  rises.
* After the release, START is first taken at the CLK2 edge after the one
  that locks the sequencer, which is the first edge with a CLK16 falling
  edge between the release and it while CLK2 is low. It is checked with the
  release while CLK2 is high, while it is low, and 20 ns before an edge.
* One time step after every change, no output is unknown, one cell at most
  tracks and one is read, rd_ref goes with rd, no cell is read during a bus
  reset or while one tracks, SLOT is the cell read, no switch is closed
  outside BUSY, and fast_start is the complement of RST_N.
* OUTP - OUTN lies within 20 mV of 0 while idle and at the end of each bus
  reset. For a 4 fC hit 100 ns before S0 it lies 0.1 to 3 times 4 fC x
  67.2 mV/fC above the pedestal in each slot.

The second, bench/reset_tb.sv, runs eight sequencers side by side. They
start from power-on, with clocks running and with clocks stopped, and from a
reset in the middle of an acquisition, of a readout and of a test
acquisition, each with the clocks running and with the clocks stopped from
100 ns before the reset until 900 ns after its release. Every output bit is
tested with $isunknown at each change and one time step after every clock
and RST_N edge, from the first reset to the end of the run. At power-on
RST_N is unknown and is then driven low, as a driven pin is. Held at 0 from
time zero, it gives the flops no edge, and with no clock they stay unknown.

Both benches pass. The bench makes 8534 checks with no failure, and the
reset test 10604 with no unknown output (``make logic`` and ``signoff sim
signoff/channel.toml logic``), with the real-number model of
model/channel.sv and its typical parameters built in. The planted fault, an
injection one CLK16 period late, fails 36 checks (``signoff run
signoff/channel.toml --only faults``). Single changes were also made to
scratch copies of the RTL and run through both benches. They were not
recorded one by one, so no count of them is given here. Two of them leave
every output as it was in these runs, so the benches cannot see them:
fast_start gated with not BUSY, and a synchronous reset of the rising-edge
flops of the two-edge outputs.

No fault was found in the RTL. The AUTO walk steps on every test
acquisition, with AUTO high or low, so it starts from k = 0 only after a
reset. The bus reset of the acquisition ends at E4 and that of slot 0 starts
half a CLK16 period later, so the buses float for 31.25 ns there as at every
break.

Two faults of the bench were met on the way. The first run gave 688
unknown outputs where every output was known, because $isunknown in
Icarus 13 can find an unknown bit in a concatenation of known vectors. Each
vector is now tested on its own. The hit then read 0 V over its pedestal in
every slot, because a variable declared with a value in the bench's static
initial block took that value once at time zero. It is now assigned where
it is used, and the bench refuses a compile log that warns of a static
initialisation, or that says Icarus left a construct out.

4 Simulation
============

4.1 Operating point of the whole channel
----------------------------------------

The operating point of the whole channel failed, through gmin and source
stepping, while the same blocks without the hold cells converged. The open
hold capacitors float at DC. Every transient of the channel now sets
rshunt to 1 TOhm, which gives those nodes a DC path and costs 2 uV of droop
over the 2 us between a sample and its readout.

4.2 Hold cells charged from 0 V
-------------------------------

With rshunt alone the open hold cells start each run near 0 V. The first
connection of each cell then pulled the amplifier output and VREF down, and
the four pedestals of one run differed by up to 4.7 mV. On the chip every
cell holds the last acquisition, near the baseline. Each run now starts the
cells from the idle amplifier level and the reference cell from VREF (.ic),
found once a bench (note 5.5). That preset left the inner plate of each
cap_cmim at its power-up level, which note 9.1 mends.

4.3 Time steps
--------------

A whole-channel run of 5 us took 120 s. The 16 MHz clock alone made about 50
time steps in every CLK16 period, through its input buffer and the breakpoints
of its edges. The clock and control pins reach only the logic, which runs in
Icarus, so they are now digital events placed where a 1 ns edge crosses the
middle of its swing. A run now takes 35 s on one thread alone, and 43 to
66 s with eight runs side by side in a whole sign-off run (30 minutes on
8 cores). That is still above the 25 s planned for a run.

4.4 Timestep too small in a level shifter
-----------------------------------------

Some runs stopped with "timestep too small" on a latch node of a level
shifter, at the instant that the logic's output bridge started an edge of
0.5 ns. Edges of 1 ns from the bridge cured the first case but not a later
one at slow_cold and 85 C. The latch nodes had only device capacitance. The
level shifter now carries 2 fF of estimated wiring on each latch node (and
carried 1 fF on each inner logic node until those nodes went, note 10.3),
and that run completes with samples within 0.1 mV of a run with a 2 ns
maximum step.

4.5 Time reversal in the Icarus shim
------------------------------------

When ngspice rejects a step just after the logic has taken an event, the
Icarus shim of d_cosim prints "Error: time reversal ... in Icarus Shim VPI!"
and waits for ngspice to catch up. The run goes on with the logic's state
intact. The bench library passes over that one message and fails on any
other error line.

4.6 No operating point at fast_hot
----------------------------------

ngspice found no operating point of the whole channel at fast_hot, through
gmin stepping, source stepping and its transient fallback, while the CSA,
shaper and amplifier alone converged and a power-up transient of the whole
channel settled normally (bench powerup). Two changes were made. The logic's
outputs stand at the idle state before its first reset, with the bus reset
closed, so that the buses do not float. Each bench first runs a 20 us
power-up of its top level with RST_N low, and the node voltages at its end
guide every operating point of the bench (.nodeset). The point found is
still the circuit's own.

4.7 Ripple that moved the supply's mean
---------------------------------------

The first ripple runs gave 400 to 510 e against 200 e. Their square ripple
started at its low level at the operating point, so the supply's mean rose by
10 mV at the start of the run, and the CSA and the Rf line were still
following that step at the samples. On the chip the ripple has no start. The
ripple now stands at its mean until its first edge, and the same run changed
no held sample by more than 0.43 mV (about 43 e). The CSA output itself still
moves by 5 to 6 mV under the ripple, which the shaper's CR part blocks.

4.8 Operating point diverged at a crossing
------------------------------------------

With ff devices and wcs resistors and capacitors at 3.6 V and 85 C, the
operating point guided by the power-up's .nodeset went to NaN although the
power-up itself settled, and at typical 6 of the 20 reconstruct runs stopped
on a time step too small at node vdd and were run again. Starting from the
power-up's last state with uic failed at the first step, because the kit's
compiled devices have inner nodes that ngspice's wrnodev does not write, and
they started at 0 V. Each bench now runs one power-up with no clock (its
final form is in note 4.13) and writes its node voltages with wrnodev. Every acquisition holds all of
them with .ic while its operating point is found, so the point can't wander
off, and lets them go at the start of the transient. The logic's bridges
stand at the RST_N-low state before the first event, so the run starts
without a step. VDD now carries 9.6 pF of cap_cmim decoupling in the macro.
The acquire bench at the crossing runs (run of sweep/crossings.toml, corner
fast_wcs_hot, schematic): 3.69 fC, 2.91 mW. Every command bench prints its
count of reruns, and the project's rows reruns_* hold it at 0.

4.9 Time points cut by the logic bridges
----------------------------------------

ngspice lowers trtol from 7 to 1 as soon as a circuit holds XSPICE devices,
which it does here for the sequencer's bridges, and so a 5 us acquisition
took about 4,900 time points and 40 s. The logic's events are already
breakpoints, so the channel's configuration sets xtrtol=7. A 4 fC run at
typical then took 2,800 points and 22 s, with samples within 0.1 mV of the
run at trtol 1. START is also taken at 0.625 us, not 1 us, by placing the
first CLK2 edge at 125 ns. The acquire bench at typical now takes 52 s
against 150 s before.

4.10 Parsing the settled state
------------------------------

The power-up's last point was read from a 2.8 MB ASCII raw file in Tcl,
about 30 s of CPU in every bench and corner. ngspice's wrnodev writes the
node voltages at the last point as .ic lines, a few kB, and the noise
bench's device spectra are read from a binary raw file with binary scan
(0.4 s for 1,500 vectors).

4.11 Ripple phases
------------------

The ripple bench ran ten ripple phases at each corner, where the row was
then taken to define one (an edge 3 ns before each sample). Sign-off then
ran that phase alone, and a make target ran all ten at every corner, until
note 9.6 took the row back to the worst of the ten phases and removed the
target. On revision
db0877d (extracted bank) the row's own phase gave 47.6, 40.8 and 61.1 e at
typical, slow_cold and fast_hot, and the worst of the ten phases 53.4 e
(typical, first edge 45 ns after the row's), 40.8 e (slow_cold, the row's
own) and 81.8 e (fast_hot, 20 ns after the row's), against 200 e.

4.12 Final level of the start-up bench
--------------------------------------

The first start-up bench took each node's final level from its mean over
the last 2 us of a 40 us run. At typical the amplifier output's mean there stood
19 mV above its final level, on a tail of the line's 9 to 11 us time
constant, and read as settled. No figure could exceed 30 us (29.8 us at
typical, 43.3 us against the true level). The bench
now takes the final levels of the amplifier and CSA outputs from an
operating point of the same netlist at the final supply with RST_N high,
and its tests include a 10 us tail that must fail the row. That operating
point failed at fast_hot through gmin stepping, source stepping and the
transient fallback, which then returned the unpowered circuit. It is now
guided by the last point of the power-up (.nodeset), its controls come from
a digital source, and the hold cells and buses, which float there, get
1 GOhm to ground each. That moves the CSA output by under 1 uV at typical.
The final level of OUTP - OUTN is its last point, because the logic is not
evaluated at the operating point and the buses float there.

4.13 Stalls in the power-up and the pedestal samples
----------------------------------------------------

The first clean-clone run with the 100 us power-up stalled in the power-up
at slow_cold (2 us ramp, 2 us step limit, at the sensor's diode) and in 3
of the 20 mismatch samples of the pedestal bench (at node ibias). With the
bias current forced by an ideal source, ibias floated while the supply was
still low. The bias source now has 100 MOhm of output resistance, which
takes 0.1% of its 10 uA, and the bias current ramps in the 2 us after the
supply. A 0.5 us step limit still stalled once in the reconstruct bench at
typical, at the isolated well of the CSA's follower during the ramp, so the
power-up now keeps the 20 ns step of the start-up bench and is cut from
100 us to 40 us. The CSA's reset now shorts the line through the ramp, and
RST_N rises at 6 us, so 34 us remain for the slowest start-up of 8.7 us. The pedestal bench
then stalled in 2 of 20 samples at a level shifter's edge during the
acquisition, at node vdd, and the acquisitions now limit their step to
5 ns, which cost about 1 s a run. The pedestal bench at typical then ran
all 20 samples with no rerun (``signoff sim signoff/channel.toml pedestal
--corner typical --samples 20``).

5 Layout of the bank
====================

5.1 PMOS placed by its n-well
-----------------------------

The first DRC run gave 40 Metal2 spacing errors (M2.b) at the PMOS gate
pads. The script placed every device by the poly end on the side without a
gate contact, but a PMOS cell ends in its n-well, 0.62 um beyond the
diffusion, so each PMOS sat 0.44 um high against its straps. PMOS cells are
now placed by the n-well edge.

5.2 Unequal bus capacitance
---------------------------

With the Metal4 tracks in the order amp, vss, vref, bus, refbus, hold, the
extraction gave 34.3 fF on the bus and 31.7 fF on the reference bus, because
each had a different neighbour on its outer side. The tracks are now in the
order amp, vref, bus, refbus, vss, hold, and VREF and the ground track run
the full length of the buses, so each bus has one AC ground and the other
bus as neighbours. Both now carry 39.5 fF within 0.3 fF.

5.3 Pedestal drift over the readout slots
-----------------------------------------

The reference cell is read in each of the four slots and the cells once
each. At every read the multiplexer closes onto a bus just reset to VREF and
opens again, and the channel charge and the clock feedthrough of that switch
leave the reference cell a little lower or higher each time. The pedestal
against the reference then changes linearly from slot to slot. On the bank
alone (bench bank_pedestal) the schematic with 0, 15, 36 and 72 fF on each
bus gave a spread of 89, 178, 287 and 401 uV at 1.2 V and typical, so the
drift grows with the bus capacitance. The drawn clock feedthrough moves it
too. Under the same conditions the first layout, with the RD lines ending at
the NMOS gates, gave 308 uV. With every clock line run from the lower edge
to the top gate jog, across the hold track, it gave 151 uV, with the RD and
RD_B lines swapped 584 uV, and with the tracks at a 2 um pitch, which cut
the bus capacitance to 28.6 fF, 268 uV. The layout keeps the 1 um track
pitch and the full-length clock lines. The drift comes from reading one
reference four times and is left as the schematic has it.

5.4 Crosstalk between neighbouring hold capacitors
--------------------------------------------------

At a pitch of 28.5 um the top plates of neighbouring capacitors coupled by
1.2 fF. A cell that starts to track steps from its old held level to the
amplifier output, and 0.12% of that step reached the held sample beside it.
In the pedestal bench, whose cells started 0.87 V below the baseline (note
5.5), cells 0 and 2 read 1 mV higher than cells 1 and 3. A grounded
TopMetal1 strip now stands between every two capacitors, at a pitch of
31 um, and the extraction finds no coupling left between hold nodes.

5.5 Idle levels with the drawn bank
-----------------------------------

The idle levels were taken from an operating point of the channel without a
clock. With the extracted bank ngspice found none, after gmin and source
stepping, and printed the last iteration, 0.03 V for the amplifier output
and 0.32 V for VREF. Every cell then started 0.87 V away from its level.
Magic puts 5.1 um2 of source area and 38.6 um of perimeter on the half-size
NMOS dummy of each hold node and none on the PMOS dummy. The same netlist
with that dummy's source set to its own 0.34 um2 converged, as did the
schematic. The hold nodes float at DC, and their solution is fragile. The
idle levels now come from the last point of the 20 us power-up that each
bench runs already, which agrees with the schematic's operating point to
10 uV.

5.6 The drawn bank
------------------

The bank measures 217 x 57.5 um (12 486 um2). Seven MIM capacitors of
25.8 um square stand in one row at a pitch of 31 um: a dummy, cells 0 and 1,
the reference, cells 2 and 3 and a dummy, with both plates of each dummy on
vss and a grounded TopMetal1 strip between every two. Under each capacitor
its column holds the NMOS of every switch in one row and the PMOS in a row
above, with the diffusions of each pair strapped together in Metal2. The
tracking switch stands between its multiplexer switch and its half-size
dummies, and neighbouring columns are mirrors of each other. Seven Metal4
tracks run between the two rows: the amplifier output, fed at mid-row from
the lower edge, VREF, the bus, a grounded shield (note 10.1), the reference
bus, ground and the local hold track. The bus reset switches sit at the left end, where both buses and
VREF leave the bank, and the reference bus has the junctions of three spare
gates in the columns of cells 0 to 2, so both buses have five switch
junctions. Every clock line comes in from the lower edge in Metal3 and
crosses the tracks at right angles. Layout, DRC (the kit's KLayout deck),
LVS (netgen against the schematic) and extraction (capacitance only) all
run from `make layout`, `make drc`, `make lvs` and `make pex`.

The extraction of this layout with the bus shield (``make pex``) gives
245 fF of wiring capacitance in all, against 229 fF without the shield. The
table below lists the total wiring capacitance of the signal nets.

=========  ==========  ==============
Net        Wiring, fF  Without shield
=========  ==========  ==============
amp        26.1        25.6
vref       33.0        32.6
bus        40.3        39.7
refbus     40.0        39.4
h0 to h2   17.3        16.9 to 17.0
h3         16.6        16.3
hr         17.3        17.0
=========  ==========  ==============

The figures of the rest of this note were taken on the first drawn bank,
before the shield of note 10.1, and are not run again. The bank's own row
(bench bank_pedestal, the four pedestals against the
reference with both inputs at 0.8 V behind 200 Ohm and 1 ns edges) gave a
spread of 88 uV at typical, 107 uV at slow_cold and 59 uV at fast_hot, on
the extracted bank, from `signoff run signoff/sh_bank.toml`. On the whole
channel the pedestal bench at typical without mismatch (`signoff sim
signoff/channel.toml pedestal --corner typical --samples 0`) gave
pedestals of -13.03, -13.32, -13.60 and -13.86 mV and a spread of 0.36 mV on
the extracted bank, against -13.76, -14.10, -14.42 and -14.70 mV and
0.41 mV on the schematic with the former estimated loads of 40 fF on the
amplifier output and 15 fF on each bus. With its 20 mismatch samples the
same bench gave spreads from 0.11 to 0.64 mV on the extracted bank, against
the specification's 2 mV.

The acquire bench at typical on the extracted bank reconstructed 3.86 fC from
a 4 fC hit, where the last whole run on the schematic gave 4.00 fC. Each bus
carried 39.7 fF of wiring against the 15 fF estimated before, so a held
sample lost more to the bus it is shared with.

6 Corners and crossings
=======================

6.1 Runs at the crossings
-------------------------

Each block's shortest bench, the tau bench, the start-up bench, acquire and
reconstruct were run once at the crossings that the specification's ranges
allow (``make crossings``, configuration sweep/crossings.toml, on revision
2f050d7, extracted bank and schematic of every other block). The corners
are slow and cold (ss, wcs, 3.0 V, -20 C), fast and hot at low supply (ff,
bcs, 3.0 V, 85 C), and the passives against the transistors (ff with wcs
resistors and capacitors at 3.6 V and 85 C, ss with bcs at 3.0 V and
-20 C). Nothing stopped or needed a rerun, and every figure meets the row
that it has at the sign-off corners. The table below lists them.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, wcs, 3.0 V, -20 C
     - ff, bcs, 3.0 V, 85 C
     - ff, wcs, 3.6 V, 85 C
     - ss, bcs, 3.0 V, -20 C
   * - CSA loop margin, deg
     - 65.4
     - 65.9
     - 64.9
     - 65.1
   * - CSA step off one exponential, %
     - 0.50
     - 1.12
     - 0.63
     - 1.03
   * - CSA decay, us
     - 1.62
     - 0.65
     - 1.28
     - 0.83
   * - Amplifier loop margin, deg
     - 78.4
     - 74.5
     - 77.4
     - 75.2
   * - VREF loop margin, deg
     - 68.7
     - 64.2
     - 70.3
     - 63.1
   * - Level shifter delay, ns
     - 1.24
     - 1.02
     - 0.77
     - 1.24
   * - Peaking time, ns
     - 688
     - 413
     - 655
     - 437
   * - Pulse residue, %
     - 1.66
     - 4.03
     - 2.32
     - 2.84
   * - Start-up, us
     - 8.66
     - 4.31
     - 8.04
     - 4.38
   * - 4 fC with the datasheet gain, fC
     - 3.94
     - 3.90
     - 3.69
     - 4.25
   * - Power, mW
     - 2.42
     - 2.41
     - 2.91
     - 2.41
   * - Arrival time, ns rms
     - 3.51
     - 6.79
     - 4.49
     - 4.58
   * - Amplitude error, %
     - 0.24
     - 0.66
     - 0.18
     - 0.55

The passives against the transistors move the peaking time most, from
437 ns with bcs passives to 655 ns with wcs ones, and the gain with it, by
-8% and +6% against typical. The reconstruction takes tau and the
pedestals at the same corner, so the time and amplitude rows hold there.


7 OpenROAD flow of the sequencer
================================

7.1 Constraints
---------------

The sequencer goes through the kit's OpenROAD flow scripts for ihp-sg13g2
(flow/run.sh, ``make flow`` or the bench flow). Synthesis reads the
SystemVerilog with the flow's own slang front end (SYNTH_HDL_FRONTEND), and
the RTL is unchanged. CLK16 has a period of 62.5 ns and CLK2 of 500 ns, with
their rising edges aligned. CLK2 reaches no clock pin, only the D pin of the
falling-edge register of CLK16, so it is timed there as data from its own
clock, with half a CLK16 period of setup and of hold.

The inputs arrive 6.25 to 12.5 ns after a CLK16 rising edge (10% to 20% of
the period) from a kit buffer of drive 4. RST_N is released the same way by
the chip's reset synchroniser, which gives every async-reset register its
recovery and removal check at both CLK16 edges. Every output must be stable
12.5 ns before the next CLK16 rising edge, which leaves a level shifter
(5 ns at most) and its switch settled by that edge, into 10 fF of a kit
buffer and its wire. The clock uncertainty is 0.5 ns for setup and 0.1 ns
for hold, and the derate 5% early and late on cells and nets.

The budgets count from the CLK16 edge at the block's pin, not from the mean
clock arrival at the registers. The clock tree's latency is 0.4 ns at the
slow corner, under 1% of the period, so the flow keeps its stock repair
after the tree and does not read the SDC again there.

7.2 Corners and settings
------------------------

The flow repairs at both corners, slow (sg13g2_stdcell_slow_1p08V_125C) and
fast (sg13g2_stdcell_fast_1p32V_m40C), with a hold margin of 0.1 ns. The
clock tree's clusters hold 8 sinks at most, because the Liberty's fanout
limit of 8 binds the tree too, with buffers every 100 um. Metal1 to Metal5
carry tracks of 0.48 um in x and 0.42 um in y, on the cells' grid, and
global routing takes a layer adjustment of 0.3. The fill has no decap
cells. The core is sized for 35% of cells, aspect ratio 1, the detailed
router's seed is 7, and every tool runs on one thread.

After the flow's extraction (OpenRCX, 6_final.spef), flow/timing.tcl times
the final database once for each corner, with that corner's Liberty alone,
the same SDC and the 5% derate, and the bench takes the worse slack of the
two. The router's violations are its final count in the flow's metrics.
KLayout DRC and the flow's LVS were not run, and the sign-off command does
not time this block itself.

7.3 Results
-----------

Bench flow through ``signoff sim signoff/channel.toml flow``, on revision
c40865c:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - Worst setup slack, ns
     - 17.30
     - 17.85
   * - Worst hold slack, ns
     - 0.367
     - 0.096

The worst setup path runs from the falling-edge register of trk_ref to its
port, with 18.75 ns between the falling edge and the output budget. The
worst hold paths are short register-to-register paths at the fast corner.
The flow's own final report, with both corners in one session, gives the
same setup slack and a hold slack of 0.092 ns.

The detailed router leaves 0 violations (38 after its first iteration, 0
after the fourth). The block has 232 cells, 40 of them registers, with
3556 um2 of cell area in a core of 8448 um2 and a die of 128.7 um square.
That run of the bench took 68 s of CPU time, and three runs took 53 to
68 s, against 6 minutes planned.

7.4 Dummy loads without parasitics
----------------------------------

The first count of drivers without parasitics found three, the dummy loads
that the clock tree builder adds to balance its branches. Their outputs
drive no net, so no extraction can annotate them. flow/timing.tcl now counts
only the drivers of a net, and any such driver without parasitics fails the
bench.

8 Real-number model
===================

8.1 Path gain read low with every cell moved
--------------------------------------------

The first readout run moved the amplifier output 0.25 V for all four cells
at once and took each cell's path gain from its own sample. The gains came
out at 0.899 to 0.925, against 0.927 and 0.916 seen at S2 and S3 in the whole
channel, and the model read the 4 fC peak 2.07% low at typical. The
reference bus showed why. At the read of slot 2 the reference cell stood
7.0 mV above its rest level with all four cells moved, and 2.4 mV above it
in the whole channel, where only S2 and S3 carried the pulse. The reference
cell takes up about 0.9% of every sample read before it, so a sample's
output depends on the cells read earlier. The readout run now moves one
cell at a time in four runs, and the path is a 4 x 4 matrix whose diagonal
is each cell's gain (0.925 at typical) and whose other terms are that
crosstalk (-0.8 to -1.0% for earlier cells, under 0.05% for later ones).
The model then read the peak 0.17% low at typical, 0.18% at slow_cold and
0.08% at fast_hot (signoff sim, bench model, extracted bank). The crosstalk
was in the transistor runs all along, and the rows of the reconstruct bench
include it. Its cause was the coupling between the two buses of the drawn
bank (note 10.1). With the shield the earlier cells' terms are -0.004 to
0.045 % at the three corners and the diagonal 0.928 to 0.939 (model bench,
CI run of revision ce2101b).

8.2 Rest levels of the block runs
---------------------------------

The first amplifier run held its input at VREF, and the readout run drove
the cells at the level that this gave. The pedestals read -13 mV, while the
whole channel's read 76 to 78 mV, because there the sensor's leakage through
Rf lifts the shaper output 25 mV above VREF and the amplifier output 88 mV
above it. The amplifier run now starts from the shaper's rest level of the
shaper run, and the readout run from the amplifier's rest level of the
amplifier run, so the pedestals are taken at the channel's own operating
point.

8.3 Faults that the model follows
---------------------------------

The model takes the peaking time, the shaper's gain and the readout path
from the circuit it is compared with, so a fault in one block moves the
model with it. The integrating capacitor of the shaper drawn at 28.2 um a
side instead of 18.2 um moved the peaking time from 545 to 777 ns, and the
model still agreed within 0.13% at typical. Rpz drawn twice as long moved
it to 524 ns, with 0.45%. Both faults leave a pulse whose reconstruction at
phase 3 hardly depends on its exact shape. The capacitor drawn at 8.2 um
instead gave a peaking time of 305 ns and 3.35%, which fails model_agreement
by too little to serve as a planted fault. A resistor of 160 um instead of
1600 um, a dropped zero, moved the peaking time to 128 ns and the model 21.2%
away at typical, but at fast_hot the pulse had all but ended by S3 and the
reconstruction refused the model's own samples (eta -1.1), so the bench
failed without a figure and sign-off did not count the fault as caught. The
planted circuit fault of the model is therefore the resistor drawn 600 um
long, its first digit dropped (tests/faults/shaper_ri_digit.patch). It moves
the model's peaking time to 301 ns at typical, 375 ns at slow_cold and
232 ns at fast_hot, and the model then reads the peak 4.06%, 4.57% and
1.51% away from the transistors (each run with signoff sim, bench model, on
a copy with the fault applied). model_agreement fails at two corners.

9 Steady operation
==================

9.1 Hold cells preset without their inner plates
------------------------------------------------

The acquisitions preset each hold node to the idle amplifier level with
.ic, but the kit's cap_cmim keeps its charge on an inner plate node behind
the plate resistance, and that node kept the power-up's 0.07 V. When the
cells first tracked, about 0.93 V of step met the amplifier, VREF fell from
0.965 to 0.647 V at slow_cold, and the first acquisition's pedestals at
typical spread by 5.66 mV (sigma) against 1.33 mV for the second (figures
of the design review of the plan, section 4). The preset
also never reached the capacitors of the recovery bench, which therefore
compared two identical starts. Every hold node and the inner plate of its
capacitor are now preset together, the hold cells to the idle amplifier
level and the reference cell to VREF. The plates are found in the bench's
own netlist through any level of subcircuits (lull::channel::plates), so
the drawn bank and the schematic are both served, and a hold node with no
plate or two plates stops the bench.

9.2 Supply step at the start of every run
-----------------------------------------

With the plates preset, two idle acquisitions in a row (the second START at
E9, with no reset between them) still differed by 0.52 mV at S0, falling to
0.08 mV at S3 (bench acquire, typical). The amplifier output stood 0.55 mV
above its level of the second acquisition at S0 and decayed with the
shaper's time constant, and the CSA output had taken a 0.43 mV step in the
first 20 ns. The power-up fed VDD straight from its source, while the
acquisitions feed it through 1 Ohm, so VDD stepped down 0.8 mV as each run
let go of its preset levels, and the CSA took the step through its supply.
A reset pulse of 2 ns instead of 20 ns and random errors of 1 uV on every
preset level changed nothing. The power-up now feeds VDD through the same
1 Ohm, and the two idle acquisitions agree within 0.084 mV at typical
(start_state_mv, bench acquire), against the 0.2 mV of the project's row.

9.3 Pedestals on the whole channel
----------------------------------

The pedestal row was judged on a top without the CSA, whose shaper input
was tied to VREF. There the amplifier output rests at VREF, while on the
whole channel the sensor's leakage through Rf, passed by the pole-zero
network, lifts it about 90 mV above VREF at typical. The reference cell
takes about 0.9% of each sample read before it (note 8.1), so that level
turns into a slope over the four slots. The pedestal bench now runs the
whole channel with its sensor, and the stand-in top is removed. Without
mismatch the spread is 1.39 mV at typical (80.63 to 77.40 mV) and 1.93 mV
at slow_cold (127.83 to 123.34 mV), against 2 mV (bench pedestal, nominal
circuit, extracted bank). The 20 mismatch samples of the specification's
row run at typical. At the extreme corners the project's row
pedestal_spread_corners runs the nominal circuit, because 20 samples at
each would add 40 runs of about 80 s of CPU, about 53 CPU-minutes in the CI
run of revision ce2101b. The 20 samples at typical gave up to 1.91 mV, and
the nominal circuit 0.58 mV at fast_hot (CI run of revision db651c6). The
slope came from the coupling between the bank's two buses, and the shield
of note 10.1 repairs it.

9.4 Leakage
-----------

The sensor model's leakage is now a parameter (leak, 1 nA by default), each
leakage has its own power-up, and the leakage bench runs 0.5 and 10 fC at
phases 1 and 5 with 5 nA, against the gain fitted at 4 fC at that leakage.
At typical every point reads within 0.14%, with the amplifier output
resting at 1.425 V and the pedestals at 481.5 to 480.9 mV. At slow_cold
10 fC reads 17.3% low at phase 1 and 20.8% low at phase 5, while 0.5 fC
stays within 0.36%. The amplifier output rests at 1.631 V there, and the
pedestals at 625.1 to 624.3 mV, so a 10 fC pulse runs the buffer out of
range (leakage bench, CI run of revision ce2101b, with the bus shield of
note 10.1). The row stands open until the leakage's DC path is kept off the
amplifier output.

9.5 Peaking-time run
--------------------

Every bench ran the tau run over 6.5 us and wrote its two waveforms,
although only the tau and model benches read them. The run now ends 2.1 us
after the hit unless the waveforms are asked for. With no step limit the
shorter run would take other steps than the long one, so both hold the step
to 2 ns and give the same peak, and the short run takes about 3 s of CPU
against about 16 s. A limit of 20 ns was tried first. It put the peak at
418.9 ns at fast_hot against 412.3 ns with 5, 2 and 1 ns limits and with
none, and the reconstruct bench then read the arrival time 16.8 ns rms
there (phase 0 32 ns early, CI run of revision 0ff465f). Run again on the
same samples with the 412 ns of the finer steps, the bench read 6.9 ns rms
(a single run at fast_hot while designing, whose log was not kept), and
the CI run of revision db651c6 gave 7.27 ns. The peaking time is now 544.5, 687.9 and
412.3 ns at typical, slow_cold and fast_hot (bench tau).

9.6 Ripple over ten phases
--------------------------

The ripple row ran one phase of the 20 MHz ripple against the 2 MHz clock,
an edge 3 ns before each sample, and the ten-phase sweep was a make target.
The chip's ripple has no fixed phase to the clock, and the sweep gave 81.8 e
at fast_hot against 61.1 e for the row's own phase, so the row now takes the
worst of the ten 5 ns phases at every corner and the make target is gone.

9.7 Loop benches at the channel's own VREF
------------------------------------------

The benches csa_loop, amp_loop and csa_step set VREF with a 0.75 V source
behind 100 Ohm, while the bias block gives 0.909, 0.965 and 0.847 V at
typical, slow_cold and fast_hot. They now take VREF and the block currents
from the bias block, and VREF carries the CSA, the shaper, the amplifier,
the tracking reference cell and its 100 fF route. The CSA loop's margin went
from 64.9, 65.4 and 65.9 degrees to 62.3, 63.1 and 63.4 degrees, and with a
100 fF sensor from 60.7, 61.4 and 61.0 degrees to 57.3, 58.9 and 56.4
degrees (bench csa_loop, schematic). At typical an ideal 0.909 V source
behind 100 Ohm gives 60.2 degrees at 100 fF, so the VREF buffer's output
impedance near the 57 MHz crossing costs about 3 degrees. The deviation of
the CSA step from one exponential went from 0.75, 0.50 and 1.13 % to 2.39,
1.76 and 3.46 % (bench csa_step). With an ideal 0.909 V source it is 1.59,
1.25, 0.75, 1.99 and 6.06 % behind 0, 30, 100, 300 and 1k Ohm, so the shield
divider had been balanced against the bench's own 100 Ohm. The amplifier
keeps 76.5, 78.5 and 74.5 degrees (bench amp_loop). A loop with no unity
crossing printed 1000 degrees and passed, and the amplifier's margin was not
wrapped (435.9 degrees behind a 100 Ohm source). Both now give no figure or
a wrapped one. The rows csa_stability_small_sensor and csa_exponential stand
open until the CSA and the VREF buffer are mended.

9.8 Path gain of the noise estimate
-----------------------------------

The noise bench takes its spectrum at the amplifier output, so the gain and
the buffer noise are divided by the path gain from amp_out to OUTP - OUTN.
That gain was read at S2 of each 4 fC run against amp_out at the CLK2 edge.
The cells open a little after that edge, so a sample on the rising edge
reads high, 0.980 at phase 7 (S2 31 ns after the hit) against 0.930 at
phase 0 and 0.941 at phase 6. S3 reads 0.920 to 0.929, because its read
takes up about 0.9 % of the S2 read before it (note 8.1). The bench now reads
the path once, at the S2 that lies flattest on a CR-RC pulse of the
shaper's tau (phase 0 at slow_cold, 0.930), and uses it at every phase. The
estimate went from 238.75 e at phase 7 (CI run of revision fb1070c) to
230.96 e at phase 5 (one run of the noise bench at slow_cold and 85 C while
designing, whose log was not kept). The CI run of revision db651c6 gave
231.2 e. The power-up changed between the first two runs (note 9.2), and
the old reading on the second run's samples gave 238.92 e in that same
run, so the path accounted for 7.96 e. With the bus shield the path is
0.939 and the estimate 230.2 e at phase 5 (CI run of revision ce2101b).

Nothing tested the noise chain against an absolute answer, and the final
conversion could be doubled under every test. The tests now carry white
noise through one RC pole, the hold, reference and buffer terms alone and
together, and an ngspice .noise run of an RC through lull::noise::enc to a
closed-form figure in electrons. Each of 36 factors of 2 or sqrt(2) put into
a scratch copy of the chain failed at least one test.

The path gain and the referral of the gain and of the buffer's rms noise to
amp_out are now made by lull::noise::path_gain and lull::noise::refer. Their
tests carry buffer noise alone through the estimate at paths of 0.5, 1 and 2,
which must give the same electrons as the closed form, and check the
referred gain against the output gain over the path. Dividing the buffer
variance by the path instead of its square, multiplying the gain by the path
and doubling the variance made from the rms were each put into the library
in turn, and each failed three tests. The noise bench at slow_cold and 85 C
printed the same figures and wrote the same covariance file before and after
the move (231.24 e at phase 5, path 0.93023, single runs on revisions
fef29f1 and bc0c4a8).

9.9 Planted faults on passing rows
----------------------------------

Sign-off counts a fault as caught only when it turns a passing item into a
failing one. With the loop benches at the channel's own VREF the row
csa_exponential misses at typical and fast_hot on the clean circuit, so the
reversed shield taps could catch nothing there. The reversed divider also
breaks the bootstrap of the discharge loop, and the CSA loop then keeps
42.6, 42.4 and 44.0 degrees at typical, slow_cold and fast_hot against 62
to 63 degrees (bench csa_loop on a copy with the fault), so the fault now
fails csa_stability. The shaper fault reruns the model bench, the most
costly fault, at every corner of its row. It moved the model 4.7 % from the
transistors at slow_cold and 3.2 % at typical (peaking time with the 20 ns
step of note 9.5, bench model on a copy with the fault), so it now runs on a
row that repeats model_agreement at slow_cold alone.

9.10 CPU time of sign-off
-------------------------

The whole of .ci/run on a clean clone of revision db651c6 took 1459 s and
155.2 CPU-minutes on 8 cores, against 103.9 CPU-minutes for revision
fb1070c before steady operation and the project's budget of 120. Each
command bench prints its CPU time, and make check ends with the table below
(the plain deck benches print none and are left out). The faults, the bank's
configuration, the tests and the build took the remaining 7 minutes.

===========  ======  ===========  ==========================================
Bench        Points  CPU-minutes  Runs at each point
===========  ======  ===========  ==========================================
reconstruct  3       41.34        23 acquisitions, the pile-up's second one
                                  and the 14 and 20 fC of the linear range
ripple       3       28.89        12 acquisitions, ten ripple phases
pedestal     22      22.12        power-up and one idle acquisition
testmode     3       16.78        9 acquisitions
leakage      3       12.98        7 acquisitions with 5 nA
model        3       11.51        block runs and 2 acquisitions
noise        1       5.90         .noise and 9 acquisitions
acquire      3       5.55         3 acquisitions
powerup      3       1.38         one power-up
flow         1       1.18         OpenROAD flow of the sequencer
tau          3       0.28         one tau run
logic        1       0.06         Icarus bench and reset test
===========  ======  ===========  ==========================================

Three cuts paid for part of the new rows. The tau runs that no bench reads
as waveforms stop at 2.1 us and write no files (note 9.5, about 5
CPU-minutes), the recovery bench became the second acquisition of the
reconstruct bench's 10 fC run at phase 1, and the shaper fault reruns the
model bench at slow_cold alone (note 9.9). The ten ripple phases (about
22 CPU-minutes over the one phase before), the leakage bench and the
whole-channel pedestals still leave the run 35 CPU-minutes over its budget.
A whole-channel acquisition takes 30 to 45 s of CPU, and 80 % of that is
the evaluation of the devices (ngspice's matrix load), of which the 13
level shifters and their 13 kit buffers hold 208 of the 364 MOS devices.
No cut found keeps every row at every corner, so the budget stands open in
signoff/pending. Note 10.5 gives the cost after the level shifter of note
10.3.

10 Repairs from the review of steady operation
==============================================

10.1 Coupling between the two buses
-----------------------------------

The drawn bank ran the signal bus and the reference bus as neighbouring
Metal4 tracks, 0.7 um apart over the bank's width, and the extraction held
11.9 fF between them. The reference switch opens while the signal bus still
holds the sample just read, so the reference cell kept about 1 % of each
earlier read. The front end's rest level above VREF then became a slope of
about 1.1 mV a slot at typical, and a 10 fC acquisition left the reference
cell 19.6 mV above VREF at slow_cold, against 7.9 mV after the idle
acquisition that followed it (a scratch bench on the extracted bank, the
level 20 ns before the end of each acquisition). A grounded Metal4 shield
now runs between the two buses over their whole length, tied to ground at
the drops of the spare gates. The extraction (``make pex``) gives 0.10 fF
between the buses, and each bus keeps 40.3 and 40.0 fF of wiring. The
reference cell stands 2.8 mV above VREF after the 10 fC acquisition and
2.7 mV after the idle one, so the hit's share is gone and what is left is
the switch's own injection.

The table below gives the pedestal rows before and after the shield. The
figures before are from the CI run of revision db651c6. The figures after
are from single runs of ``signoff sim signoff/channel.toml pedestal`` on
revision 6af7f03, nominal at the extremes and with the row's 20 mismatch
samples at typical, with the level shifters of that revision.

=================================  ==========  ========  ==========
Figure                             Limit, mV   Before    After
=================================  ==========  ========  ==========
pedestal_spread, worst of 20       2           1.91      0.52
typical, nominal circuit           –           1.39      0.39
pedestal_spread_corners, slow_cold 2           1.93      0.49
pedestal_spread_corners, fast_hot  2           0.58      0.30
=================================  ==========  ========  ==========

The slope that is left, about 0.38 mV a slot at slow_cold, is that of note
5.3, the reference cell read four times, with the schematic's 0.27 mV.

10.2 Idle acquisitions after a large hit
----------------------------------------

An idle acquisition 13 us after a 10 fC hit read 0.41 to 0.57 mV below the
preset pedestals. A scratch bench ran 10 fC at phase 1 and three idle
acquisitions after it in one run at slow_cold, on revision 6af7f03, and
probed the CSA output, the shaper output and VREF at S0 and S3 of each,
against an idle run from the start state. In the third idle acquisition,
S0 13.5 us after the hit, the samples read 0.64 to 0.46 mV low and the
amplifier output 0.67 to 0.46 mV low, while the CSA output was within
0.08 mV of its idle level and VREF within 0.015 mV. The shaper output
stood 0.155 and 0.105 mV low at S0 and S3, which the amplifier's gain of 4
turns into the offset. The cause is the pole-zero network's undershoot, since
Rpz Cd is 1.25 times the CSA's decay, and not the reference cell. The
offset will go with the pole-zero repair.

10.3 Level shifter with the kit buffer as its input stage
---------------------------------------------------------

Each level shifter had two inverters on DVDD ahead of its latch, and the
13 shifters with their 13 kit buffers held 208 of the channel's 364 MOS
devices, whose evaluation takes about 80 % of a whole-channel run. The kit
buffer that drives a shifter is now its input stage. It pulls one latch
node down through the gate of an sg13_hv_nmos and the other through the
source of a second one whose gate is tied to DVDD, so both sides switch on
the same edge with no inverter. Each shifter holds 8 devices instead of 12,
and the channel 312 instead of 364. At slow_cold the weaker pull-down sinks
2.5 times the current of its pull-up at mid-rail and still flips with its
gate 0.2 V lower, about 47 times the kit's one-sigma threshold mismatch for
its area. A scratch run of 60 mismatch samples at slow_cold all flipped.

The shifter bench now drives the shifter through sg13g2_buf_1 from a 1 ns
edge, as the channel does, because the buffer carries the pull-down
current, and takes the delay from the buffer's input to the later of the
two outputs. The table below gives the bench's figures at each corner
(``signoff sim signoff/channel.toml shifter``, revision 19b3dad).

==========================  ======================  ======================
Figure                      Former cell, new bench  New cell
==========================  ======================  ======================
delay, typical              1.00 ns                 1.21 ns
delay, slow_cold            1.38 ns                 1.70 ns
delay, fast_hot             0.83 ns                 1.03 ns
skew, typical               0.13 ns                 0.09 ns
skew, slow_cold             0.11 ns                 0.13 ns
skew, fast_hot              0.16 ns                 0.13 ns
==========================  ======================  ======================

In the acquire bench the held samples moved by 0.13 mV at most and the
power by less than 0.1 %, with no run repeated. The hit run at typical
takes 2767 time points and 11368 iterations against 3059 and 13228, and
paired runs of the bench's four ngspice decks under the same load took 22 to
23 % less CPU time at each corner. About 62 % of the accepted points still
fall in the 28 bursts at the sequencer's output edges, and 827 steps sit at
the 5 ns step limit. The limit is kept, because with the 10 ns default 2 of
20 mismatch samples of the pedestal bench stalled at a shifter's edge.

10.4 Overflow flags on the channel's samples
--------------------------------------------

No bench called the reconstruction's overflow limit, which was calibrated
at phase 1 alone. The reconstruct bench now takes the linear range at
phases 1 and 5 (10, 14 and 20 fC each) and passes every acquisition that it
runs, 23 of them, through lull::reconstruct::series in the order taken. The
20 fC run at phase 1 goes on into a 0.5 fC acquisition, so that the
acquisition after a clipped hit is judged too. The channel's range is the
smaller of the two phases' ranges, and the flag's limit is the larger of
their levels, because the largest held sample lies nearer the pulse's peak
at one phase than at the other (phase 5 at slow_cold and typical, phase 1
at fast_hot), and the smaller level flagged good hits at that phase. The
project row flag_errors counts missing and extra flags, each hit judged
against the range of its own phase. On revision 9f43044 it read 0 at every
corner, and at slow_cold both 20 fC hits were flagged overflow and the
0.5 fC acquisition after the first was flagged after_overflow. The limit
was 914 mV at slow_cold, where the clipped 20 fC samples stood at 1016 and
1021 mV. At typical the limit equals the largest sample of the 20 fC hit at
phase 5, which passes because the flag takes only samples beyond it. The
tests now put a sample exactly on the limit and one ulp beyond, on both
sides, so that ``>=`` in place of ``>`` fails six of them.

10.5 CPU time of sign-off
-------------------------

The whole of .ci/run on a clean clone of revision ce2101b took 2104 s and
234.2 CPU-minutes on this machine's 8 cores. The table below gives each
command bench's CPU time as make check printed it in that run, against the
CI run of revision db651c6 on an earlier machine (note 9.10).

===========  ======  ==================  ==================
Bench        Points  ce2101b, CPU-min    db651c6, CPU-min
===========  ======  ==================  ==================
reconstruct  3       61.72               41.34
ripple       3       47.08               28.89
pedestal     22      30.00               22.12
testmode     3       25.00               16.78
leakage      3       18.16               12.98
model        3       18.03               11.51
acquire      3       9.72                5.55
noise        1       6.93                5.90
powerup      3       2.66                1.38
flow         1       2.58                1.18
tau          3       0.48                0.28
logic        1       0.16                0.06
===========  ======  ==================  ==================

Every bench took 1.2 to 2.7 times its earlier figure, the flow and the
logic bench among them, which no change of this revision touches. The
reconstruct bench gained 3 acquisitions a corner for the overflow flags
(note 10.4), 25 where it ran 23. The acquire bench at typical took 204.6 s
of CPU inside the CI run. Run alone on the same machine (``signoff sim
signoff/channel.toml acquire --corner typical``) it took 124.2 s with the
new level shifter (revision 19b3dad, without the bus shield) and 155.7 s
with the former one (revision fef29f1). The figure therefore moves with the
machine and with CI's own parallel load by more than the 22 % that the
level shifter saves, and the runs of different machines cannot be compared
bench by bench. The budget stays open in signoff/pending with this run's
figure.

The power-up that every bench and pedestal sample runs first takes about
30 s of CPU alone at typical. A second deck that went on from the ramped
state at 8 us with a 100 ns step was tried on a scratch copy. It saved
about 7 s of each power-up, and the pedestals of the acquisitions after it
then stood near 834 mV where they stood at 81 mV, so the state was not the
same. It was dropped. A 10 ns step limit in the acquisitions gave about 10
% less CPU in one hit run, with samples within 0.07 mV, and is not taken,
because the 5 ns limit was set for stalls of the pedestal bench's mismatch
samples and no run of all benches has shown the wider limit safe.

11 Pulse shape and pile-up
==========================

11.1 Pole-zero network matched to the decay
-------------------------------------------

Rpz Cd was 1.25 times the CSA's decay, which left two tails of opposite
sign, and the reconstruction assumed equal poles where the loaded shaper
has two unequal ones (0.85 and 0.38 us at typical). 0.5 fC in the
acquisition after 10 fC read 3.77, 9.57 and 0.46 % off at typical,
slow_cold and fast_hot (CI run of revision afb8c60). Rpz is now 49.5 um of
rhigh, which with Cd of 67 um square gives 1.083, 1.656 and 0.639 us at the
three corners (an operating point of the two devices), against a CSA decay
of 1.083, 1.640 and 0.649 us (bench csa_step, same CI run). The match holds
within 1.5 % at every corner, because Rpz follows Rf and Cd follows Cf.

With Rpz Cd fixed at the decay, the DC gain of the CR section, Rd over
Rpz + Rd, equals its loaded time constant over the decay, so the peaking
time, the pulse's gain and the DC gain that passes the leakage's offset
cannot be set apart. Three settings of Rd and Ri were run on scratch copies
of revision 3dde70c (bench tau at the three corners, noise at slow_cold and
85 C, powerup at slow_cold and fast_hot, and reconstruct at slow_cold for
the second). The table below gives their figures.

================================  =========  =========  =========
Figure                            A          B          C
================================  =========  =========  =========
Rd, Ri (rppd, um)                 450, 1550  364, 1700  405, 1620
DC gain of the CR section         0.59       0.54       0.56
peaking time, fast_hot (ns)       412        419        416
gain at the shaper, typical       18.7       17.1       17.9
noise at slow_cold, 85 C (e)      230.2      231.9      231.0
start-up, fast_hot (us)           10.50      3.15       9.54
start-up, slow_cold (us)          7.81       7.80       7.81
linear range, slow_cold (fC)      14.02      14.70      not run
================================  =========  =========  =========

Setting A is built. It keeps the noise at the figure before the change
(230.2 e) and the peaking times of before (544, 686 and 412 ns). It costs
start-up at fast_hot, 8.24 us before and 10.50 us after against the row's
20 us: after the reset the CSA output still creeps up by about 1.2 mV over
tens of microseconds, the CR section now passes it with more DC gain and
without the undershoot of the former setting, and the amplifier output dips
2.1 mV below its final level at 18 us before it creeps back. It also costs
linear range at slow_cold, 14.30 fC before and 14.02 fC after against the
row's 12 fC, because the leakage's offset at the amplifier output rises with
the DC gain. Setting B keeps both but takes the noise 1.7 e higher. Holding
the CSA output against the leakage at its source removes the offset that
both costs come from.

11.2 Two-pole reconstruction and the chain's latency
----------------------------------------------------

The tau bench now fits p(t) = (exp(-t/ts) - exp(-t/tf)) / (1/tf - 1/ts),
started at the hit plus a latency, to the amplifier output over 8 us
(lib/shape.tcl, Levenberg-Marquardt weighted by each point's time step).
Every bench takes both constants and the latency from that fit at its own
corner. lull::reconstruct uses the kernel A(k+1) - (a + b) A(k) + a b A(k-1)
with a = exp(-T/ts) and b = exp(-T/tf), which cancels any earlier pulse of
that shape exactly, solves for the arrival time from the ratio of the first
two deconvolved values, and takes the latency off the time. With a single
time constant it gives the former CR-RC results.

The table below gives the rows of hits in a row and of time before and
after, from the CI runs of revisions afb8c60 (Rpz Cd 1.25 times the decay,
equal-pole kernel) and e4b0d98 (matched pole-zero, two-pole kernel and
latency), at typical, slow_cold and fast_hot.

==========================  ====================  ====================
Row                         afb8c60               e4b0d98
==========================  ====================  ====================
pileup, %                   3.77 / 9.57 / 0.46    0.61 / 0.62 / 0.05
pileup_unacquired, %        not run               1.23 / 0.51 / 1.02
arrival_time, ns rms        4.22 / 2.91 / 4.20    1.73 / 2.08 / 2.21
amplitude_error, %          0.25 / 0.28 / 0.37    0.19 / 0.24 / 0.19
linear_range_fc, fC         20 / 14.30 / 20       20 / 14.02 / 20
pulse_residue, %            2.48 / 1.67 / 4.06    0.46 / 0.28 / 0.69
==========================  ====================  ====================

pulse_residue compared the shaper output with the CR-RC pulse of the
peaking time over 5 us before, and compares the amplifier output with the
fitted two-pole pulse over 8 us now, against 1 % where it was 5 %. The time
error is now -1.3 to -3.2 ns at every phase, nearly constant, and the
latency that comes off it is 8.8, 8.0 and 10.2 ns. The fit leaves 0.06, 0.03
and 0.08 % rms, and the residue from 4 us on is under 0.10 % of the peak at
every corner.

11.3 Hits never acquired
------------------------

A hit during a readout is never sampled, yet its tail stands on the next
acquisition. The reconstruct bench now runs an idle acquisition with 10 fC
at E5, as its readout begins, and 0.5 fC at phase 1 in the next acquisition,
whose S0 comes 2.5 us after the first hit. The row pileup_unacquired judges
it at 3 %. The tail stands 120, 223 and 43 mV above the baseline at that S0,
and the kernel cancels it to 1.23, 0.51 and 1.02 % of the 0.5 fC hit.

11.4 Pile-up flag
-----------------

The acquisition that an earlier pulse spoils must be flagged, because a hit
that was never acquired cannot be corrected from its own samples. The
fitted pulse is zero at S0 and S1, so the residual there is tested against
the noise on those two samples, and the acquisition is flagged pileup when
it exceeds 5 sigma (a chi-square of 25 on two degrees of freedom, about
4e-6 for noise alone). The reconstruct bench takes the 4 x 4 covariance at
its own corner from .noise of the signal path and kT/C, through the readout
path's gain, as the noise bench does. The samples carry 2.45, 2.24 and
2.67 mV rms at typical, slow_cold and fast_hot. In the CI run of revision
e4b0d98 the flag marks the acquisition after the hit never acquired at
every corner, and the one after 10 fC at typical and slow_cold, where the
tail stands 22 and 61 mV at S0 (4.8 mV at fast_hot). All of these read
within 1.3 %, so none was required, and no isolated hit was flagged
(flag_errors 0). The tests add seeded noise of a stand-in covariance
(0.9 mV with a correlation of 0.8 between neighbours and 0.3 mV of white
noise) to isolated hits of 30 and 600 mV at eight phases, 2400 draws each,
and count no false flag. At 30 mV the
existing check that eta lies within 0.02 of 0 to 1 refuses 23 of the draws
at phases 0 and 1 as no hit, before the flag is reached.

11.5 Model and planted fault
----------------------------

The model takes the fitted two-pole pulse, scaled to the CSA step times the
shaper's gain, and the fitted latency in place of the CR-RC pulse of one
time constant convolved with the CSA's rise and the amplifier's delay. The
planted shaper fault dropped a digit of Ri. The pulse then keeps two real
poles, which the fit and the model take from the same block run, so that
fault was replaced without being run again. The new fault drops a digit of
Rpz (9.5 um for 49.5 um), which leaves the CSA's decay in the pulse as a
slow tail. On a scratch copy the model still agrees with the transistors
(0.12 % at slow_cold), because it takes the same pulse, but pulse_residue
reads 2.08, 2.29 and 1.41 % at typical, slow_cold and fast_hot against its
1 % and fails. The row model_agreement_slow_cold, which existed for the
former fault, is gone.

11.6 Idle level after a large hit
---------------------------------

The scratch bench of note 10.2, run again at slow_cold on revision e4b0d98,
gives -0.39 to -0.36 mV in the third idle acquisition after 10 fC (S0
13.5 us after the hit), against -0.64 to -0.46 mV before the pole-zero
change. The second idle acquisition (S0 9 us after the hit) reads +0.77 to
+0.05 mV. What is left is not traced further.

11.7 CPU time of sign-off
-------------------------

The whole of .ci/run on a clean clone of revision e4b0d98 took 926 s and
110.2 CPU-minutes on this machine's 8 cores, and on revision afb8c60, the
circuits of section 10, 1205 s and 118.1 CPU-minutes. The table below gives
each command bench's CPU time as make check printed it in the two runs.

===========  ======  ==================  ==================
Bench        Points  e4b0d98, CPU-min    afb8c60, CPU-min
===========  ======  ==================  ==================
reconstruct  3       30.51               32.09
ripple       3       19.48               22.49
pedestal     22      14.89               14.98
testmode     3       11.11               12.72
leakage      3       10.49               9.44
model        3       9.15                8.78
acquire      3       4.31                4.84
noise        1       3.51                3.66
flow         1       1.28                1.30
powerup      3       1.10                1.37
tau          3       0.46                0.28
logic        1       0.06                0.06
===========  ======  ==================  ==================

The reconstruct bench gained a run of two acquisitions a corner for the hit
never acquired and a .noise run for the flag, and the tau run goes on to
8.5 us, yet the bench took less CPU than before. The two runs differ by up
to 15 % on benches that this revision leaves alone (testmode, ripple), so
the difference is mostly the machine's load. The planted faults took 17 s
where they took 164 s, because the shaper's fault now reruns the tau bench
where it reran the model bench. The same benches took 234.2 CPU-minutes for
revision ce2101b on the machine of an earlier session (note 10.5). A clean
clone of revision 990a7c0 took 126.7 CPU-minutes while another simulation
job ran beside it, and one of revision 458ebff 85.6 CPU-minutes on the
quiet machine. A clean clone of revision 1d5cb70, with the same circuits,
took 218.9 CPU-minutes and 1787 s on an 8-core 2.0 GHz Xeon, every bench
1.5 to 2.8 times as long, so the budget is missed there and stands in
signoff/pending again.


12 Front end against leakage and VREF
=====================================

12.1 Return amplifier for the shield divider, not taken
-------------------------------------------------------

The shield divider of the CSA returns its current into VREF, which moves
3.5 mV on a 190 mV step at typical and 5.2 mV on 199 mV at fast_hot, and
the rows csa_exponential and csa_stability_small_sensor stand in
signoff/pending for it. A return amplifier of its own was designed and run
on a scratch branch from revision cc24286, and is not in the channel. It
copied the VREF buffer's topology inside csa_core: a PMOS pair of
40/0.5 um on a 30 uA cascoded tail from the CSA's own bias, an NMOS mirror
of 5/1 um, a 120/0.5 um NMOS output device that sinks, a 40 uA cascoded
PMOS source, and Miller compensation of a 9 um cap_cmim with 12 kOhm. Its
reference was VREF through 10.9 MOhm of rhigh and 3.76 pF (a corner near
4 kHz), shorted while the CSA's reset holds the line. The CSA's follower
sink went from 60 to 45 uA to pay for it, xrd0 became 412 Ohm, and the
CSA's compensation capacitor got 3.2 kOhm in series. Its own loop kept
59.8, 56.0 and 57.9 degrees at 149, 190 and 113 MHz. The table below gives
the rows that it moved (single runs of ``signoff sim`` at each corner,
schematic of every block but the bank).

===============================  =========  =====================  =====================
Row                              Limit      Before                 With the return
===============================  =========  =====================  =====================
csa_exponential, %               2          2.38 / 1.76 / 3.46     1.28 / 0.97 / 1.79
csa_stability_small_sensor, deg  60         57.4 / 59.0 / 56.5     61.7 / 64.1 / 61.2
csa_stability, deg               60         62.4 / 63.1 / 63.5     66.1 / 67.4 / 67.2
power at typical, mW             3          2.66                   2.84
noise at slow_cold, 85 C, e      250        230.2                  229.7
startup, us                      20         4.78 / 7.81 / 10.50    4.70 / 7.72 / 4.03
pulse_residue, %                 1          0.46 / 0.28 / 0.69     0.90 / 0.68 / 1.38
start_state_mv, mV               0.2        0.085 / 0.101 / 0.143  0.184 / 0.320 / 0.055
pileup, %                        3          0.61 / 0.62 / 0.05     0.80 / 1.08 / 0.10
arrival_time, ns rms             20         1.73 / 2.08 / 2.21     1.57 / 1.89 / 1.94
===============================  =========  =====================  =====================

It met the two rows that it was built for, but two rows that the channel
meets today failed, so it was not taken. pulse_residue peaks about 10 ns
after the hit, at the start of the fitted pulse. With the return amplifier
and every other device at its former value it read 0.89 and 1.38 % at
typical and fast_hot, a 12.8 kOhm dummy load on VREF made it worse, and a
faster CSA brought fast_hot only to 1.13 % while the loop with a 100 fF
sensor fell to 53 to 59 degrees. Setting xrd0 against the return's
impedance at the CSA loop's crossing made the step worse (6.5 and 9.5 % at
100 Ohm), because that impedance is mostly inductive (228 + j553 Ohm at
57 MHz at typical). A plain copy of the VREF buffer with a 30 uA sink gave
2.25, 1.73 and 3.07 % and 54 to 56 degrees.

start_state_mv moved between 0.02 and 0.33 mV with small changes of the
design at one corner or another. The power-up writes the settled state
with wrnodev, which gives node voltages to six significant digits, so a
node near 3.3 V is rounded by up to about 10 uV, and the folding source
turns that into a jump of 100 to 200 uV at the CSA output when the
acquisition starts. The pedestal deck rerun from a state at full precision
jumped +5 uV where it jumped -201 uV at slow_cold. The circuit of the
channel passes this row with the same rounding, and the start state's
precision is not changed yet.
