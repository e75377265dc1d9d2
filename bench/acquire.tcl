# ---------------------------------------------------------------------------
# acquire.tcl   one 4 fC acquisition through the whole channel
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct
package require lull::gain

set phase 3

# same-corner shaper and pedestals
set shape [lull::channel::pulse tau]
set taus [dict get $shape taus]
set latency [dict get $shape latency]
set idle [lull::channel::acquire pedestal charge 0 then {{charge 0}}]
set pedestals [dict get $idle samples]

# Two idle acquisitions in a row from the start state that every bench
# takes must give the same pedestals, or that state is not steady.
set second [dict get [lindex [dict get $idle later] 0] samples]
set moves [lmap first $pedestals next $second {expr {abs($next - $first)}}]

# hit
set run [lull::channel::acquire hit charge 4 phase $phase]
set samples [dict get $run samples]
set result [lull::reconstruct::pulse $samples $pedestals $taus $lull::channel::period \
    -latency $latency]
set arrival [expr {[lull::channel::sample_time 1] + [dict get $result time]}]

foreach k {0 1 2 3} sample $samples pedestal $pedestals {
    lull::sim::figure sample${k}_mv [expr {1e3 * ($sample - $pedestal)}]
}
lull::sim::figure tau_ns [expr {1e9 * [dict get $shape tau]}]
lull::sim::figure slow_ns [expr {1e9 * [lindex $taus 0]}]
lull::sim::figure fast_ns [expr {1e9 * [lindex $taus 1]}]
lull::sim::figure latency_ns [expr {1e9 * $latency}]
lull::sim::figure amplitude_mv [expr {1e3 * [dict get $result amplitude]}]
lull::sim::figure charge_fc [expr {[dict get $result amplitude] / $lull::gain::nominal}]
lull::sim::figure time_error_ns [expr {1e9 * ($arrival - [lull::channel::hit_time $phase])}]
foreach k {0 1 2 3} first $pedestals next $second {
    lull::sim::figure pedestal${k}_mv [expr {1e3 * $first}]
    lull::sim::figure pedestal${k}_next_mv [expr {1e3 * $next}]
}
lull::sim::figure start_state_mv [expr {1e3 * [lull::reconstruct::worst $moves]}]
lull::sim::figure power_mw [expr {1e3 * [dict get $run power]}]
lull::sim::summary
