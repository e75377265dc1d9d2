* ---------------------------------------------------------------------------
* level_shifter.spice   1.2 V logic to VDD with true and complement
* ---------------------------------------------------------------------------

.subckt level_shifter in out out_b dvdd vdd vss

* cross-coupled stage
* The kit buffer that drives in is the input stage. It pulls na down through
* the gate of xmla and nb down through the source of xmlb, whose gate is
* tied to dvdd, so both sides switch on the same edge with no inverter.
* xmlb's current returns through the buffer's pull-down and lifts in by
* about 20 mV while nb falls at slow_cold.
* Pull-down W/L 13.3 against 0.375 for the long, narrow pull-ups. At
* slow_cold xmlb, the weaker side, sinks 2.5 times the pull-up's current
* at mid-rail and still pulls nb below mid-rail with its gate 0.2 V lower,
* against a threshold mismatch of 4 mV (one sigma) for its area.
xmla   na     in     vss    vss   sg13_hv_nmos w=6u   l=0.45u ng=2
xmlb   nb     dvdd   in     vss   sg13_hv_nmos w=6u   l=0.45u ng=2
xmpa   na     nb     vdd    vdd   sg13_hv_pmos w=0.3u l=0.8u  ng=1
xmpb   nb     na     vdd    vdd   sg13_hv_pmos w=0.3u l=0.8u  ng=1

* output inverters
* Weak pull-ups put both thresholds low and slow the rising output, so the
* output fed from the falling node turns late and the other one early.
* This lines up out and out_b to within 0.14 ns at the three corners.
xmon   out    na     vss    vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xmop   out    na     vdd    vdd   sg13_hv_pmos w=0.6u l=0.4u  ng=1
xmobn  out_b  nb     vss    vss   sg13_hv_nmos w=2u   l=0.45u ng=1
xmobp  out_b  nb     vdd    vdd   sg13_hv_pmos w=0.6u l=0.4u  ng=1

* Estimated wiring of the latch nodes. Without it they carried only device
* capacitance and ngspice could not follow their flip.
cwna   na     vss    2f
cwnb   nb     vss    2f

.ends level_shifter
