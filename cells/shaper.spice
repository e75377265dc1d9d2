* ---------------------------------------------------------------------------
* shaper.spice   pole-zero CR-RC shaper
* ---------------------------------------------------------------------------

.subckt shaper in out vref vss

* pole-zero CR
* Rpz is rhigh at the width of the Rf line, so Rpz Cd follows Rf Cf over
* every corner and temperature. It is set to 1.25 times the CSA decay, not
* equal to it. The undershoot that this leaves cancels most of the tail of
* the slower loaded pole within the four samples.
xcd      in     x                    cap_cmim      w=67u   l=67u
xrpz     in     x      vss           rhigh         w=0.5u  l=61u
xrd      x      vref   vss           rppd          w=0.5u  l=450u

* RC
* Ri Ci of 400 ns with the CR part above gives a peaking time of 545 ns at
* typical and 412 ns at fast_hot (bench tau).
xri      x      out    vss           rppd          w=0.5u  l=1600u
xci      out    vref                 cap_cmim      w=18.2u l=18.2u

.ends shaper
