# ---------------------------------------------------------------------------
# settle.tcl   settling time of waveforms against known final levels
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::lull::settle {
    namespace export read_waves settling_time latest
}

# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

# Reads a wrdata file written with wr_singlescale and wr_vecnames: a line of
# names (time first), then one row of numbers a time point. The names must
# be exactly the ones asked for, in order. Returns a dict of name and list,
# with the times under "time".
proc ::lull::settle::read_waves {path names} {
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # wrdata ends every row with a newline, so a missing one means a cut file
    if {[string index $text end] ne "\n"} {
        return -code error -errorcode {LULL SETTLE FORMAT} \
            "$path: empty or truncated (no final newline)"
    }

    set lines [split [string trimright $text \n] \n]
    set header [list time {*}$names]
    if {[string trim [lindex $lines 0]] eq "" \
            || [regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        return -code error -errorcode {LULL SETTLE FORMAT} \
            "$path: first line is not \"$header\""
    }

    set columns [lrepeat [llength $header] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            return -code error -errorcode {LULL SETTLE FORMAT} \
                "$path line $number: expected [llength $header] columns, got \"$line\""
        }
        foreach field $fields {
            if {![IsFinite $field]} {
                return -code error -errorcode {LULL SETTLE FORMAT} \
                    "$path line $number: not a number: \"$field\""
            }
        }
        set last [lindex $columns 0 end]
        if {$last ne "" && [lindex $fields 0] <= $last} {
            return -code error -errorcode {LULL SETTLE FORMAT} \
                "$path line $number: time [lindex $fields 0] does not increase"
        }
        set index 0
        foreach field $fields {
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        return -code error -errorcode {LULL SETTLE FORMAT} \
            "$path: fewer than two time points"
    }

    set waves [dict create]
    foreach name $header column $columns {
        dict set waves $name $column
    }
    return $waves
}

proc ::lull::settle::IsFinite {value} {
    expr {[string is double -strict $value] && ![catch {
        expr {abs(double($value)) < Inf}
    } finite] && $finite}
}

# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------

# Time after start from which the wave stays within tolerance of final. The
# last excursion is found from the end of the run backwards, and its edge is
# interpolated between the two time points around it. Every point up to
# start counts as an excursion, so a wave already within tolerance there
# settles at 0. A wave still outside at the end of the run has no settling
# time.
proc ::lull::settle::settling_time {times values final tolerance start} {
    foreach {name value} [list final $final tolerance $tolerance start $start] {
        if {![IsFinite $value]} {
            return -code error -errorcode {LULL SETTLE VALUE} \
                "$name is not a number: \"$value\""
        }
    }
    if {$tolerance <= 0} {
        return -code error -errorcode {LULL SETTLE VALUE} \
            "tolerance must be positive, not $tolerance"
    }
    set count [llength $times]
    if {$count < 2 || [llength $values] != $count} {
        return -code error -errorcode {LULL SETTLE VALUE} \
            "need two or more times with one value each, got $count and [llength $values]"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        return -code error -errorcode {LULL SETTLE VALUE} \
            "start $start lies outside the run, [lindex $times 0] to [lindex $times end]"
    }

    set index [expr {$count - 1}]
    set excess [expr {abs([lindex $values $index] - $final) - $tolerance}]
    if {$excess > 0} {
        return -code error -errorcode {LULL SETTLE LATE} \
            [format "still %.3g off the final level at the end of the run, %.6g" \
                [expr {[lindex $values $index] - $final}] [lindex $times $index]]
    }

    # last point outside, or at or before start
    while {$index > 0} {
        set after $excess
        incr index -1
        set time [lindex $times $index]
        set excess [expr {abs([lindex $values $index] - $final) - $tolerance}]
        if {$excess > 0 || $time <= $start} {
            break
        }
    }
    set later [lindex $times [expr {$index + 1}]]
    if {$excess > 0} {
        set edge [expr {$time + ($later - $time) * $excess / ($excess - $after)}]
    } else {
        set edge $time
    }
    return [expr {max(0.0, $edge - $start)}]
}

# The name and time of the latest of a dict of settling times.
proc ::lull::settle::latest {times} {
    if {[dict size $times] == 0} {
        return -code error -errorcode {LULL SETTLE VALUE} "no settling time given"
    }
    set worst ""
    dict for {name value} $times {
        if {![IsFinite $value]} {
            return -code error -errorcode {LULL SETTLE VALUE} \
                "settling time of $name is not a number: \"$value\""
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

package provide lull::settle 1.0
