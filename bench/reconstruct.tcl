# ---------------------------------------------------------------------------
# reconstruct.tcl   amplitude and arrival-time error over charge and phase
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct
package require lull::gain

set period $lull::channel::period

# same-corner shaper and pedestals
set tau [dict get [lull::channel::tau tau] tau]
set idle [lull::channel::acquire pedestal charge 0]
set pedestals [dict get $idle samples]
set ladder [dict create]

# largest pedestal-subtracted sample of a run
proc largest {samples} {
    global pedestals
    tcl::mathfunc::max {*}[lmap sample $samples pedestal $pedestals {expr {$sample - $pedestal}}]
}

# One run of a hit, returned with its reconstruction under "result".
# Options go to lull::channel::acquire.
proc hit {charge phase args} {
    global tau pedestals period
    set run [lull::channel::acquire q${charge}_p$phase charge $charge phase $phase {*}$args]
    dict set run result [lull::reconstruct::pulse [dict get $run samples] $pedestals $tau $period]
    return $run
}

# arrival time, 4 fC at eight phases
set squares 0.0
set amplitudes [dict create]
foreach phase {0 1 2 3 4 5 6 7} {
    set result [dict get [hit 4 $phase] result]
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
        # The 10 fC run at phase 1 goes on into the acquisition after it,
        # which takes 0.5 fC for the pile-up below.
        set then [expr {$charge == 10 && $phase == 1 ? {{charge 0.5 phase 1}} : {}}]
        set run [hit $charge $phase then $then]
        if {$then ne ""} {
            set pileup [lindex [dict get $run later] 0]
        }
        set amplitude [dict get $run result amplitude]
        set error [expr {$amplitude / ($charge * $gain) - 1}]
        lappend errors [expr {abs($error)}]
        set label [string map {. p} $charge]
        lull::sim::figure amplitude_error_q${label}_p${phase}_pct [expr {100 * $error}]
        dict set ladder $charge,$phase [list $error [largest [dict get $run samples]]]
    }
}
lull::sim::figure amplitude_error_pct [expr {100 * [lull::reconstruct::worst $errors]}]

# Linear range at phase 1, from 10 fC up. The largest held sample at the
# range's end is the limit beyond which the reconstruction flags a sample.
set charges {10 14 20}
foreach charge [lrange $charges 1 end] {
    set run [hit $charge 1]
    set amplitude [dict get $run result amplitude]
    dict set ladder $charge,1 [list [expr {$amplitude / ($charge * $gain) - 1}] [largest [dict get $run samples]]]
    lull::sim::figure amplitude_error_q${charge}_p1_pct [expr {100 * [lindex [dict get $ladder $charge,1] 0]}]
}
set range [lull::gain::linear_range $charges \
    [lmap charge $charges {lindex [dict get $ladder $charge,1] 0}] \
    [lmap charge $charges {lindex [dict get $ladder $charge,1] 1}] 0.03]
lull::sim::figure linear_range_fc [dict get $range charge]
lull::sim::figure linear_range_mv [expr {1e3 * [dict get $range level]}]
lull::sim::figure linear_range_bounded [dict get $range bounded]

# Pile-up: 0.5 fC in the acquisition right after 10 fC, both at phase 1,
# the second START taken at E9 with no reset in between.
set result [lull::reconstruct::pulse [dict get $pileup samples] $pedestals $tau $period]
set error [expr {[dict get $result amplitude] / (0.5 * $gain) - 1}]
lull::sim::figure pileup_error_pct [expr {100 * $error}]
lull::sim::figure pileup_pct [expr {100 * abs($error)}]
lull::sim::figure pileup_time_error_ns [expr {1e9 * ([lull::channel::sample_time 1]
    + [dict get $result time] - [lull::channel::hit_time 1])}]
lull::sim::figure pileup_tail_mv [expr {1e3 * ([lindex [dict get $pileup amplifier] 0]
    - [lindex [dict get $idle amplifier] 0])}]
lull::sim::summary
