# ---------------------------------------------------------------------------
# tau.tcl   peaking time and pulse shape of the front end
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::shape

set run [lull::channel::pulse tau]
set hit [dict get $run hit]
set fit [dict get $run fit]
lull::sim::figure tau_ns [expr {1e9 * [dict get $run tau]}]
lull::sim::figure gain_mv_fc [expr {1e3 * [dict get $run gain]}]

# two-pole pulse fitted to the amplifier output over 8 us
lull::sim::figure slow_ns [expr {1e9 * [dict get $fit slow]}]
lull::sim::figure fast_ns [expr {1e9 * [dict get $fit fast]}]
lull::sim::figure latency_ns [expr {1e9 * [dict get $fit latency]}]
lull::sim::figure fit_rms_pct [expr {100 * [dict get $fit rms]}]
set output [lull::shape::read_wave [dict get $run output]]
set shape [lull::shape::fit_residue $output $hit $fit]
lull::sim::figure residue_pct [expr {100 * abs([dict get $shape residue])}]
lull::sim::figure residue_signed_pct [expr {100 * [dict get $shape residue]}]
lull::sim::figure tail_pct [expr {100 * [dict get $shape tail]}]
lull::sim::figure late_pct [expr {100 * [dict get $shape late]}]

# shaper and amplifier outputs against the CR-RC pulse of the peaking time
set tau [dict get $run tau]
set shaper [lull::shape::residue [lull::shape::read_wave [dict get $run shaper]] $hit $tau]
lull::sim::figure crrc_residue_pct [expr {100 * abs([dict get $shaper residue])}]
lull::sim::figure lag_ns [expr {1e9 * [dict get $shaper lag]}]
set amplifier [lull::shape::residue $output $hit $tau]
lull::sim::figure output_crrc_residue_pct [expr {100 * abs([dict get $amplifier residue])}]
lull::sim::figure output_lag_ns [expr {1e9 * [dict get $amplifier lag]}]
lull::sim::summary
