bank_pedestal: pedestals of the four hold cells against the reference cell
* ---------------------------------------------------------------------------
* bank_pedestal.sp   pedestal spread of the bank alone
* ---------------------------------------------------------------------------

.include ../cells/sh_bank.spice

* ---------------------------------------------------------------------------
* Supplies and the DC level
* ---------------------------------------------------------------------------

* The amplifier output and VREF both stand at 0.8 V, the VREF level, behind
* 200 Ohm, about the VREF buffer's output impedance, so that any difference
* between the pedestals comes from the bank itself.
vsupply  vdd      0     {vdd}
vlevel   level    0     0.8
ramp     level    amp   200
rvref    level    vref  200

* ---------------------------------------------------------------------------
* Switch drive, 1 ns edges
* ---------------------------------------------------------------------------

* Acquisition as the sequencer runs it on a 200 ns step: cell k tracks in
* step k from 30 ns after the previous cell opens, and the reference tracks
* until cell 3 opens. Every cell first tracks for 20 ns to start from the
* level. Readout slot k starts at 820 ns + k 200 ns with the bus reset,
* which opens at 40 ns, and the multiplexer closes from 50 ns to the slot's
* end.
vtrk0    trk0    0  pwl(0 {vdd} 219.5n {vdd} 220.5n 0)
vtrk0b   trk0_b  0  pwl(0 0 219.5n 0 220.5n {vdd})
vtrk1    trk1    0  pwl(0 {vdd} 19.5n {vdd} 20.5n 0 249.5n 0 250.5n {vdd} 419.5n {vdd} 420.5n 0)
vtrk1b   trk1_b  0  pwl(0 0 19.5n 0 20.5n {vdd} 249.5n {vdd} 250.5n 0 419.5n 0 420.5n {vdd})
vtrk2    trk2    0  pwl(0 {vdd} 19.5n {vdd} 20.5n 0 449.5n 0 450.5n {vdd} 619.5n {vdd} 620.5n 0)
vtrk2b   trk2_b  0  pwl(0 0 19.5n 0 20.5n {vdd} 449.5n {vdd} 450.5n 0 619.5n 0 620.5n {vdd})
vtrk3    trk3    0  pwl(0 {vdd} 19.5n {vdd} 20.5n 0 649.5n 0 650.5n {vdd} 819.5n {vdd} 820.5n 0)
vtrk3b   trk3_b  0  pwl(0 0 19.5n 0 20.5n {vdd} 649.5n {vdd} 650.5n 0 819.5n 0 820.5n {vdd})
vtrkr    trkr    0  pwl(0 {vdd} 819.5n {vdd} 820.5n 0)
vtrkrb   trkr_b  0  pwl(0 0 819.5n 0 820.5n {vdd})

vrst     rst     0  pwl(0 {vdd} 859.5n {vdd} 860.5n 0 1024.5n 0 1025.5n {vdd} 1059.5n {vdd}
+                       1060.5n 0 1224.5n 0 1225.5n {vdd} 1259.5n {vdd} 1260.5n 0 1424.5n 0
+                       1425.5n {vdd} 1459.5n {vdd} 1460.5n 0)
vrstb    rst_b   0  pwl(0 0 859.5n 0 860.5n {vdd} 1024.5n {vdd} 1025.5n 0 1059.5n 0
+                       1060.5n {vdd} 1224.5n {vdd} 1225.5n 0 1259.5n 0 1260.5n {vdd} 1424.5n {vdd}
+                       1425.5n 0 1459.5n 0 1460.5n {vdd})

vrd0     rd0     0  pwl(0 0 869.5n 0 870.5n {vdd} 1019.5n {vdd} 1020.5n 0)
vrd0b    rd0_b   0  pwl(0 {vdd} 869.5n {vdd} 870.5n 0 1019.5n 0 1020.5n {vdd})
vrd1     rd1     0  pwl(0 0 1069.5n 0 1070.5n {vdd} 1219.5n {vdd} 1220.5n 0)
vrd1b    rd1_b   0  pwl(0 {vdd} 1069.5n {vdd} 1070.5n 0 1219.5n 0 1220.5n {vdd})
vrd2     rd2     0  pwl(0 0 1269.5n 0 1270.5n {vdd} 1419.5n {vdd} 1420.5n 0)
vrd2b    rd2_b   0  pwl(0 {vdd} 1269.5n {vdd} 1270.5n 0 1419.5n 0 1420.5n {vdd})
vrd3     rd3     0  pwl(0 0 1469.5n 0 1470.5n {vdd})
vrd3b    rd3_b   0  pwl(0 {vdd} 1469.5n {vdd} 1470.5n 0)
vrdr     rdr     0  pwl(0 0 869.5n 0 870.5n {vdd} 1019.5n {vdd} 1020.5n 0 1069.5n 0
+                       1070.5n {vdd} 1219.5n {vdd} 1220.5n 0 1269.5n 0 1270.5n {vdd} 1419.5n {vdd}
+                       1420.5n 0 1469.5n 0 1470.5n {vdd})
vrdrb    rdr_b   0  pwl(0 {vdd} 869.5n {vdd} 870.5n 0 1019.5n 0 1020.5n {vdd} 1069.5n {vdd}
+                       1070.5n 0 1219.5n 0 1220.5n {vdd} 1269.5n {vdd} 1270.5n 0 1419.5n 0
+                       1420.5n {vdd} 1469.5n {vdd} 1470.5n 0)

* ---------------------------------------------------------------------------
* Bank
* ---------------------------------------------------------------------------

xdut     amp  vref  bus  refbus
+        trk0  trk0_b  trk1  trk1_b  trk2  trk2_b  trk3  trk3_b  trkr  trkr_b
+        rd0  rd0_b  rd1  rd1_b  rd2  rd2_b  rd3  rd3_b  rdr  rdr_b  rst  rst_b
+        vdd  0  sh_bank

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set num_threads=1
save bus refbus
tran 0.1n 1618n
let difference = v(bus) - v(refbus)
meas tran pedestal0 find difference at=1015n
meas tran pedestal1 find difference at=1215n
meas tran pedestal2 find difference at=1415n
meas tran pedestal3 find difference at=1615n
let mean = (pedestal0 + pedestal1 + pedestal2 + pedestal3) / 4
let spread = sqrt(((pedestal0 - mean)^2 + (pedestal1 - mean)^2 + (pedestal2 - mean)^2 + (pedestal3 - mean)^2) / 3)
let pedestal0_mv = 1e3 * pedestal0
let pedestal1_mv = 1e3 * pedestal1
let pedestal2_mv = 1e3 * pedestal2
let pedestal3_mv = 1e3 * pedestal3
let spread_uv = 1e6 * spread
print pedestal0_mv pedestal1_mv pedestal2_mv pedestal3_mv spread_uv
.endc

.end
