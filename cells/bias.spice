* ---------------------------------------------------------------------------
* bias.spice   bias mirrors and buffered VREF replica
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Mirrors and replica
* ---------------------------------------------------------------------------
* The buffer is a separate subcircuit so that the loop testbench can break
* its feedback at the inverting input with the very devices of bias.
* Every current is mirrored from ibias and no loop biases itself, so the
* block has no zero-current state and needs no start-up circuit.

.subckt bias_core ibias vrep pb pc ib_csa ib_amp ib_buf vdd vss

* reference on ibias
* The 10 uA runs through a 35k level shift, so ibias is the cascode gate
* line and nb the mirror gate line, and the mirror devices keep about 0.3 V
* across them without a second branch. Long devices for matching.
xrnb   ibias  nb     vss          rppd         w=1u   l=136u b=0
xmnc   nb     ibias  mn     vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmn    mn     nb     vss    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xcnb   nb     vss                 cap_cmim     w=25u  l=25u
xcnc   ibias  vss                 cap_cmim     w=25u  l=25u

* outputs to the blocks
xmo1   no1    nb     vss    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmo1c  ib_csa ibias  no1    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmo2   no2    nb     vss    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmo2c  ib_amp ibias  no2    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmo3   no3    nb     vss    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmo3c  ib_buf ibias  no3    vss   sg13_hv_nmos w=4u   l=2u   ng=1

* PMOS reference
* Same cascode pair and level shift as the receiving blocks use on ib.
xmo4   no4    nb     vss    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmo4c  pc     ibias  no4    vss   sg13_hv_nmos w=4u   l=2u   ng=1
xmp    np     pb     vdd    vdd   sg13_hv_pmos w=5u   l=1u   ng=1
xmpc   pb     pc     np     vdd   sg13_hv_pmos w=5u   l=1u   ng=1
xrpc   pb     pc     vdd          rppd         w=1u   l=156u b=0
xcpb   pb     vdd                 cap_cmim     w=25u  l=25u
xcpc   pc     vdd                 cap_cmim     w=25u  l=25u

* CSA input replica, 10 uA
* Same current density as the CSA input device (40u/1u, 8 fingers, 200 uA),
* so vref follows its gate-source voltage over the corners. The 2.4 pF
* filters the replica noise before the buffer.
xmr    nr     pb     vdd    vdd   sg13_hv_pmos w=5u   l=1u   ng=1
xmrc   vrep   pc     nr     vdd   sg13_hv_pmos w=5u   l=1u   ng=1
xmrep  vrep   vrep   vss    vss   sg13_hv_nmos w=2u   l=1u   ng=1
xcrep  vrep   vss                 cap_cmim     w=40u  l=40u

.ends bias_core

* ---------------------------------------------------------------------------
* VREF buffer
* ---------------------------------------------------------------------------

.subckt vref_buffer inp inn out pb pc vdd vss

* tail source, 20 uA
xmt    nt     pb     vdd    vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=2
xmtc   tail   pc     nt     vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=2

* input pair
xm1    d1     inn    tail   tail  sg13_hv_pmos w=40u  l=0.5u ng=4
xm2    x      inp    tail   tail  sg13_hv_pmos w=40u  l=0.5u ng=4

* mirror load
xm3    d1     d1     vss    vss   sg13_hv_nmos w=5u   l=1u   ng=1
xm4    x      d1     vss    vss   sg13_hv_nmos w=5u   l=1u   ng=1

* output stage, 60 uA
* The output impedance at 10 MHz goes as 1/(gm1 gm2), so the output device
* is wide, near weak inversion, and takes most of the current.
xm5    out    x      vss    vss   sg13_hv_nmos w=120u l=0.5u ng=12
xms    ns     pb     vdd    vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=6
xmsc   out    pc     ns     vdd   sg13_hv_pmos w=5u   l=1u   ng=1  m=6

* Miller compensation
* The 8k zero resistor takes back the phase of the 2 pF load. A larger one
* costs margin while the reference hold cell is switched off.
xcc    out    nz                  cap_cmim     w=13u  l=13u
xrz    nz     x      vss          rppd         w=1u   l=32u  b=0

.ends vref_buffer

* ---------------------------------------------------------------------------
* Bias block
* ---------------------------------------------------------------------------

.subckt bias ibias vref fast ib_csa ib_amp ib_buf vdd vss
xcore   ibias  vrep   pb     pc    ib_csa ib_amp ib_buf vdd vss  bias_core
xbuffer vrepf  vref   vref   pb    pc     vdd    vss              vref_buffer

* Replica filter. The replica's noise reached the CSA, shaper and amplifier
* through VREF, 36 e at slow_cold and 85 C. 2 MOhm and 10 pF put the corner
* at 8 kHz. The 20 us time constant is shorted while RST_N is low, so VREF
* follows a power-up ramp.
xrvf    vrep   vrepf  vss                 rhigh        w=0.5u  l=676u
xcvf    vrepf  vss                        cap_cmim     w=81.6u l=81.6u
xmvf    vrepf  late   vrep   vss          sg13_hv_nmos w=1u    l=0.45u ng=1

* Slow release of the filter short. The replica still lags the end of a
* supply ramp by about 5 mV, which the filter would then hold for 20 us, so
* the short opens 0.6 to 1.4 us after RST_N rises. As in the CSA, it closes
* only after 0.4 to 1.1 us of RST_N low, so a short reset of the logic
* leaves the filter alone. Each RC is 2.5 MOhm into 0.3 pF.
xmfn    fast_n fast   vss    vss          sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmfp    fast_n fast   vdd    vdd          sg13_hv_pmos w=1u    l=0.45u ng=1

* arming, slow rise and fast fall
xmapp   narm   fast_n vdd    vdd          sg13_hv_pmos w=1u    l=0.45u ng=1
xrarm   narm   arm    vss                 rhigh        w=0.5u  l=920u
xcarm   arm    vss                        cap_cmim     w=14u   l=14u
xmapn   arm    fast_n vss    vss          sg13_hv_nmos w=0.5u  l=0.45u ng=1
xmabn   arm_b  arm    vss    vss          sg13_hv_nmos w=0.5u  l=2u    ng=1
xmabp   arm_b  arm    vdd    vdd          sg13_hv_pmos w=1u    l=2u    ng=1

* release, fast rise and slow fall
xmltp   late   arm_b  vdd    vdd          sg13_hv_pmos w=1u    l=0.45u ng=1
xmltn   nlate  arm_b  vss    vss          sg13_hv_nmos w=0.5u  l=0.45u ng=1
xrlt    late   nlate  vss                 rhigh        w=0.5u  l=920u
xclt    late   vss                        cap_cmim     w=14u   l=14u
.ends bias
