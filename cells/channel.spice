* ---------------------------------------------------------------------------
* channel.spice   readout channel top level with estimated wire loads
* ---------------------------------------------------------------------------

* The leaf blocks (bias, csa, shaper, amp, sh_bank, buffer, level_shifter)
* are not included here. The sign-off command supplies them, as schematics
* or extracted, ahead of this file.

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------

* net          load   route
* in           30f    bump to CSA gate, 150 um of Metal2 with its shield
* csa_out      20f    CSA to shaper and shield divider
* sh_out       20f    shaper to amplifier
* amp_out      10f    amplifier to the bank's entry at mid-row, 50 um
* vref         100f   bias to every block, 500 um
* switch gate  10f    level shifter to switch, 50 um
* outp, outn   20f    buffer to macro pins
* vdd           9.6 pF of cap_cmim decoupling in the macro, a design part

* ---------------------------------------------------------------------------
* Whole channel
* ---------------------------------------------------------------------------

.subckt channel in vtph vtpl ibias clk2 clk16 rst_n start test_en auto_walk
+ phase0 phase1 phase2 busy slot0 slot1 outp outn vdd vss dvdd dvss
xbias    ibias  vref  fast  ib_csa  ib_amp  ib_buf  vdd  vss  bias
xfront   in  csa_out  sh_out  vref  tp  tp_b  fast_b  vtph  vtpl  ib_csa  vdd  vss  front
xback    sh_out  vref  ib_amp  ib_buf  tp  tp_b  fast  fast_b  clk2  clk16  rst_n  start
+        test_en  auto_walk  phase0  phase1  phase2  busy  slot0  slot1
+        outp  outn  vdd  vss  dvdd  dvss  backend

* supply decoupling
* Four 40 um squares beside the pins. Without them the supply node was
* set by device capacitance alone, and some transients stalled there.
xdc0     vdd  vss  cap_cmim  w=40u  l=40u
xdc1     vdd  vss  cap_cmim  w=40u  l=40u
xdc2     vdd  vss  cap_cmim  w=40u  l=40u
xdc3     vdd  vss  cap_cmim  w=40u  l=40u
.ends channel

* ---------------------------------------------------------------------------
* Charge amplifier and shaper with their wires
* ---------------------------------------------------------------------------

* The reconstruction takes tau from a run of this subcircuit alone, and the
* noise estimate its spectrum, so the wires that shape the pulse are placed
* here and every run sees the same ones. A tau run without them read 2%
* short, which put phase 0 about 15 ns late.
.subckt front in csa_out sh_out vref tp tp_b fast_b vtph vtpl ib_csa vdd vss
xcsa     in  csa_out  vref  tp  tp_b  fast_b  vtph  vtpl  ib_csa  vdd  vss  csa
xshaper  csa_out  sh_out  vref  vss  shaper
cwin     in       vss  30f
cwcsa    csa_out  vss  20f
cwsh     sh_out   vss  20f
cwref    vref     vss  100f
.ends front

* ---------------------------------------------------------------------------
* Amplifier and readout
* ---------------------------------------------------------------------------

.subckt backend sh_out vref ib_amp ib_buf tp tp_b fast fast_b clk2 clk16 rst_n start
+ test_en auto_walk phase0 phase1 phase2 busy slot0 slot1 outp outn
+ vdd vss dvdd dvss
xamp     sh_out  amp_out  vref  ib_amp  vdd  vss  amp
xread    amp_out  vref  ib_buf  tp  tp_b  fast  fast_b  clk2  clk16  rst_n  start
+        test_en  auto_walk  phase0  phase1  phase2  busy  slot0  slot1
+        outp  outn  vdd  vss  dvdd  dvss  readout
.ends backend

* ---------------------------------------------------------------------------
* Hold cells, buffer and their control
* ---------------------------------------------------------------------------

* The model of the channel takes the readout path's gain and pedestals from
* a run of this subcircuit alone.
.subckt readout amp_out vref ib_buf tp tp_b fast fast_b clk2 clk16 rst_n start
+ test_en auto_walk phase0 phase1 phase2 busy slot0 slot1 outp outn
+ vdd vss dvdd dvss
xbank    amp_out  vref  bus  refbus
+        trk0  trk0_b  trk1  trk1_b  trk2  trk2_b  trk3  trk3_b  trkr  trkr_b
+        rd0  rd0_b  rd1  rd1_b  rd2  rd2_b  rd3  rd3_b  rdr  rdr_b  rst  rst_b
+        vdd  vss  sh_bank
xbuf     bus  refbus  outp  outn  ib_buf  vdd  vss  buffer
* The amplifier output's run along the hold cells and both buses are the
* drawn bank's own wiring, which comes with its extracted netlist. Only the
* route from the amplifier to the bank's entry is estimated here.
cwamp    amp_out  vss  10f
cwoutp   outp     vss  20f
cwoutn   outn     vss  20f

* sequencer
xseq     clk2  clk16  rst_n  start  test_en  auto_walk  phase0  phase1  phase2
+        busy  slot0  slot1  l_trk0  l_trk1  l_trk2  l_trk3  l_trkr
+        l_rd0  l_rd1  l_rd2  l_rd3  l_rdr  l_rst  l_tp  l_fast  dvdd  dvss  sequencer_io

* level shifters
xls0     l_trk0  trk0  trk0_b  dvdd  vdd  vss  level_shifter
xls1     l_trk1  trk1  trk1_b  dvdd  vdd  vss  level_shifter
xls2     l_trk2  trk2  trk2_b  dvdd  vdd  vss  level_shifter
xls3     l_trk3  trk3  trk3_b  dvdd  vdd  vss  level_shifter
xlsr     l_trkr  trkr  trkr_b  dvdd  vdd  vss  level_shifter
xlm0     l_rd0   rd0   rd0_b   dvdd  vdd  vss  level_shifter
xlm1     l_rd1   rd1   rd1_b   dvdd  vdd  vss  level_shifter
xlm2     l_rd2   rd2   rd2_b   dvdd  vdd  vss  level_shifter
xlm3     l_rd3   rd3   rd3_b   dvdd  vdd  vss  level_shifter
xlmr     l_rdr   rdr   rdr_b   dvdd  vdd  vss  level_shifter
xlrs     l_rst   rst   rst_b   dvdd  vdd  vss  level_shifter
xltp     l_tp    tp    tp_b    dvdd  vdd  vss  level_shifter
xlfs     l_fast  fast  fast_b  dvdd  vdd  vss  level_shifter

* switch gate wires
cg0      trk0  vss  10f
cg0b     trk0_b  vss  10f
cg1      trk1  vss  10f
cg1b     trk1_b  vss  10f
cg2      trk2  vss  10f
cg2b     trk2_b  vss  10f
cg3      trk3  vss  10f
cg3b     trk3_b  vss  10f
cgr      trkr  vss  10f
cgrb     trkr_b  vss  10f
cm0      rd0  vss  10f
cm0b     rd0_b  vss  10f
cm1      rd1  vss  10f
cm1b     rd1_b  vss  10f
cm2      rd2  vss  10f
cm2b     rd2_b  vss  10f
cm3      rd3  vss  10f
cm3b     rd3_b  vss  10f
cmr      rdr  vss  10f
cmrb     rdr_b  vss  10f
crs      rst  vss  10f
crsb     rst_b  vss  10f
ctp      tp  vss  10f
ctpb     tp_b  vss  10f
cfs      fast  vss  10f
cfsb     fast_b  vss  10f
.ends readout

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------

* The logic runs in Icarus through d_cosim. Its model, sequencer_image,
* names the compiled image and is given by each testbench, because the
* image's path is the checkout's. The clock and control pins are digital
* nodes, since no transistor of the channel sees them. Kit buffers on DVDD
* stand between the logic and every level shifter, so the shifters see
* real edges and the buffers' supply current is counted.
.subckt sequencer_io clk2 clk16 rst_n start test_en auto_walk phase0 phase1
+ phase2 busy slot0 slot1 trk0 trk1 trk2 trk3 trkr rd0 rd1 rd2 rd3 rdr rst
+ tp fast dvdd dvss

* The first name of each list is the most significant bit of the vector.
aseq     [clk2 clk16 rst_n start test_en auto_walk phase2 phase1 phase0]
+        [d_fast busy slot1 slot0 d_trk3 d_trk2 d_trk1 d_trk0 d_trkr
+        d_rd3 d_rd2 d_rd1 d_rd0 d_rdr d_rst d_tp]  sequencer_image
aout     [d_trk3 d_trk2 d_trk1 d_trk0 d_trkr d_rd3 d_rd2 d_rd1 d_rd0 d_rdr
+        d_tp d_fast]
+        [q_trk3 q_trk2 q_trk1 q_trk0 q_trkr q_rd3 q_rd2 q_rd1 q_rd0 q_rdr
+        q_tp q_fast]  sequencer_out
arst     [d_rst] [q_rst]  sequencer_reset

* Before the logic's first event its outputs are unknown. They stand at the
* idle state, every switch open but the bus reset, so that a run starting
* from an idle channel sees no step at its start.
.model sequencer_out    dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=1n t_fall=1n)
.model sequencer_reset  dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd} t_rise=1n t_fall=1n)

* output buffers
xo0      trk3   q_trk3   dvdd  dvss  sg13g2_buf_1
xo1      trk2   q_trk2   dvdd  dvss  sg13g2_buf_1
xo2      trk1   q_trk1   dvdd  dvss  sg13g2_buf_1
xo3      trk0   q_trk0   dvdd  dvss  sg13g2_buf_1
xo4      trkr   q_trkr   dvdd  dvss  sg13g2_buf_1
xo5      rd3    q_rd3    dvdd  dvss  sg13g2_buf_1
xo6      rd2    q_rd2    dvdd  dvss  sg13g2_buf_1
xo7      rd1    q_rd1    dvdd  dvss  sg13g2_buf_1
xo8      rd0    q_rd0    dvdd  dvss  sg13g2_buf_1
xo9      rdr    q_rdr    dvdd  dvss  sg13g2_buf_1
xo10     rst    q_rst    dvdd  dvss  sg13g2_buf_1
xo11     tp     q_tp     dvdd  dvss  sg13g2_buf_1
xo12     fast   q_fast   dvdd  dvss  sg13g2_buf_1
.ends sequencer_io
