# ---------------------------------------------------------------------------
# testmode.tcl   test-pulse time steps fired by the sequencer
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct

set period $lull::channel::period
set tick $lull::channel::tick

# same-corner shaper and pedestals
set shape [lull::channel::pulse tau]
set taus [dict get $shape taus]
set latency [dict get $shape latency]
set pedestals [dict get [lull::channel::acquire pedestal charge 0] samples]

# one acquisition a phase, 4 fC through the injection capacitor
set times {}
foreach phase {0 1 2 3 4 5 6 7} {
    set run [lull::channel::acquire test_p$phase charge 4 phase $phase test 1]
    set result [lull::reconstruct::pulse [dict get $run samples] $pedestals $taus $period \
        -latency $latency]
    lappend times [dict get $result time]
    lull::sim::figure time_p${phase}_ns [expr {1e9 * [dict get $result time]}]
}

# steps between neighbouring phases
set deviations {}
set reversals 0
for {set phase 1} {$phase < 8} {incr phase} {
    set step [expr {[lindex $times $phase] - [lindex $times $phase-1]}]
    lappend deviations [expr {abs($step - $tick)}]
    if {$step <= 0} {
        incr reversals
    }
    lull::sim::figure step_p${phase}_ns [expr {1e9 * $step}]
}
lull::sim::figure step_error_ns [expr {1e9 * [lull::reconstruct::worst $deviations]}]
lull::sim::figure reversals $reversals
lull::sim::summary
