# ---------------------------------------------------------------------------
# leakage.tcl   amplitude error with 5 nA of sensor leakage
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct

set period $lull::channel::period
set leak   5e-9

# same-corner shaper and pedestals at this leakage
set taus [dict get [lull::channel::pulse tau leak $leak] taus]
set idle [lull::channel::acquire pedestal charge 0 leak $leak]
set pedestals [dict get $idle samples]

proc amplitude {charge phase} {
    global taus pedestals period leak
    set run [lull::channel::acquire q${charge}_p$phase charge $charge phase $phase leak $leak]
    dict get [lull::reconstruct::pulse [dict get $run samples] $pedestals $taus $period] amplitude
}

# gain fitted at 4 fC, phases 1 and 5
set gain [expr {([amplitude 4 1] + [amplitude 4 5]) / 8.0}]
lull::sim::figure gain_mv_fc [expr {1e3 * $gain}]

# 0.5 and 10 fC at phases 1 and 5
set errors {}
foreach phase {1 5} {
    foreach charge {0.5 10} {
        set error [expr {[amplitude $charge $phase] / ($charge * $gain) - 1}]
        lappend errors [expr {abs($error)}]
        set label [string map {. p} $charge]
        lull::sim::figure amplitude_error_q${label}_p${phase}_pct [expr {100 * $error}]
    }
}
foreach k {0 1 2 3} pedestal $pedestals {
    lull::sim::figure pedestal${k}_mv [expr {1e3 * $pedestal}]
}
lull::sim::figure amplifier_idle_v [lindex [dict get $idle amplifier] 0]
lull::sim::figure amplitude_error_pct [expr {100 * [lull::reconstruct::worst $errors]}]
lull::sim::summary
