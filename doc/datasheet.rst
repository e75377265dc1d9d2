=====================================
lull-sample readout channel datasheet
=====================================

1 Design
========

lull-sample is one readout channel for a silicon-pixel sensor, a hard macro
on IHP SG13G2 built from sg13_hv devices for 3.0 to 3.6 V and -20 to 85 C.
A folded-cascode charge amplifier (CSA) integrates the sensor's charge on a
20 fF feedback capacitor, discharged by a 50 MOhm rhigh line over 16 driven
shields. A passive pole-zero CR-RC shaper forms a pulse whose peaking time
is 544 ns at typical, and a two-stage Miller amplifier of gain 4 drives four
sample-and-hold cells clocked at 2 MHz. A multiplexer and a
pseudo-differential source-follower buffer read the cells out against a
reference cell that holds VREF. Pulse height and arrival time are
reconstructed off the macro from the four held samples. A SystemVerilog
sequencer on the 1.2 V supply runs acquisition, readout and a test mode that
injects charge at eight phases. The block diagram is shown below.

::

    IN ─┬─[ CSA ]──[ PZ-CR ]──[ RC ]──[ AMP x4 ]──┬─[ S/H 0..3 ]─[ MUX ]─[ SF ]── OUTP
        │  Cf 20f   Rpz(rhigh)   Ri,Ci   Miller    │              reset to VREF
       Cinj Rf 50M   Cd, Rd(rppd)        2-stage   └─[ S/H ref ]──[ SW ]──[ SF ]── OUTN
        │  (rhigh, 16 shields)                            VREF (buffered)
    VTPH/VTPL switch ◄── level shifters ◄── sequencer (1.2 V) ◄── CLK2, CLK16, RST_N, START, TEST_EN, PHASE

The circuits are hand-written SPICE subcircuits in cells/, one block a file.
The sample-and-hold bank is drawn by layout/sh_bank.tcl in Magic and is
simulated as extracted. The sequencer is rtl/sequencer.sv, and
model/channel.sv is a real-number model of the whole channel around it.

2 Ports
=======

The macro has the ports listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Description
   * - IN
     - in
     - Sensor input, DC-coupled. Electrons (negative charge) give a
       positive pulse.
   * - VTPH, VTPL
     - in
     - Test-pulse levels. The injected charge is 10 fF x (VTPH - VTPL).
   * - IBIAS
     - in
     - 10 uA bias current into the macro
   * - CLK2, CLK16
     - in
     - 2 MHz sample clock and 16 MHz phase clock, 1.2 V CMOS, rising edges
       aligned
   * - RST_N
     - in
     - Asynchronous reset, active low, 1.2 V CMOS
   * - START, TEST_EN, PHASE[2:0], AUTO
     - in
     - Acquisition request, test mode, injection phase and phase walk,
       1.2 V CMOS, taken at a CLK2 rising edge
   * - BUSY, SLOT[1:0]
     - out
     - Acquisition under way, and the index of the sample on the output
   * - OUTP, OUTN
     - out
     - Held sample and reference. OUTP - OUTN is the sample.
   * - VDD, VSS
     - supply
     - Analog supply, 3.0 to 3.6 V
   * - DVDD, DVSS
     - supply
     - Logic supply, 1.08 to 1.32 V

The testbenches' sensor model is 250 fF with 1 nA of leakage, a
reverse-biased junction whose shot noise the noise estimate includes. The
sensor capacitance range is 100 to 400 fF. Its lower end, where the CSA loop
has least phase margin, is held by the row csa_stability_small_sensor at
100 fF. Every other row is judged at 250 fF, and no row runs at 400 fF yet.
Leakage above 1 nA is judged by the row leakage_amplitude at 5 nA, and the
noise row is given at 1 nA.

3 Operation
===========

3.1 Acquisition
---------------

While the channel is idle every cell holds and both output buses are reset
to VREF, so OUTP - OUTN is the buffer's offset. START is taken at a CLK2
rising edge, E0, and BUSY rises. Cell k tracks the amplifier output for the
CLK2 period before its sample (from half a CLK16 period after that
period's first edge) and opens at the following rising edge, so
cells 0 to 3 take S0 to S3 at E1 to E4 and the amplifier drives one hold
capacitor at a time. The reference cell tracks VREF from E0 and opens with
S3. The channel is built for a hit between S1 and S2. A START while BUSY is
high is ignored.

3.2 Readout
-----------

Cell k is read in slot k, from E(4 + k) to E(5 + k), so every sample is read
4T after it was taken and droops alike. Each slot is break-before-make. The
outgoing switch opens at the slot's first edge, both buses are reset to
VREF for one CLK16 period starting half a period later, and the incoming
cell and the reference cell are connected two CLK16 periods into the slot.
SLOT[1:0] gives k through the slot. OUTP - OUTN must be read at the end of
the slot. The benches read it 10 ns before the CLK2 edge that ends it. BUSY
falls at E8.

3.3 Timing
----------

The events of one acquisition are listed below against the CLK2 rising
edges E0 to E8 after START, T = 500 ns and t16 = 62.5 ns. The sequencer's
bench checks each of them within 1 ns at the logic's outputs, and the kit
buffers and level shifters add 1.0 to 1.7 ns to the switches (bench
shifter, from the buffer's input to the later of the two outputs).

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Event
     - Time
   * - START taken, BUSY rises
     - E0
   * - Cell k tracks
     - Ek + t16/2 to E(k+1), k = 0 to 3
   * - Sample Sk taken, cell k opens
     - E(k+1)
   * - Reference cell tracks VREF
     - E0 + t16/2 to E4
   * - Readout slot k, SLOT = k
     - E(4+k) to E(5+k)
   * - Both buses reset
     - E(4+k) + t16/2 to E(4+k) + 3 t16/2
   * - Cell k and reference cell on the buses
     - E(4+k) + 2 t16 to E(5+k)
   * - OUTP - OUTN read by the benches
     - E(5+k) - 10 ns
   * - Test injection, PHASE = k
     - E2 + (k + 1/2) t16
   * - Injection returns, BUSY falls
     - E8, and BUSY at E40 in test mode

3.4 Test mode
-------------

With TEST_EN high at START, the sequencer switches the far plate of the
10 fF injection capacitor from VTPH to VTPL on CLK16 falling edge k after
S1, that is (k + 1/2) x 62.5 ns after S1. k is PHASE[2:0], or with AUTO high
a counter that steps on every test acquisition from 0 after a reset. The
injection switch returns to VTPH at E8, after the readout, and BUSY stays
high for 32 more CLK2 periods (16 us) while the opposite pulse decays. A
production tester walks the eight phases to check the time reconstruction.

3.5 Reset and power-up
----------------------

RST_N low opens every cell switch, resets both buses and returns the
injection switch to VTPH at once, with no clock. Once RST_N has been low for
0.4 to 1.1 us the CSA input is also tied to VREF, Cf and every segment of
the feedback line are shorted, and the bias filters are shorted, so that the
CSA, the line and its shields stand at VREF when the reset ends. The
start-up figures of section 5 hold with RST_N held low through a 10 us
supply ramp and released at its end. With RST_N released 2 us after a 1 us
ramp, the channel fails the 20 us start-up at slow_cold. After RST_N
rises the sequencer locks to the first CLK2 rising edge that follows a CLK16
falling edge with CLK2 low, and takes START from the next CLK2 edge on.

4 Reconstruction
================

lib/reconstruct.tcl (package lull::reconstruct) reconstructs amplitude and
time from the four samples of one acquisition, less the four pedestals, each
averaged over many acquisitions without a hit. The pole-zero network
cancels the CSA's decay, and the shaper's two sections load each other, so
the pulse at the amplifier output is that of two real poles with a slow and
a fast time constant t_s and t_f. With a = exp(-T/t_s), b = exp(-T/t_f),
c = sqrt(a b), T = 500 ns and pedestal-subtracted samples A0 to A3 it
computes

::

    D1 = A2 - (a + b) A1 + a b A0            D2 = A3 - (a + b) A2 + a b A1
    p(t)  = (exp(-t/t_s) - exp(-t/t_f)) / (1/t_f - 1/t_s)
    N1(d) = p(d T)                           N2(d) = p((1 + d) T) - (a + b) p(d T)
    d from   D2 / (c D1 + D2) = N2(d) / (c N1(d) + N2(d))
    eta  = 1 - d                             time = t(S1) + eta T - latency
    peak = K p(t_p),  K = (c D1 + D2) / (c N1(d) + N2(d)),  t_p = t_s t_f ln(t_s/t_f) / (t_s - t_f)

which is exact for a pulse of that shape that starts between S1 and S2. Any
earlier pulse of the same shape gives D1 = D2 = 0, so the tail of an earlier
hit cancels. d is found by a Newton iteration that falls back on bisection,
and a hit with eta outside 0 to 1 by more than 0.02 is refused. With t_s
equal to t_f (or one time constant given) the solution is the CR-RC
deconvolution of equal constants. The constants and the latency are those of
the two-pole pulse fitted to the amplifier output over 8 us at the same
corner (bench tau, table below), and the charge is the peak over the
held-peak gain. Section 5 gives the gain and section 6 the reconstruction's
noise. No trim is applied.

The table gives the fitted pulse of the CI run of section 5 (bench tau,
4 fC, the amplifier output with the schematic of the CSA, shaper and
amplifier). The residue is the largest difference of the pulse from the
fitted one over 8 us, a share of its peak, and the late residue the same
from 4 us on, where the next acquisition reads the tail.

=========  ========  ========  ===========  ============  =========  ============
Corner     t_s (ns)  t_f (ns)  Latency (ns) Peaking (ns)  Residue %  Late residue %
=========  ========  ========  ===========  ============  =========  ============
typical    805.5     377.6     8.77         544.1         0.46       0.09
slow_cold  1052.0    466.3     7.98         685.9         0.28       0.05
fast_hot   592.0     289.7     10.18        412.3         0.69       0.10
=========  ========  ========  ===========  ============  =========  ============

.. code-block:: tcl

   package require lull::reconstruct
   set result [lull::reconstruct::pulse $samples $pedestals {805.5e-9 377.6e-9} 500e-9 \
       -latency 8.8e-9 -limit 1.33 -noise $covariance]
   dict get $result flag        ;# empty, overflow or pileup
   dict get $result amplitude   ;# volts at OUTP - OUTN
   dict get $result time        ;# seconds after S1

A clipped sample is reconstructed low (20 fC at phase 1 reads 21.0 % low
at slow_cold), so pulse and deconvolve take the linear range of a
pedestal-subtracted sample as -limit, in volts at OUTP - OUTN. A sample
beyond it on either side of its pedestal gives a flag in place of amplitude
and time. lull::reconstruct::series reconstructs acquisitions in the order
taken and also flags the acquisition right after an overflow, because the
clipped hit's tail still stands on it. The limit at each corner is the
figure linear_range_mv of section 5.

A hit that was never acquired, for example one during a readout, cannot be
corrected from its own samples, so the fitted pulse's residual at S0 and S1,
where it is zero, is tested against the noise on those samples (-noise, the
4 x 4 covariance of the noise on the pedestal-subtracted samples). The
acquisition is flagged pileup when the residual exceeds 5 sigma
(-threshold), a chi-square of 25 on two degrees of freedom. The flags of a
result are listed below.

==============  ==========================================  ==================
flag            condition                                   amplitude and time
==============  ==========================================  ==================
(empty)         every sample within the limit               given
overflow        a sample beyond the limit                   absent
after_overflow  the acquisition after an overflow           absent
pileup          residual at S0 and S1 beyond the threshold  given
==============  ==========================================  ==================

5 Electrical characteristics
============================

The table below gives every row of the sign-off table with its limit and
its figure at the three corners, typical (tt, 3.3 V, 27 C), slow_cold (ss,
3.0 V, -20 C, worst-case passives) and fast_hot (ff, 3.6 V, 85 C, best-case
passives). Every figure comes from one run of ``signoff run
signoff/channel.toml`` by .ci/run on a clean clone of revision e4b0d98,
which took 926 s and 110.2 CPU-minutes on 8 cores. Every whole-channel
bench starts from a state of steady operation, with the hold cells and the
inner plates of their capacitors at the idle level. The sample-and-hold bank
is simulated as drawn and extracted (capacitance only) in every
whole-channel row, and every other block from its schematic with estimated
wire loads. A dash marks a corner at which the row is not judged, and a
figure marked open stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 20 16 18 14 12 12 8

   * - Row
     - Limit (at most unless named)
     - typical
     - slow_cold
     - fast_hot
     - Source
     - Bench
   * - function_typical
     - 3.6 to 4.4 fC
     - 4.16
     - –
     - –
     - extracted bank
     - acquire
   * - function
     - 3.0 to 5.0 fC
     - 4.16
     - 4.09
     - 4.09
     - extracted bank
     - acquire
   * - amplitude_error
     - 3 %
     - 0.19
     - 0.24
     - 0.19
     - extracted bank
     - reconstruct
   * - arrival_time
     - 20 ns rms
     - 1.73
     - 2.08
     - 2.21
     - extracted bank
     - reconstruct
   * - noise
     - 250 e
     - –
     - 230.2
     - –
     - extracted bank, estimate
     - noise
   * - pedestal_spread
     - 2 mV
     - 0.46 (worst of 20)
     - –
     - –
     - extracted bank
     - pedestal
   * - ripple (20 mV peak to peak. The figures are the worst of ten
       ripple phases 5 ns apart. The disturbance peaks between two of
       them, so the worst phase gives more.)
     - 200 e
     - 55.5
     - 42.2
     - 87.4
     - extracted bank
     - ripple
   * - test_steps
     - 15 ns
     - 0.75
     - 0.49
     - 0.98
     - extracted bank
     - testmode
   * - test_monotonic
     - 0
     - 0
     - 0
     - 0
     - extracted bank
     - testmode
   * - power
     - 3 mW
     - 2.66
     - –
     - –
     - extracted bank
     - acquire
   * - csa_stability
     - 60 deg at least
     - 62.4
     - 63.1
     - 63.5
     - schematic
     - csa_loop
   * - amp_stability
     - 60 deg at least
     - 76.5
     - 78.5
     - 74.5
     - schematic
     - amp_loop
   * - vref_stability
     - 60 deg at least
     - 67.0
     - 68.7
     - 64.2
     - schematic
     - vref_loop
   * - startup (RST_N low through a 10 us supply ramp, released at its
       end)
     - 20 us
     - 4.78
     - 7.81
     - 10.50
     - extracted bank
     - powerup
   * - model_agreement
     - 3 %
     - 0.13
     - 0.12
     - 0.08
     - model against extracted bank
     - model
   * - logic_bench
     - 0
     - 0
     - –
     - –
     - RTL
     - logic
   * - logic_reset
     - 0
     - 0
     - –
     - –
     - RTL
     - logic
   * - setup_slack
     - 0 ns at least
     - 17.30
     - –
     - –
     - routed sequencer
     - flow
   * - hold_slack
     - 0 ns at least
     - 0.096
     - –
     - –
     - routed sequencer
     - flow
   * - route_violations
     - 0
     - 0
     - –
     - –
     - routed sequencer
     - flow
   * - start_state_mv
     - 0.2 mV
     - 0.085
     - 0.101
     - 0.143
     - extracted bank
     - acquire
   * - pedestal_spread_corners
     - 2 mV
     - –
     - 0.40
     - 0.21
     - extracted bank, no mismatch
     - pedestal
   * - pileup
     - 3 %
     - 0.61
     - 0.62
     - 0.05
     - extracted bank
     - reconstruct
   * - pileup_unacquired
     - 3 %
     - 1.23
     - 0.51
     - 1.02
     - extracted bank
     - reconstruct
   * - leakage_amplitude
     - 3 %
     - 0.10
     - 30.40 (open)
     - 0.20
     - extracted bank
     - leakage
   * - linear_range_fc
     - 12 fC at least
     - 20.0
     - 14.0
     - 20.0
     - extracted bank
     - reconstruct
   * - flag_errors
     - 0
     - 0
     - 0
     - 0
     - extracted bank
     - reconstruct
   * - csa_stability_small_sensor
     - 60 deg at least
     - 57.4 (open)
     - 59.0 (open)
     - 56.5 (open)
     - schematic
     - csa_loop
   * - peaking_time
     - 400 ns at least
     - 544
     - 686
     - 412
     - schematic
     - tau
   * - pulse_residue
     - 1 %
     - 0.46
     - 0.28
     - 0.69
     - schematic
     - tau
   * - csa_exponential
     - 2 %
     - 2.38 (open)
     - 1.76
     - 3.46 (open)
     - schematic
     - csa_step
   * - shifter_delay
     - 5 ns
     - 1.21
     - 1.70
     - 1.03
     - schematic
     - shifter
   * - shifter_skew
     - 0.5 ns
     - 0.094
     - 0.132
     - 0.127
     - schematic
     - shifter
   * - reruns_* (8 benches)
     - 0
     - 0
     - 0
     - 0
     - extracted bank
     - each bench

The rows from start_state_mv down are the project's own. The held-peak
gain (OUTP - OUTN, reconstructed peak over charge, fitted at 4 fC by the
reconstruct bench) is 69.9 mV/fC at typical, 68.7 mV/fC at slow_cold and
68.8 mV/fC at fast_hot. The function rows of this run divide by the former
datasheet gain, 67.2 mV/fC, and read 4.16 fC at typical. The gain at
typical, 69.9 mV/fC, is now the datasheet gain (lib/gain.tcl), with which
the same samples read 4.00 fC. Stretch rows gate nothing. The arrival-time
stretch row (8 ns) is met with 2.21 ns at fast_hot, the worst corner, in
noiseless transient runs, without device noise, and the noise stretch row
(150 e) is not, with 230.2 e.

The charge range at each corner is the linear range of the reconstruct
bench: 0.5 fC up to the charge read within 3 %, found on a ladder of 10, 14
and 20 fC at phases 1 and 5, the smaller of the two. The largest held
sample at each phase's range end is taken, and the larger of the two is the
limit that lull::reconstruct takes to flag an overflow (section 4), since
the largest sample lies nearer the pulse's peak at one phase than at the
other. The table below gives both, and a range of 20 fC means at least
20 fC, the ladder's top.

=========  ===============================  ==================
Corner     Linear range, phase 1 / 5 (fC)   Overflow limit (mV)
=========  ===============================  ==================
typical    20 or more / 20 or more          1364
slow_cold  14.4 / 14.0                      934
fast_hot   20 or more / 20 or more          1370
=========  ===============================  ==================

Row flag_errors counts the wrong flags over the reconstruct bench's 25
acquisitions, each hit against the range of its own phase. A hit beyond
the range must be flagged overflow and the acquisition after it flagged
too. An acquisition after an earlier hit of its run must be flagged pileup
if it reads more than 3 % off, and may be flagged if it reads within 3 %.
Nothing else may be flagged. At slow_cold both 20 fC hits are flagged
overflow and the 0.5 fC acquisition after the first is flagged
after_overflow. The 0.5 fC acquisition after a hit never acquired is flagged
pileup at every corner, and the one after 10 fC at typical and slow_cold,
where the tail stands 22 and 61 mV above the baseline at S0 (4.8 mV at
fast_hot). Each of these reads within 1.3 %, and no isolated hit is flagged.

Steady operation is judged by its own rows. The acquisition after a 10 fC
hit carries that pulse's tail, and the reconstruction's kernel cancels it,
so 0.5 fC read there is 0.61, 0.62 and 0.05 % off (row pileup), and 0.5 fC
2.5 us after a 10 fC hit that no acquisition took is 1.23, 0.51 and 1.02 %
off (row pileup_unacquired). With 5 nA of sensor leakage the amplifier
output rests at 1.71 V at slow_cold, and 10 fC then reads 30.4 % low (row
leakage_amplitude, open). Every row but that one holds at the sensor
model's 1 nA, and the noise row is given there.

6 Noise estimate
================

ngspice's transient analysis is noiseless, so the noise row is an estimate,
made by the noise bench at slow_cold and 85 C. The row is judged there,
where the specification states it. That is not the worst corner: the fast
corner at 85 C gives more noise. .noise of the CSA, shaper and amplifier,
with the sensor's 1 nA leakage as a diode and every resistor noisy, gives
the one-sided spectrum S(f) at the amplifier output. Its covariance between
sample instants kT apart, the integral of S(f) cos(2 pi f kT) over f for
k = 0 to 3, forms a 4 x 4 matrix. The kT/C of the 1 pF hold capacitors and
the buffer's integrated noise are added on its diagonal, and the reference
capacitor's kT/C in every element, because one held reference is subtracted
from all four samples. The estimate takes the pedestals as noiseless,
averaged over many idle acquisitions. With the pedestals of a single idle
acquisition the noise row fails. The matrix is weighted by the partial
derivatives of the reconstructed peak with respect to A0 to A3 and
converted to electrons with the gain of a 4 fC run at the same corner and
phase. The worst of the eight phases is the figure. The spectrum is taken
at the amplifier output, so that gain and the buffer's noise are
divided by the path gain from the amplifier output to OUTP - OUTN. The path
is read once, at S2 of the phase whose S2 lies flattest on the pulse
(phase 0, 469 ns after the hit, 0.939), and used at every phase, because a
sample on the pulse's steep edge reads the path high.

The worst phase is phase 5, 230.2 e, and phase 0 gives 203.3 e. The
contributions at phase 5, through the same covariance and weights, are given
below (noise bench, CI run of section 5, weights of the two-pole
reconstruction of section 4). They add in quadrature to the bench's figure.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Source
     - Electrons rms, phase 5
   * - Rf line, 16 segments
     - 199.7
   * - Sensor leakage, 1 nA
     - 71.1
   * - Amplifier
     - 55.3
   * - CSA input device
     - 34.2
   * - Shaper
     - 33.5
   * - VREF buffer
     - 29.2
   * - CSA folding source
     - 27.8
   * - CSA, other devices
     - 25.1
   * - Output buffer
     - 15.9
   * - Bias
     - 10.5
   * - kT/C, hold and reference
     - 8.5
   * - Shield divider
     - 3.4
   * - Total
     - 230.2

The noise Monte Carlo of ``make records`` checks the noise code. It adds
2000 seeded draws of the worst phase's covariance to the levels that the
model's four cells take for a 4 fC hit, and reconstructs each. Its rms is
230.9 e against the estimate's 238.8 e of that revision at phase 7, 3.3%
lower, about twice the Monte Carlo's standard error of 1.6% (model with the
parameters of the model bench at slow_cold and 85 C, revision 2c87869). It
was made before the path gain was read at a flat sample and has not been
run again.

7 Real-number model
===================

7.1 Equations
-------------

model/channel.sv is a real-number model of the whole channel that runs in
Icarus around rtl/sequencer.sv itself. A hit of charge Q at time t0 (fC),
from the sensor input or from the injection switch, gives

::

    CSA         v_csa(t) = Q G_csa tau_f / (tau_f - tau_r) (exp(-t'/tau_f) - exp(-t'/tau_r)),  t' = t - t0
    shaper      v_sh(t)  = Q G_csa g_sh p(t'') / p(t_p),  t'' = t - t0 - L
                p(t) = (exp(-t/t_s) - exp(-t/t_f)) / (1/t_f - 1/t_s),  t_p = t_s t_f ln(t_s/t_f) / (t_s - t_f)
    amplifier   v_amp(t) = G_amp v_sh(t)
    cell k      H_k      = v_amp at the falling edge of the sequencer's own trk[k]
    slot k      OUTP - OUTN = P_k + sum_j M_kj H_j + droop (t - t_read)

The pole-zero network is taken as ideal, so the shaper sees the CSA's step
and the decay appears at the CSA output only. The shaper's pulse is the
two-pole pulse fitted to the amplifier output of a block run, and L is its
latency after the hit, which holds the CSA's rise and the amplifier's delay. The
injection switch puts Cinj (VTPH - VTPL) on the input when it falls to VTPL
and takes it back when it returns. OUTP - OUTN is zero while the buses are reset or no
cell is connected, and t_read is 10 ns before the end of the slot, where the
benches read. M is the readout path. Its diagonal holds each cell's path
gain, and the other terms are the crosstalk through the buses. Before the
bus shield the reference cell took up about 0.9% of every sample read
before it. With the shield every such term is within 0.05% (design notes,
notes 8.1 and 10.1).

7.2 Parameters
--------------

Each parameter is measured by the model bench at the corner of the
comparison, each from its own block's run, never from the whole-channel run
it is compared with. The table gives the source and the values of the CI
run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 20 8 36 12 12 12

   * - Parameter
     - Unit
     - Block run of the model bench
     - typical
     - slow_cold
     - fast_hot
   * - G_csa, CSA step
     - mV/fC
     - CSA with the shaper as load, 4 fC, exponential fit from 20 ns to 2 us extrapolated to the hit
     - 46.27
     - 42.48
     - 50.68
   * - tau_r, CSA rise
     - ns
     - same run, 10 to 90% rise over ln 9
     - 2.34
     - 2.13
     - 2.74
   * - tau_f, CSA decay
     - us
     - same run, the fit's time constant
     - 1.084
     - 1.641
     - 0.649
   * - t_s, slow pole
     - ns
     - CSA, shaper and amplifier with 1 pF load, 4 fC, two-pole pulse fitted to the amplifier output over 8 us
     - 805.5
     - 1052.0
     - 592.0
   * - t_f, fast pole
     - ns
     - same fit
     - 377.6
     - 466.3
     - 289.7
   * - L, latency
     - ns
     - same fit, its start after the hit
     - 8.77
     - 7.98
     - 10.18
   * - g_sh, shaper gain
     - –
     - same run, shaper peak over G_csa Q
     - 0.404
     - 0.431
     - 0.365
   * - G_amp, amplifier gain
     - –
     - amplifier with 1 pF load, 50 mV ramp from the shaper's rest level
     - 3.994
     - 3.994
     - 3.998
   * - M_kk, path gain
     - –
     - readout path alone, one run a cell moved 0.25 V
     - 0.9342 to 0.9344
     - 0.9383 to 0.9385
     - 0.9275 to 0.9289
   * - M_kj, cell read earlier
     - %
     - same runs
     - -0.004 to 0.012
     - -0.003 to 0.014
     - 0.019 to 0.037
   * - M_kj, cell read later
     - %
     - same runs
     - 0.000 to 0.049
     - 0.000 to 0.012
     - -0.023 to 0.000
   * - P_k, pedestals
     - mV
     - readout path alone at the amplifier's rest level
     - 87.4 to 87.9
     - 139.8 to 140.5
     - 22.3 to 22.6
   * - droop
     - mV/us
     - readout runs, slope over the last 200 ns of the slot
     - -0.001
     - -0.002
     - 0.044
   * - Cinj
     - fF
     - as drawn, not measured
     - 10
     - 10
     - 10

7.3 Agreement
-------------

The model bench writes these parameters into its run folder, runs the model
for 4 fC at phase 3, runs the whole channel for the same hit, and
reconstructs both with lib/reconstruct.tcl, with the same time constants
and each with its own pedestals. model_agreement is the difference of the
two peaks as a percentage of the transistors'. It is 0.13% at typical,
0.12% at slow_cold and 0.08% at fast_hot, with the model low at each
(section 5). The amplifier's own delay (4.0 to 4.1 ns in its ramp run) is
printed and no longer used, because the fitted latency holds it. The
planted fault of the shaper's pole-zero resistor drawn 9.5 um long instead
of 49.5 um moves the model's pulse with it (peaking time 686 to 861 ns at
slow_cold), so the model still agrees, and the fault fails pulse_residue,
the pulse's departure from the two-pole pulse that the model and the
reconstruction take.

7.4 Long records
----------------

The records below ran through the model with ``make records``, with the
circuits of revision e4b0d98 and the parameters of the model bench at
typical (at slow_cold and 85 C for the noise). They are too long for CI and
gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Record
     - Result
     - Remark
   * - Linearity, 0.1 to 12 fC in 0.1 fC steps, phase 3
     - 0.0000% largest error against the gain fitted at 4 fC
     - The model is linear, so this record checks only the reconstruction
       chain. The transistors' linearity is the amplitude_error row.
   * - Time error over 64 phases, 4 fC
     - 0.78 ns rms, 4.87 ns at the most
     - -0.48 ns at every phase, the half nanosecond by which the cells open
       after the nominal edge, but -4.87 ns for the hit 496 ns after S1,
       whose pulse starts after S2. The whole channel gives 1.73 ns rms
       over its eight phases at typical (section 5).
   * - Noise Monte Carlo, 2000 draws, seed 20261223
     - 234.5 e rms against the estimate's 230.2 e
     - slow_cold and 85 C, phase 5 (section 6), 1.9 % above the estimate
       against a standard error of 1.6 %

8 Sequencer
===========

The sequencer is synthesisable SystemVerilog on DVDD with the kit's
standard cells. Every output that must move on both CLK16 edges is the AND
(or OR) of a rising-edge and a falling-edge register, so it can't glitch.
It is checked by three benches, shown in the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Bench
     - What it judges
     - Result
   * - logic (bench/logic_tb.sv)
     - Acquisition, readout and test-mode timing against every CLK2 edge,
       break-before-make, START during BUSY, RST_N mid-acquisition and
       mid-readout, lock after reset, around the real-number model
     - 0 failures in 8534 checks
   * - logic (bench/reset_tb.sv)
     - Every output is 0 or 1 once RST_N has been low, from eight start
       states
     - 0 unknown outputs in 10604 checks
   * - flow (flow/run.sh)
     - OpenROAD-flow-scripts for ihp-sg13g2 to a routed layout, timed at
       the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5%
       derate, CLK16 of 62.5 ns and CLK2 of 500 ns
     - Setup slack 17.30 ns (slow) and 17.85 ns (fast), hold slack 0.367 ns
       (slow) and 0.096 ns (fast), 0 route violations, 232 cells
       (3556 um2)

9 Layout of the bank
====================

The sample-and-hold bank is the drawn core, 217 x 57.5 um, laid out by
layout/sh_bank.tcl in Magic from the kit's devices. The five 1 pF hold
capacitors (four cells and the reference in the middle) stand in one row
with a dummy capacitor at each end and a grounded TopMetal1 strip between
neighbours. Each cell's switch stands beside its two half-size dummies, the
signal and reference buses run side by side with the same number of switch
junctions and a grounded Metal4 shield between them, which holds their
coupling to 0.10 fF (11.9 fF without it), and the clock lines cross the
buses at right angles only. It
passes the kit's KLayout DRC, as sign-off runs it, and netgen LVS against
cells/sh_bank.spice. Sign-off's DRC runs no antenna rules, and no density
rules on this cell, whose configuration does not set density. Its
capacitance-only extraction replaces the schematic in every
whole-channel row (signoff/sh_bank.toml, SIGNOFF PASS in the run of
section 5).

.. image:: sh_bank.png
   :width: 100%

The picture is drawn by ``make plot`` (layout/plot_bank.py) from the GDS of
``make layout``.

10 Curves
=========

The curves are drawn by doc/curves.gp (``make curves``) from the tables of
``make records`` with the circuits of revision e4b0d98, typical unless
named.

.. image:: curve_pulse.png

The amplifier output for 4 fC, from the CSA, shaper and amplifier run of the
model bench (schematic), with the levels that the whole channel held at the
four sample instants of phase 3 (extracted bank, signoff sim).

.. image:: curve_time.png

The arrival-time error against the hit's delay after S1, from the model at
64 phases and from the whole channel at eight (reconstruct bench, signoff
sim, extracted bank).

.. image:: curve_linearity.png

The amplitude error against the gain fitted at 4 fC, from the model and
from the whole channel at phases 1 and 5 (reconstruct bench, signoff sim,
extracted bank).

.. image:: curve_noise.png

The noise estimate against the hit's delay after S1 at slow_cold and 85 C
(noise bench, signoff sim, extracted bank).

11 Open items
=============

The binding rows of the specification are met at every corner in the run
of section 5. The channel's configuration ends in SIGNOFF OPEN, because the
three project rows below stand in signoff/pending, and the bank's ends in
SIGNOFF PASS.

* leakage_amplitude: with 5 nA of leakage 10 fC reads 30.4 % low at
  slow_cold, where the leakage's DC path lifts the amplifier output to
  1.71 V and the buffer runs out of range. The pole-zero network now matches
  the CSA's decay and passes 0.59 of the CSA's DC level where it passed 0.54,
  which took the figure from 20.8 %.
* csa_stability_small_sensor: with a 100 fF sensor and VREF from the bias
  block the CSA loop keeps 56.5 to 59.0 degrees against 60.
* csa_exponential: with VREF from the bias block the CSA step deviates up to
  3.46 % from one exponential against 2 %, because VREF moves with the
  shield divider's current. A return amplifier of its own for the divider
  met this row and the one above in single runs, but missed pulse_residue
  at fast_hot and start_state_mv at slow_cold, and is not in the channel
  (design notes, note 12.1).
* The whole of .ci/run took 110.2 CPU-minutes in the run of section 5 and
  85.6 for revision 458ebff, within the project's budget of 120, but 126.7
  beside another job and 234.2 for an earlier revision on another machine.
  Revision 1d5cb70, with the same circuits as 458ebff, took 218.9 on a
  slower machine, so the budget stands in signoff/pending (design notes,
  note 11.7).
* An idle acquisition 13.5 us after a 10 fC hit reads 0.36 to 0.39 mV low at
  slow_cold (design notes, note 11.6), about 1.1 % of 0.5 fC.
* The noise stretch row (150 e) is missed with 230.2 e. The thermal noise of
  the Rf line alone gives 199.7 e at the worst phase, so the stretch row
  needs a different feedback element, not a smaller correction. The limit
  of 250 e is met at slow_cold and 85 C with 7.9% of margin.
* The model is linear. It has no saturation, so its linearity record checks
  the reconstruction and not the circuit. Its pole-zero cancellation is
  ideal, and it takes the two-pole pulse fitted to a block run, so faults
  that keep the pulse close to a two-pole shape are followed by the model
  rather than caught by it (design notes, notes 8.3 and 11.5).
* The hold slack of the sequencer is 0.096 ns at the fast library, met but
  small. The flow's own LVS and a KLayout DRC of the sequencer's routed
  layout were not run, because the flow's ``make lvs`` fails as installed
  and no row asks for them.
* The model bench compares one hit at one phase. The crossings of the
  design notes (section 6) were made on earlier revisions and have not been
  run again.
