* ---------------------------------------------------------------------------
* csa.spice   folded-cascode charge amplifier with shielded feedback
* ---------------------------------------------------------------------------

.subckt csa in out vref tp tp_b fast_b vtph vtpl ib vdd vss
xcore    in  in  out  vref  tp  tp_b  fast_b  vtph  vtpl  ib  vdd  vss  csa_core
.ends csa

* ---------------------------------------------------------------------------
* Core with the input gate on its own pin
* ---------------------------------------------------------------------------

* The gate pin lets the loop testbench open the loop between the feedback
* network (in) and the input device. The csa block ties both to in.
.subckt csa_core in gate out vref tp tp_b fast_b vtph vtpl ib vdd vss

* ---------------------------------------------------------------------------
* Bias from the 10 uA sunk at ib
* ---------------------------------------------------------------------------

* reference diode
xmpb     ib     ib     vdd    vdd    sg13_hv_pmos  w=8u    l=1u   ng=1

* NMOS reference, self-biased cascode (nc = nb + 10 uA x 40k)
xmpn     nc     ib     vdd    vdd    sg13_hv_pmos  w=8u    l=1u   ng=1
xrnc     nc     nb     vss           rppd          w=0.5u  l=77u
xmncb    nb     nc     nm     vss    sg13_hv_nmos  w=6u    l=2u   ng=1
xmnb     nm     nb     vss    vss    sg13_hv_nmos  w=6u    l=2u   ng=1

* PMOS cascode gate (pc = vdd - Vsg - 5 uA x 90k)
* xmpd runs at the current density of xmp2, so xmp1 keeps about 0.45 V less
* the body effect of xmp2, 0.3 V or more at every corner.
xmpd     pd     pd     vdd    vdd    sg13_hv_pmos  w=4u    l=0.5u ng=1
xrpc     pd     pc     vss           rppd          w=0.5u  l=175u
xmnpc    pc     nc     npc    vss    sg13_hv_nmos  w=3u    l=2u   ng=1
xmnp     npc    nb     vss    vss    sg13_hv_nmos  w=3u    l=2u   ng=1

* Decouple the bias lines. Without these the output step kicks pc and nc
* through the cascode overlaps, and their recovery shows as a 20 ns droop.
xcdpc    vdd    pc                   cap_cmim      w=18.3u l=18.3u
xcdnc    nc     vss                  cap_cmim      w=18.3u l=18.3u
xcdnb    nb     vss                  cap_cmim      w=18.3u l=18.3u

* ---------------------------------------------------------------------------
* Folded cascode
* ---------------------------------------------------------------------------

* input device, 200 uA, copied at 1/20 by the VREF replica
xm1      fold   gate   vss    vss    sg13_hv_nmos  w=40u   l=1u   ng=8

* folding source 225 uA, wide for 0.22 V saturation voltage
xmp1     fold   ibf    vdd    vdd    sg13_hv_pmos  w=180u  l=1u   ng=18

* Gate filter of the folding source. The source copies ib at 22.5 times, so
* without it the noise of the bias chain came to 160 e of the 272 e at
* slow_cold and 85 C. The corner is near 2 kHz. The resistor's own noise
* reaches the gate as sqrt(4kT/R)/(2 pi f C), under 3 nV/rtHz in the shaping
* band. Its 75 us time constant is shorted while RST_N is low, so the
* source follows the supply ramp of a power-up. The short opens with the
* Cf reset, after the bias has caught up with the end of the ramp.
xrfb     ib     ibf    vdd           rhigh         w=0.5u  l=3380u
xcfb     ibf    vdd                  cap_cmim      w=70.7u l=70.7u
xmfb     ibf    late_b ib     vdd    sg13_hv_pmos  w=1u    l=0.45u ng=1

* cascode branch 25 uA
xmp2     o1     pc     fold   vdd    sg13_hv_pmos  w=20u   l=0.5u ng=4
xmn4     o1     nc     n3     vss    sg13_hv_nmos  w=15u   l=2u   ng=2
xmn3     n3     nb     vss    vss    sg13_hv_nmos  w=15u   l=2u   ng=2

* dominant pole, unity loop gain near 40 MHz
xcc      o1     vss                  cap_cmim      w=8u    l=8u

* ---------------------------------------------------------------------------
* Output follower
* ---------------------------------------------------------------------------

* The follower sits in an isolated p-well tied to out. Without body effect
* its Vgs is about 0.2 V lower, which keeps o1 under the PMOS cascode at
* slow_cold with 10 fC on the output.
xmf      vdd    o1     out    out    sg13_hv_nmos  w=20u   l=0.5u ng=4
xisof    out    vdd    vss           isolbox       w=14u   l=16u

* sink 60 uA, cascoded to keep the output step off nb
xmn6     out    nc     n5     vss    sg13_hv_nmos  w=36u   l=2u   ng=4
xmn5     n5     nb     vss    vss    sg13_hv_nmos  w=36u   l=2u   ng=4

* ---------------------------------------------------------------------------
* Feedback
* ---------------------------------------------------------------------------

xcf      out    in                   cap_cmim      w=3.6u  l=3.6u

* Rf, 16 segments of 3.125 MOhm, each over its own shield
xrf0     in     f1     sh0           rhigh         w=0.5u  l=965u
xrf1     f1     f2     sh1           rhigh         w=0.5u  l=965u
xrf2     f2     f3     sh2           rhigh         w=0.5u  l=965u
xrf3     f3     f4     sh3           rhigh         w=0.5u  l=965u
xrf4     f4     f5     sh4           rhigh         w=0.5u  l=965u
xrf5     f5     f6     sh5           rhigh         w=0.5u  l=965u
xrf6     f6     f7     sh6           rhigh         w=0.5u  l=965u
xrf7     f7     f8     sh7           rhigh         w=0.5u  l=965u
xrf8     f8     f9     sh8           rhigh         w=0.5u  l=965u
xrf9     f9     f10    sh9           rhigh         w=0.5u  l=965u
xrf10    f10    f11    sh10          rhigh         w=0.5u  l=965u
xrf11    f11    f12    sh11          rhigh         w=0.5u  l=965u
xrf12    f12    f13    sh12          rhigh         w=0.5u  l=965u
xrf13    f13    f14    sh13          rhigh         w=0.5u  l=965u
xrf14    f14    f15    sh14          rhigh         w=0.5u  l=965u
xrf15    f15    out    sh15          rhigh         w=0.5u  l=965u

* Shield divider, tap j at (2j+1)/32 of out - vref. The ladder is 12.8k in
* all, so a tap lags the output by about 2.5 ns while vref takes under 45 uA
* at 10 fC. The vref impedance enters the response through the first shield.
xrd0     vref   sh0    vss           rppd          w=2u    l=2.83u
xrd1     sh0    sh1    vss           rppd          w=2u    l=5.92u
xrd2     sh1    sh2    vss           rppd          w=2u    l=5.92u
xrd3     sh2    sh3    vss           rppd          w=2u    l=5.92u
xrd4     sh3    sh4    vss           rppd          w=2u    l=5.92u
xrd5     sh4    sh5    vss           rppd          w=2u    l=5.92u
xrd6     sh5    sh6    vss           rppd          w=2u    l=5.92u
xrd7     sh6    sh7    vss           rppd          w=2u    l=5.92u
xrd8     sh7    sh8    vss           rppd          w=2u    l=5.92u
xrd9     sh8    sh9    vss           rppd          w=2u    l=5.92u
xrd10    sh9    sh10   vss           rppd          w=2u    l=5.92u
xrd11    sh10   sh11   vss           rppd          w=2u    l=5.92u
xrd12    sh11   sh12   vss           rppd          w=2u    l=5.92u
xrd13    sh12   sh13   vss           rppd          w=2u    l=5.92u
xrd14    sh13   sh14   vss           rppd          w=2u    l=5.92u
xrd15    sh14   sh15   vss           rppd          w=2u    l=5.92u
xrd16    sh15   out    vss           rppd          w=2u    l=2.83u

* Shield wells to substrate, an estimate. One well of 34 x 36 um holds a
* 965 um meander at 1 um pitch. With the kit's zero-bias well junction
* figures, 1224 um2 x 0.07 fF/um2 plus 140 um x 0.47 fF/um is about 150 fF.
cw0      sh0    vss    150f
cw1      sh1    vss    150f
cw2      sh2    vss    150f
cw3      sh3    vss    150f
cw4      sh4    vss    150f
cw5      sh5    vss    150f
cw6      sh6    vss    150f
cw7      sh7    vss    150f
cw8      sh8    vss    150f
cw9      sh9    vss    150f
cw10     sh10   vss    150f
cw11     sh11   vss    150f
cw12     sh12   vss    150f
cw13     sh13   vss    150f
cw14     sh14   vss    150f
cw15     sh15   vss    150f

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------

* While RST_N is low the input is tied to VREF, Cf is shorted and every
* segment of the line is shorted, so the input, the output and the whole
* line follow one potential through a supply ramp. At release the tie opens
* first, with the fast edge of rst, and the loop takes the input to its own
* balance point. Cf and the line are released 0.6 to 1.4 us later, on the
* fall of late. Released the other way round, the input's offset from VREF
* would charge Cf.

* Arming. arm rises through 2.5 MOhm into 0.3 pF while RST_N is low and
* falls at once when RST_N rises, so the CSA is reset only after 0.4 to
* 1.1 us of RST_N low. A shorter pulse resets the logic alone. Reset by
* every pulse, the CSA lost the sensor leakage's drop across Rf (50 mV at
* 1 nA) and needed about 5 us to rebuild it.
xmapp    narm   fast_b vdd    vdd    sg13_hv_pmos  w=1u    l=0.45u ng=1
xrarm    narm   arm    vss           rhigh         w=0.5u  l=920u
xcarm    arm    vss                  cap_cmim      w=14u   l=14u
xmapn    arm    fast_b vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u ng=1

* sharp edges, long devices against through current on the slow input
xmabn    arm_b  arm    vss    vss    sg13_hv_nmos  w=0.5u  l=2u    ng=1
xmabp    arm_b  arm    vdd    vdd    sg13_hv_pmos  w=1u    l=2u    ng=1
xmrsn    rst    arm_b  vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u ng=1
xmrsp    rst    arm_b  vdd    vdd    sg13_hv_pmos  w=1u    l=0.45u ng=1

* Slow release for the Cf short, the line and the folding-source filter.
* late rises at once with rst and falls through 2.5 MOhm into 0.3 pF.
xmltp    late   arm_b  vdd    vdd    sg13_hv_pmos  w=1u    l=0.45u ng=1
xmltn    nlate  arm_b  vss    vss    sg13_hv_nmos  w=0.5u  l=0.45u ng=1
xrlt     late   nlate  vss           rhigh         w=0.5u  l=920u
xclt     late   vss                  cap_cmim      w=14u   l=14u

* late_b, long devices as above
xmlbn    late_b late   vss    vss    sg13_hv_nmos  w=0.5u  l=2u    ng=1
xmlbp    late_b late   vdd    vdd    sg13_hv_pmos  w=1u    l=2u    ng=1

* Input tie and Cf short, each a small switch at the input and 2 MOhm of
* rhigh beyond it. Both are weak so that the loop, not the tie, sets the
* input while both are closed, and the output then stays within the input's
* offset from VREF. A short of low resistance left the loop ringing once
* the tie had opened, because the input's 0.35 pF then sat behind it.
xmtie    in     rst    ntie   vss    sg13_hv_nmos  w=0.3u  l=0.45u ng=1
xrtie    ntie   vref   vss           rhigh         w=0.5u  l=740u

* The short's gate falls slowly, so little of its channel charge is left
* on the input.
xmcfr    in     late   ncfr   vss    sg13_hv_nmos  w=0.3u  l=0.45u ng=1
xrcfr    ncfr   out    vss           rhigh         w=0.5u  l=740u

* Line shorts, one across each segment in that segment's own well, so that
* its junctions follow the shield as the line does. The line then starts
* at the input's potential with its shields on their taps, which is its
* final state. Ties from each junction to its shield tap left the line at
* the shield potential instead, off by the input's offset from VREF (about
* 6 mV), and the tail took 15 to 21 us at typical. 0.3/0.45 gives about
* 100 kOhm at 0.9 V, so the line settles within 0.3 us.
xmls0    in     late_b f1     sh0    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls1    f1     late_b f2     sh1    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls2    f2     late_b f3     sh2    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls3    f3     late_b f4     sh3    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls4    f4     late_b f5     sh4    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls5    f5     late_b f6     sh5    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls6    f6     late_b f7     sh6    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls7    f7     late_b f8     sh7    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls8    f8     late_b f9     sh8    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls9    f9     late_b f10    sh9    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls10   f10    late_b f11    sh10   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls11   f11    late_b f12    sh11   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls12   f12    late_b f13    sh12   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls13   f13    late_b f14    sh13   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls14   f14    late_b f15    sh14   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmls15   f15    late_b out    sh15   sg13_hv_pmos  w=0.3u  l=0.45u ng=1

* Dummies take back the charge that the shorts' channels and gate overlaps
* leave on the line when they open. Without them it returned through the
* line and held the amplifier output off for 28 us at typical. Each inner
* junction has the charge of one short, the input half of one.
xmld0    in     late   in     sh0    sg13_hv_pmos  w=0.15u l=0.45u ng=1
xmld1    f1     late   f1     sh1    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld2    f2     late   f2     sh2    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld3    f3     late   f3     sh3    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld4    f4     late   f4     sh4    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld5    f5     late   f5     sh5    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld6    f6     late   f6     sh6    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld7    f7     late   f7     sh7    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld8    f8     late   f8     sh8    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld9    f9     late   f9     sh9    sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld10   f10    late   f10    sh10   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld11   f11    late   f11    sh11   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld12   f12    late   f12    sh12   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld13   f13    late   f13    sh13   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld14   f14    late   f14    sh14   sg13_hv_pmos  w=0.3u  l=0.45u ng=1
xmld15   f15    late   f15    sh15   sg13_hv_pmos  w=0.3u  l=0.45u ng=1

* ---------------------------------------------------------------------------
* Test injection
* ---------------------------------------------------------------------------

xcinj    injp   in                   cap_cmim      w=2.53u l=2.53u

* tp low: injp to vtph
xsh_n    injp   tp_b   vtph   vss    sg13_hv_nmos  w=1u    l=0.45u ng=1
xsh_p    injp   tp     vtph   vdd    sg13_hv_pmos  w=2u    l=0.45u ng=1

* tp high: injp to vtpl
xsl_n    injp   tp     vtpl   vss    sg13_hv_nmos  w=1u    l=0.45u ng=1
xsl_p    injp   tp_b   vtpl   vdd    sg13_hv_pmos  w=2u    l=0.45u ng=1

.ends csa_core
