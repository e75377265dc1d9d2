* ---------------------------------------------------------------------------
* sh_bank.spice   four sample-and-hold cells, reference cell, multiplexer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Hold cell
* ---------------------------------------------------------------------------

* A CMOS switch from the source to the hold capacitor. The half-size dummies
* sit on the hold side and take back the channel charge that the switch
* releases when it opens. n 2u and p 4u give about 1.0 to 1.3 kOhm over
* 0.8 to 1.6 V at 3.0 V, so the 1 pF settles with a 1.3 ns time constant.
.subckt sh_cell src hold trk trk_b vdd vss
xsn     src   trk    hold  vss  sg13_hv_nmos  w=2u   l=0.45u
xsp     src   trk_b  hold  vdd  sg13_hv_pmos  w=4u   l=0.45u
xdn     hold  trk_b  hold  vss  sg13_hv_nmos  w=1u   l=0.45u
xdp     hold  trk    hold  vdd  sg13_hv_pmos  w=2u   l=0.45u
* 25.8 um square at 1.5 fF/um2, 1.0 pF
xch     hold  vss    cap_cmim  w=25.8u  l=25.8u
.ends sh_cell

* ---------------------------------------------------------------------------
* Transmission gate
* ---------------------------------------------------------------------------

* Multiplexer and bus reset switch, the size of the tracking switch so that
* the signal and reference paths inject alike.
.subckt sh_gate a b on on_b vdd vss
xn      a  on    b  vss  sg13_hv_nmos  w=2u  l=0.45u
xp      a  on_b  b  vdd  sg13_hv_pmos  w=4u  l=0.45u
.ends sh_gate

* ---------------------------------------------------------------------------
* Bank
* ---------------------------------------------------------------------------

.subckt sh_bank amp vref bus refbus
+ trk0 trk0_b trk1 trk1_b trk2 trk2_b trk3 trk3_b trkr trkr_b
+ rd0 rd0_b rd1 rd1_b rd2 rd2_b rd3 rd3_b rdr rdr_b rst rst_b vdd vss

* hold cells
xc0     amp   h0  trk0  trk0_b  vdd  vss  sh_cell
xc1     amp   h1  trk1  trk1_b  vdd  vss  sh_cell
xc2     amp   h2  trk2  trk2_b  vdd  vss  sh_cell
xc3     amp   h3  trk3  trk3_b  vdd  vss  sh_cell
xcr     vref  hr  trkr  trkr_b  vdd  vss  sh_cell

* multiplexer
xm0     h0  bus     rd0  rd0_b  vdd  vss  sh_gate
xm1     h1  bus     rd1  rd1_b  vdd  vss  sh_gate
xm2     h2  bus     rd2  rd2_b  vdd  vss  sh_gate
xm3     h3  bus     rd3  rd3_b  vdd  vss  sh_gate
xmr     hr  refbus  rdr  rdr_b  vdd  vss  sh_gate

* The reference bus carries three dummy gates, held open, so that both
* buses have the junctions of four multiplexer switches.
xmd1    vss  refbus  vss  vdd  vdd  vss  sh_gate
xmd2    vss  refbus  vss  vdd  vdd  vss  sh_gate
xmd3    vss  refbus  vss  vdd  vdd  vss  sh_gate

* bus reset
xrs     bus     vref  rst  rst_b  vdd  vss  sh_gate
xrr     refbus  vref  rst  rst_b  vdd  vss  sh_gate

* The drawn row of hold capacitors ends in a dummy at each side, both
* plates on vss, so that every hold capacitor has a neighbour on both sides.
xcd0    vss  vss  cap_cmim  w=25.8u  l=25.8u
xcd1    vss  vss  cap_cmim  w=25.8u  l=25.8u
.ends sh_bank
