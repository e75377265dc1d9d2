# ---------------------------------------------------------------------------
# tau.tcl   peaking time and pulse residue of the front end
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::shape

set run [lull::channel::tau tau waves 1]
set hit [dict get $run hit]
set tau [dict get $run tau]
lull::sim::figure tau_ns [expr {1e9 * $tau}]
lull::sim::figure gain_mv_fc [expr {1e3 * [dict get $run gain]}]

# CSA and shaper against the ideal CR-RC pulse over 5 us
set shaper [lull::shape::residue [lull::shape::read_wave [dict get $run shaper]] $hit $tau]
lull::sim::figure residue_pct [expr {100 * abs([dict get $shaper residue])}]
lull::sim::figure tail_pct [expr {100 * [dict get $shaper tail]}]
lull::sim::figure lag_ns [expr {1e9 * [dict get $shaper lag]}]

# amplifier output against the same ideal pulse
set output [lull::shape::residue [lull::shape::read_wave [dict get $run output]] $hit $tau]
lull::sim::figure output_residue_pct [expr {100 * abs([dict get $output residue])}]
lull::sim::figure output_lag_ns [expr {1e9 * [dict get $output lag]}]
lull::sim::summary
