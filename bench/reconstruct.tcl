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
set taken {}

# largest pedestal-subtracted sample of a run
proc largest {samples} {
    global pedestals
    tcl::mathfunc::max {*}[lmap sample $samples pedestal $pedestals {expr {$sample - $pedestal}}]
}

# One run of a hit, returned with its reconstruction under "result".
# Options go to lull::channel::acquire. Every acquisition of the run is kept
# with its charge and phase, in the order taken, for the overflow flags.
proc hit {charge phase args} {
    global tau pedestals period taken
    set run [lull::channel::acquire q${charge}_p$phase charge $charge phase $phase {*}$args]
    dict set run result [lull::reconstruct::pulse [dict get $run samples] $pedestals $tau $period]
    set acquisitions [list [list $charge $phase [dict get $run samples]]]
    foreach later [dict get [dict merge {then {}} $args] then] values [dict get $run later] {
        set later [dict merge {charge 0 phase 3} $later]
        lappend acquisitions [list [dict get $later charge] [dict get $later phase] [dict get $values samples]]
    }
    lappend taken $acquisitions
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

# Linear range at phases 1 and 5, from 10 fC up. The 20 fC run at phase 1
# goes on into 0.5 fC, so that the acquisition after a clipped one is judged.
set charges {10 14 20}
set ranges [dict create]
foreach phase {1 5} {
    foreach charge [lrange $charges 1 end] {
        set then [expr {$charge == 20 && $phase == 1 ? {{charge 0.5 phase 1}} : {}}]
        set run [hit $charge $phase then $then]
        set amplitude [dict get $run result amplitude]
        dict set ladder $charge,$phase [list [expr {$amplitude / ($charge * $gain) - 1}] [largest [dict get $run samples]]]
        lull::sim::figure amplitude_error_q${charge}_p${phase}_pct [expr {100 * [lindex [dict get $ladder $charge,$phase] 0]}]
    }
    set range [lull::gain::linear_range $charges \
        [lmap charge $charges {lindex [dict get $ladder $charge,$phase] 0}] \
        [lmap charge $charges {lindex [dict get $ladder $charge,$phase] 1}] 0.03]
    dict set ranges $phase $range
    lull::sim::figure linear_range_p${phase}_fc [dict get $range charge]
    lull::sim::figure linear_range_p${phase}_mv [expr {1e3 * [dict get $range level]}]
    lull::sim::figure linear_range_p${phase}_bounded [dict get $range bounded]
}

# The channel's range is the smaller of the two phases' and the flag's
# limit the larger of their levels. The largest held sample sits nearer the
# pulse's peak at one phase than at the other (phase 5 at slow_cold and
# typical, phase 1 at fast_hot), so the smaller level would flag good hits
# at that phase. The flag row below counts a clipped hit that passes under
# the limit.
set range [lull::gain::common_range [dict values $ranges]]
set limit [dict get $range level]
lull::sim::figure linear_range_fc [dict get $range charge]
lull::sim::figure linear_range_mv [expr {1e3 * $limit}]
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

# Overflow flags of every acquisition but the idle one that gives the
# pedestals, each run's in the order taken. A phase without a ladder of its
# own is judged against the channel's range.
set expected {}
set found {}
foreach acquisitions $taken {
    set labels {}
    set hits {}
    set bounds {}
    set pairs {}
    foreach acquisition $acquisitions {
        lassign $acquisition charge phase samples
        lappend labels q${charge}_p$phase
        lappend hits $charge
        if {[dict exists $ranges $phase]} {
            lappend bounds [dict get $ranges $phase charge]
        } else {
            lappend bounds [dict get $range charge]
        }
        lappend pairs [list $samples $pedestals]
    }
    set wanted [lull::reconstruct::expected_flags $hits $bounds]
    set flags [lmap result [lull::reconstruct::series $pairs $tau $period $limit] {dict get $result flag}]
    lappend expected {*}$wanted
    lappend found {*}$flags
    puts [format "flags %-18s expected %-26s found %s" [join $labels +] \
        [join [lmap flag $wanted {expr {$flag eq "" ? "-" : $flag}}] ,] \
        [join [lmap flag $flags {expr {$flag eq "" ? "-" : $flag}}] ,]]
}
set wrong [lull::reconstruct::wrong_flags $expected $found]
lull::sim::figure flags_expected [llength [lsearch -all -not -exact $expected ""]]
lull::sim::figure flags_found [llength [lsearch -all -not -exact $found ""]]
lull::sim::figure flags_missing [dict get $wrong missing]
lull::sim::figure flags_extra [dict get $wrong extra]
lull::sim::figure flag_errors [expr {[dict get $wrong missing] + [dict get $wrong extra]}]
lull::sim::summary
