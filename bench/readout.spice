* ---------------------------------------------------------------------------
* readout.spice   readout path alone, for the model's block runs
* ---------------------------------------------------------------------------

* The model of the channel takes the path gain, the pedestals and the droop
* of the hold cells and buffer from this subcircuit, driven at amp_out by
* the bench. The CSA's and the amplifier's shares of the bias are resistors
* in place of their reference diodes.
.subckt channel_readout ibias amp_out clk2 clk16 rst_n start test_en auto_walk
+ phase0 phase1 phase2 busy slot0 slot1 outp outn vref vdd vss dvdd dvss
xbias    ibias  vref  fast  ib_csa  ib_amp  ib_buf  vdd  vss  bias
xread    amp_out  vref  ib_buf  tp  tp_b  fast  fast_b  clk2  clk16  rst_n  start
+        test_en  auto_walk  phase0  phase1  phase2  busy  slot0  slot1
+        outp  outn  vdd  vss  dvdd  dvss  readout
rcsa     ib_csa  vdd  230k
ramp     ib_amp  vdd  230k
cwref    vref    vss  100f
xdc0     vdd  vss  cap_cmim  w=40u  l=40u
xdc1     vdd  vss  cap_cmim  w=40u  l=40u
xdc2     vdd  vss  cap_cmim  w=40u  l=40u
xdc3     vdd  vss  cap_cmim  w=40u  l=40u
.ends channel_readout
