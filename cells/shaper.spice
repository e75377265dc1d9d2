* ---------------------------------------------------------------------------
* shaper.spice   pole-zero CR-RC shaper
* ---------------------------------------------------------------------------

.subckt shaper in out vref vss

* pole-zero CR
* Rpz is rhigh at the width of the Rf line, so Rpz Cd follows the CSA's
* decay over every corner and temperature. It equals the decay (1.08 us at
* typical), because any excess leaves a second tail of opposite sign that
* the reconstruction's two-pole pulse cannot follow.
xcd      in     x                    cap_cmim      w=67u   l=67u
xrpz     in     x      vss           rhigh         w=0.5u  l=49.5u
xrd      x      vref   vss           rppd          w=0.5u  l=450u

* RC
* The two sections interact, so the loaded poles stay unequal (about 0.8
* and 0.4 us). Ri sets the peaking time at 544 ns at typical and 412 ns at
* fast_hot (bench tau).
xri      x      out    vss           rppd          w=0.5u  l=1550u
xci      out    vref                 cap_cmim      w=18.2u l=18.2u

.ends shaper
