# ---------------------------------------------------------------------------
# acquire.tcl   one 4 fC acquisition through the whole channel
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct
package require lull::gain

set phase 3

# same-corner shaper and pedestals
set tau [dict get [lull::channel::tau tau] tau]
set pedestals [dict get [lull::channel::acquire pedestal charge 0] samples]

# hit
set run [lull::channel::acquire hit charge 4 phase $phase]
set samples [dict get $run samples]
set result [lull::reconstruct::pulse $samples $pedestals $tau $lull::channel::period]
set arrival [expr {[lull::channel::sample_time 1] + [dict get $result time]}]

foreach k {0 1 2 3} sample $samples pedestal $pedestals {
    lull::sim::figure sample${k}_mv [expr {1e3 * ($sample - $pedestal)}]
}
lull::sim::figure tau_ns [expr {1e9 * $tau}]
lull::sim::figure amplitude_mv [expr {1e3 * [dict get $result amplitude]}]
lull::sim::figure charge_fc [expr {[dict get $result amplitude] / $lull::gain::nominal}]
lull::sim::figure time_error_ns [expr {1e9 * ($arrival - [lull::channel::hit_time $phase])}]
lull::sim::figure power_mw [expr {1e3 * [dict get $run power]}]
lull::sim::summary
