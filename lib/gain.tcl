# ---------------------------------------------------------------------------
# gain.tcl   datasheet conversion gain of the channel
# ---------------------------------------------------------------------------

namespace eval lull::gain {
    # Held-peak gain at the typical corner in V/fC, OUTP - OUTN for a pulse
    # peak reconstructed from the four samples, with the extracted bank. It
    # is the gain fitted at 4 fC by the reconstruct bench at typical.
    variable nominal 0.0672
}

package provide lull::gain 1.0
