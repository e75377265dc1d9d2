# ---------------------------------------------------------------------------
# gain.tcl   conversion gain and linear range of the channel
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval lull::gain {
    # Held-peak gain at the typical corner in V/fC, OUTP - OUTN for a pulse
    # peak reconstructed from the four samples, with the extracted bank. It
    # is the gain fitted at 4 fC by the reconstruct bench at typical (69.91
    # mV/fC in the CI run of revision e4b0d98).
    variable nominal 0.0699
}

# Linear range from a ladder of charges read against a fitted gain. charges
# rise, errors are the signed relative errors of each, levels the largest
# held sample of each and limit the largest error allowed. Returns a dict:
# charge, the largest charge read within the limit, found by linear
# interpolation of the error between the last charge within it and the
# first beyond it; level, the largest held sample there, interpolated the
# same way; bounded, 1 when every charge of the ladder is within the limit
# and the range is at least the last charge. When the first charge is
# already beyond the limit the range is 0.
proc lull::gain::linear_range {charges errors levels limit} {
    set count [llength $charges]
    if {$count < 2 || [llength $errors] != $count || [llength $levels] != $count} {
        error "a linear range needs two or more charges, each with its error and level"
    }
    foreach value [list {*}$charges {*}$errors {*}$levels $limit] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "linear range input is not a finite number: \"$value\""
        }
    }
    if {$limit <= 0} {
        error "the error limit must be positive, got $limit"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $charges $index] <= [lindex $charges $index-1]} {
            error "the charges of a linear range must rise: $charges"
        }
    }

    if {abs([lindex $errors 0]) > $limit} {
        return [dict create charge 0.0 level 0.0 bounded 0]
    }
    for {set index 1} {$index < $count} {incr index} {
        set error [expr {abs([lindex $errors $index])}]
        if {$error > $limit} {
            set before [expr {abs([lindex $errors $index-1])}]
            set share [expr {($limit - $before) / ($error - $before)}]
            set charge [Between [lindex $charges $index-1] [lindex $charges $index] $share]
            set level [Between [lindex $levels $index-1] [lindex $levels $index] $share]
            return [dict create charge $charge level $level bounded 0]
        }
    }
    dict create charge [lindex $charges end] level [lindex $levels end] bounded 1
}

# Linear range of the channel from that of each phase, a list of dicts as
# linear_range returns them. Returns a dict: charge, the smallest range;
# level, the largest level; bounded, 1 when every phase is bounded. The
# level is the limit of the overflow flag, and no hit of a ladder in range
# lies above it. When the error rises steeply once a sample clips, a
# straight line across the ladder's step ends each phase's range early and
# below its true level, so the largest is also the nearest to it.
proc lull::gain::common_range {ranges} {
    if {[catch {llength $ranges} count] || $count == 0} {
        error "a common range needs the range of one or more phases"
    }
    set charges {}
    set levels {}
    set bounds {}
    foreach range $ranges {
        if {[catch {dict size $range}]
                || ![dict exists $range charge] || ![dict exists $range level]
                || ![dict exists $range bounded]} {
            error "a phase's range needs charge, level and bounded: \"$range\""
        }
        lassign [lmap key {charge level bounded} {dict get $range $key}] charge level bounded
        foreach value [list $charge $level] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "range input is not a finite number: \"$value\""
            }
        }
        if {$bounded ni {0 1}} {
            error "bounded must be 0 or 1, got \"$bounded\""
        }
        lappend charges $charge
        lappend levels $level
        lappend bounds $bounded
    }

    dict create charge [tcl::mathfunc::min {*}$charges] \
        level [tcl::mathfunc::max {*}$levels] \
        bounded [expr {0 ni $bounds}]
}

proc lull::gain::Between {low high share} {
    expr {$low + $share * ($high - $low)}
}

package provide lull::gain 1.0
