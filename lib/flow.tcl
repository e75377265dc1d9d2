# ---------------------------------------------------------------------------
# flow.tcl   reports of the sequencer's OpenROAD flow
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::lull::flow {
    namespace export timing worst metric route_violations cpu_seconds
}

proc ::lull::flow::Read {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::lull::flow::Fail {message} {
    return -level 2 -code error -errorcode {LULL FLOW FORMAT} $message
}

proc ::lull::flow::IsFinite {value} {
    expr {[string is double -strict $value]
          && ![string match -nocase *nan* $value]
          && ![string match -nocase *inf* $value]}
}

# ---------------------------------------------------------------------------
# Timing of one corner
# ---------------------------------------------------------------------------

# Reads the figures that flow/timing.tcl writes for one corner, as a dict of
# setup_slack_ns and hold_slack_ns. Every line must be there once, for the
# corner asked for. A slack of 1e6 ns or more is OpenSTA's value for no
# constrained path, and a driver without parasitics means the SPEF was not
# read whole: both are refused.
proc ::lull::flow::timing {path corner} {
    set found [dict create]
    set number 0
    foreach line [split [Read $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            Fail "$path line $number: not a figure: \"$line\""
        }
        if {[dict exists $found $name]} {
            Fail "$path line $number: $name given twice"
        }
        dict set found $name $value
    }

    foreach name {corner setup_slack_ns hold_slack_ns unannotated} {
        if {![dict exists $found $name]} {
            Fail "$path: no $name"
        }
    }
    if {[dict get $found corner] ne $corner} {
        Fail "$path: corner [dict get $found corner], not $corner"
    }
    set unannotated [dict get $found unannotated]
    if {![string is digit -strict $unannotated]} {
        Fail "$path: unannotated is not a count: \"$unannotated\""
    }
    if {$unannotated > 0} {
        Fail "$path: $unannotated drivers have no parasitics"
    }

    set result [dict create]
    foreach name {setup_slack_ns hold_slack_ns} {
        set value [dict get $found $name]
        if {![IsFinite $value]} {
            Fail "$path: $name is not a number: \"$value\""
        }
        if {abs($value) >= 1e6} {
            Fail "$path: $name of $value means no constrained path"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# The least setup and hold slack over a dict of corner and timing dict.
proc ::lull::flow::worst {corners} {
    if {[dict size $corners] == 0} {
        Fail "no corner given"
    }
    set result [dict create]
    dict for {corner figures} $corners {
        foreach name {setup_slack_ns hold_slack_ns} {
            set value [dict get $figures $name]
            if {![dict exists $result $name] || $value < [dict get $result $name]} {
                dict set result $name $value
            }
        }
    }
    return $result
}

# ---------------------------------------------------------------------------
# Flow metrics
# ---------------------------------------------------------------------------

# One number of a metrics file that the flow writes in JSON. The key must
# stand exactly once, with a plain number.
proc ::lull::flow::metric {path key} {
    set pattern [format {"%s"\s*:\s*("[^"]*"|[-+\w.]+)} $key]
    set matches [regexp -all -inline -- $pattern [Read $path]]
    if {[llength $matches] == 0} {
        Fail "$path: no $key"
    }
    if {[llength $matches] > 2} {
        Fail "$path: $key given twice"
    }
    set value [lindex $matches 1]
    if {![IsFinite $value]} {
        Fail "$path: $key is not a number: $value"
    }
    return $value
}

# Violations left after the detailed router's last iteration, not those of
# any one iteration.
proc ::lull::flow::route_violations {path} {
    set value [metric $path detailedroute__route__drc_errors]
    if {![string is digit -strict $value]} {
        Fail "$path: route violations are not a count: $value"
    }
    return [scan $value %d]
}

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

# User and system time of the children from the output of the shell's
# times: two lines of two times each, the children's second.
proc ::lull::flow::cpu_seconds {path} {
    set lines [split [string trim [Read $path]] \n]
    set time {(\d+)m(\d+(?:\.\d+)?)s}
    if {[llength $lines] != 2
            || ![regexp "^$time $time\$" [string trim [lindex $lines 1]] -> \
                     user_minutes user_seconds system_minutes system_seconds]} {
        Fail "$path: not the output of times"
    }
    set minutes [expr {[scan $user_minutes %d] + [scan $system_minutes %d]}]
    expr {60 * $minutes + [scan $user_seconds %f] + [scan $system_seconds %f]}
}

package provide lull::flow 1.0
