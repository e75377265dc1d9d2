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
is 545 ns at typical, and a two-stage Miller amplifier of gain 4 drives four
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

3 Operation
===========

3.1 Acquisition
---------------

While the channel is idle every cell holds and both output buses are reset
to VREF, so OUTP - OUTN is the buffer's offset. START is taken at a CLK2
rising edge, E0, and BUSY rises. Cell k tracks the amplifier output for the
CLK2 period before its sample and opens at the following rising edge, so
cells 0 to 3 take S0 to S3 at E1 to E4 and the amplifier drives one hold
capacitor at a time. The reference cell tracks VREF from E0 and opens with
S3. The channel is built for a hit between S1 and S2. A START while BUSY is
high is ignored.

3.2 Readout
-----------

Cell k is read in slot k, from E(4 + k) to E(5 + k), so every sample is read
4T after it was taken and droops alike. Each slot is break-before-make: the
outgoing switch opens at the slot's first edge, both buses are reset to
VREF for one CLK16 period starting half a period later, and the incoming
cell and the reference cell are connected two CLK16 periods into the slot.
SLOT[1:0] gives k through the slot. OUTP - OUTN must be read at the end of
the slot. The benches read it 10 ns before the CLK2 edge that ends it. BUSY
falls at E8.

3.3 Test mode
-------------

With TEST_EN high at START, the sequencer switches the far plate of the
10 fF injection capacitor from VTPH to VTPL on CLK16 falling edge k after
S1, that is (k + 1/2) x 62.5 ns after S1. k is PHASE[2:0], or with AUTO high
a counter that steps on every test acquisition from 0 after a reset. The
injection switch returns to VTPH at E8, after the readout, and BUSY stays
high for 32 more CLK2 periods (16 us) while the opposite pulse decays. A
production tester walks the eight phases to check the time reconstruction.

3.4 Reset and power-up
----------------------

RST_N low opens every cell switch, resets both buses and returns the
injection switch to VTPH at once, with no clock. Once RST_N has been low for
0.4 to 1.1 us the CSA input is also tied to VREF, Cf and every segment of
the feedback line are shorted, and the bias filters are shorted, so that the
CSA, the line and its shields stand at VREF when the reset ends. After RST_N
rises the sequencer locks to the first CLK2 rising edge that follows a CLK16
falling edge with CLK2 low, and takes START from the next CLK2 edge on.

4 Reconstruction
================

lib/reconstruct.tcl (package lull::reconstruct) reconstructs amplitude and
time from the four samples of one acquisition, less the four pedestals of an
acquisition without a hit. With a = exp(-T/tau), x = T/tau, T = 500 ns and
pedestal-subtracted samples A0 to A3 it computes

::

    I1  = (A2 - 2 a A1 + a^2 A0) / (x a)      I2   = (A3 - 2 a A2 + a^2 A1) / (x a)
    eta = I2 / (a I1 + I2)                    time = t(S1) + eta T
    peak = (I1 + I2 / a) exp(-eta x - 1)

which is exact for an ideal CR-RC pulse of equal time constants tau that
starts between S1 and S2. tau is the peaking time of the CSA and shaper
measured at the same corner (the tau and model benches print it), and a hit
with eta outside 0 to 1 by more than 0.02 is refused. The charge is the peak
over the held-peak gain. Section 5 gives the gain and section 7 the
reconstruction's noise. No trim is applied.

.. code-block:: tcl

   package require lull::reconstruct
   set result [lull::reconstruct::pulse $samples $pedestals 545e-9 500e-9]
   dict get $result amplitude   ;# volts at OUTP - OUTN
   dict get $result time        ;# seconds after S1
