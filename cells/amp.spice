* ---------------------------------------------------------------------------
* amp.spice   non-inverting two-stage Miller amplifier, gain 4
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Open-loop core
* ---------------------------------------------------------------------------
* The core and the divider are separate subcircuits so that the loop
* testbench can break the loop at the inverting input with the very devices
* that amp instantiates.

.subckt amp_core inp inn out ib vdd vss

* bias from ib
* The 10 uA sunk from ib runs through a cascode pair and a 40k level shift,
* so pb and ib itself are the gate lines of every source and cascode, and
* the mirror device keeps about 0.3 V across it without a second branch.
xmpb   nb    pb    vdd   vdd   sg13_hv_pmos w=5u   l=1u   ng=1
xmpbc  pb    ib    nb    vdd   sg13_hv_pmos w=5u   l=1u   ng=1
xrbias pb    ib    vdd         rppd         w=1u   l=156u b=0
xcpb   pb    vdd               cap_cmim     w=30u  l=30u
xcpc   ib    vdd               cap_cmim     w=30u  l=30u

* tail source, 60 uA
xmt    nt    pb    vdd   vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=6
xmtc   tail  ib    nt    vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=6

* input pair
* W/L of 80 gives gm of about 0.32 mS at 30 uA each. The n-wells are tied
* to the tail, which keeps the tail source out of triode at vref + 0.25 V.
xm1    d1    inn   tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4
xm2    x     inp   tail  tail  sg13_hv_pmos w=40u  l=0.5u ng=4

* mirror load
* Narrow and long for low gm, because its noise reaches the hold capacitor
* unshaped. The density differs from the output device by design, which
* costs 3 to 5 mV of input offset.
xm3    d1    d1    vss   vss   sg13_hv_nmos w=2.5u l=1u   ng=1
xm4    x     d1    vss   vss   sg13_hv_nmos w=2.5u l=1u   ng=1

* output stage, 160 uA
* gm of about 1.6 mS puts the second pole well above the 40 MHz crossing
* with a hold cell on the output.
xm5    out   x     vss   vss   sg13_hv_nmos w=40u  l=0.5u ng=8
xms    ns    pb    vdd   vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=16
xmsc   out   ib    ns    vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=16

* Miller compensation
* GBW is held near 145 MHz, just above what the 5 ns delay needs, because
* the amplifier noise on the held sample grows with the bandwidth.
xcc    out   nz                cap_cmim     w=14u  l=14u
xrz    nz    x     vss         rppd         w=1u   l=8u   b=0

.ends amp_core

* ---------------------------------------------------------------------------
* Feedback divider
* ---------------------------------------------------------------------------
* R2 is three units of R1 in series, so the gain holds over the rppd spread.
* R1 of 5k and R2 of 15k, half the first cut, because the divider's thermal
* noise was the largest of the amplifier's (45 e of 72 e at slow_cold and
* 85 C). The 2 um width keeps each unit's length and its capacitance per
* ohm.

.subckt amp_divider out fb vref vss
xr1    fb    vref  vss         rppd         w=2u   l=38.7u b=0
xr2a   out   n1    vss         rppd         w=2u   l=38.7u b=0
xr2b   n1    n2    vss         rppd         w=2u   l=38.7u b=0
xr2c   n2    fb    vss         rppd         w=2u   l=38.7u b=0
.ends amp_divider

* ---------------------------------------------------------------------------
* Amplifier
* ---------------------------------------------------------------------------

.subckt amp in out vref ib vdd vss
xcore    in    fb    out   ib    vdd   vss   amp_core
xdivider out   fb    vref  vss               amp_divider
.ends amp
