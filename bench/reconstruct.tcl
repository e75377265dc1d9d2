# ---------------------------------------------------------------------------
# reconstruct.tcl   amplitude and arrival-time error over charge and phase
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct

set period $lull::channel::period

# same-corner shaper and pedestals
set tau [dict get [lull::channel::tau tau] tau]
set pedestals [dict get [lull::channel::acquire pedestal charge 0] samples]

proc hit {charge phase} {
    global tau pedestals period
    set run [lull::channel::acquire q${charge}_p$phase charge $charge phase $phase]
    lull::reconstruct::pulse [dict get $run samples] $pedestals $tau $period
}

# arrival time, 4 fC at eight phases
set squares 0.0
set amplitudes [dict create]
foreach phase {0 1 2 3 4 5 6 7} {
    set result [hit 4 $phase]
    set error [expr {[lull::channel::sample_time 1] + [dict get $result time]
                     - [lull::channel::hit_time $phase]}]
    set squares [expr {$squares + $error * $error}]
    dict set amplitudes 4,$phase [dict get $result amplitude]
    lull::sim::figure time_error_p${phase}_ns [expr {1e9 * $error}]
}
lull::sim::figure time_rms_ns [expr {1e9 * sqrt($squares / 8)}]

# gain fitted at 4 fC, phases 1 and 5
set gain [expr {([dict get $amplitudes 4,1] + [dict get $amplitudes 4,5]) / 8.0}]
lull::sim::figure gain_mv_fc [expr {1e3 * $gain}]

# amplitude error, 0.5 to 10 fC at phases 1 and 5
set errors {}
foreach phase {1 5} {
    lappend errors [expr {abs([dict get $amplitudes 4,$phase] / (4 * $gain) - 1)}]
    foreach charge {0.5 1 2 5 10} {
        set amplitude [dict get [hit $charge $phase] amplitude]
        set error [expr {$amplitude / ($charge * $gain) - 1}]
        lappend errors [expr {abs($error)}]
        set label [string map {. p} $charge]
        lull::sim::figure amplitude_error_q${label}_p${phase}_pct [expr {100 * $error}]
    }
}
lull::sim::figure amplitude_error_pct [expr {100 * [lull::reconstruct::worst $errors]}]
lull::sim::summary
