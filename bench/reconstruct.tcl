# ---------------------------------------------------------------------------
# reconstruct.tcl   amplitude and arrival-time error over charge and phase
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::channel
package require lull::reconstruct
package require lull::gain
package require lull::noise

set period $lull::channel::period

# same-corner pulse and pedestals
set shape [lull::channel::pulse tau]
set taus [dict get $shape taus]
set latency [dict get $shape latency]
set idle [lull::channel::acquire pedestal charge 0]
set pedestals [dict get $idle samples]
lull::sim::figure tau_ns [expr {1e9 * [dict get $shape tau]}]
lull::sim::figure slow_ns [expr {1e9 * [lindex $taus 0]}]
lull::sim::figure fast_ns [expr {1e9 * [lindex $taus 1]}]
lull::sim::figure latency_ns [expr {1e9 * $latency}]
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
    global taus latency pedestals period taken
    set run [lull::channel::acquire q${charge}_p$phase charge $charge phase $phase {*}$args]
    dict set run result [lull::reconstruct::pulse [dict get $run samples] $pedestals $taus \
        $period -latency $latency]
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
set fours [dict create]
foreach phase {0 1 2 3 4 5 6 7} {
    dict set fours $phase [hit 4 $phase]
    set result [dict get $fours $phase result]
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

# 0.5 fC at phase 1 in a later acquisition of a run, against the gain
# fitted at 4 fC, with the tail of the earlier hit at its S0
proc spoiled {label acquisition} {
    global pedestals taus period latency gain idle
    set result [lull::reconstruct::pulse [dict get $acquisition samples] $pedestals $taus \
        $period -latency $latency]
    set error [expr {[dict get $result amplitude] / (0.5 * $gain) - 1}]
    lull::sim::figure ${label}_error_pct [expr {100 * $error}]
    lull::sim::figure ${label}_pct [expr {100 * abs($error)}]
    lull::sim::figure ${label}_time_error_ns [expr {1e9 * ([lull::channel::sample_time 1]
        + [dict get $result time] - [lull::channel::hit_time 1])}]
    lull::sim::figure ${label}_tail_mv [expr {1e3 * ([lindex [dict get $acquisition amplifier] 0]
        - [lindex [dict get $idle amplifier] 0])}]
}

# Pile-up: 0.5 fC in the acquisition right after 10 fC, both at phase 1,
# the second START taken at E9 with no reset in between.
spoiled pileup $pileup

# A 10 fC hit that no acquisition takes, 2.5 us before S0 of the second
# acquisition of a run (at E5, as the readout of the first begins), then
# 0.5 fC at phase 1 in that acquisition.
set second [lull::channel::edge [expr {[lull::channel::start_edge 1] + 1}]]
set stray [expr {$second - 2.5e-6 - [lull::channel::edge 0]}]
set run [lull::channel::acquire unacquired charge 0 stray [list [list 10 $stray]] \
    then {{charge 0.5 phase 1}}]
set unacquired [lindex [dict get $run later] 0]
spoiled pileup_unacquired $unacquired
lappend taken [list [list 10 stray {}] [list 0.5 1 [dict get $unacquired samples]]]

# Noise on the four samples at OUTP - OUTN, for the pile-up flag: the
# same-corner spectrum at amp_out through the path of the flattest S2 of
# the 4 fC runs, with the hold and reference kT/C and the buffer's noise.
set spectra [lull::channel::spectra spectra]
set flattest [lull::noise::flattest [lmap phase {0 1 2 3 4 5 6 7} {
    expr {[lull::channel::sample_time 2] - [lull::channel::hit_time $phase]}
}] [dict get $shape tau]]
set path [lull::noise::path_gain [dict get $fours $flattest] $idle 2]
set referred [lull::noise::refer 1 [dict get $spectra buffer_total] $path]
set lags [lull::noise::covariance [lull::noise::read_spectrum [dict get $spectra spectrum]] $period 4]
set rows [lull::noise::matrix $lags -hold {1e-12 1e-12 1e-12 1e-12} -reference 1e-12 \
    -buffer [dict get $referred buffer] -celsius [lull::sim::setting temp]]
set noise [lmap row $rows {lmap value $row {expr {$value * $path * $path}}}]
lull::sim::figure sample_noise_mv [expr {1e3 * sqrt([lindex $noise 0 0])}]

# Flags of every acquisition but the idle one that gives the pedestals,
# each run's in the order taken. A phase without a ladder of its own is
# judged against the channel's range. A hit that no acquisition took counts
# as an earlier hit of its run and is then dropped from the lists.
set expected {}
set found {}
foreach acquisitions $taken {
    set labels {}
    set hits {}
    set bounds {}
    set pairs {}
    set kept {}
    foreach acquisition $acquisitions {
        lassign $acquisition charge phase samples
        lappend hits $charge
        lappend kept [expr {$phase ne "stray"}]
        if {$phase eq "stray"} {
            lappend bounds $charge
            continue
        }
        lappend labels q${charge}_p$phase
        if {[dict exists $ranges $phase]} {
            lappend bounds [dict get $ranges $phase charge]
        } else {
            lappend bounds [dict get $range charge]
        }
        lappend pairs [list $samples $pedestals]
    }
    set results [lull::reconstruct::series $pairs $taus $period $limit \
        -latency $latency -noise $noise]
    set errors {}
    set index 0
    foreach keep $kept charge $hits {
        set error ""
        if {$keep} {
            set result [lindex $results $index]
            if {[dict exists $result amplitude]} {
                set error [expr {[dict get $result amplitude] / ($charge * $gain) - 1}]
            }
            incr index
        }
        lappend errors $error
    }
    set wanted {}
    foreach flag [lull::reconstruct::expected_flags $hits $bounds $errors] keep $kept {
        if {$keep} {
            lappend wanted $flag
        }
    }
    set flags [lmap result $results {dict get $result flag}]
    lappend expected {*}$wanted
    lappend found {*}$flags
    puts [format "flags %-18s expected %-26s found %s" [join $labels +] \
        [join [lmap flag $wanted {expr {$flag eq "" ? "-" : $flag}}] ,] \
        [join [lmap flag $flags {expr {$flag eq "" ? "-" : $flag}}] ,]]
}
set wrong [lull::reconstruct::wrong_flags $expected $found]
lull::sim::figure flags_expected [llength [lsearch -all -not -regexp $expected {^(|any)$}]]
lull::sim::figure flags_found [llength [lsearch -all -not -exact $found ""]]
lull::sim::figure flags_missing [dict get $wrong missing]
lull::sim::figure flags_extra [dict get $wrong extra]
lull::sim::figure flag_errors [expr {[dict get $wrong missing] + [dict get $wrong extra]}]
lull::sim::summary
