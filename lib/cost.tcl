# ---------------------------------------------------------------------------
# cost.tcl   CPU time of each bench of a sign-off run
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval lull::cost {}

# ---------------------------------------------------------------------------
# Logs
# ---------------------------------------------------------------------------

# The cpu_s figure of one bench log, or "" when the log has none. A cpu_s
# line that is not one number of seconds, or a second one, is an error.
proc lull::cost::log_seconds {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set seconds ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*cpu_s\y} $line]} {
            continue
        }
        if {![regexp {^\s*cpu_s\s*=\s*(\S+)\s*$} $line -> value]
                || ![string is double -strict $value]
                || $value != $value || $value < 0 || $value == Inf} {
            error "$path line $number is not a CPU time: $line"
        }
        if {$seconds ne ""} {
            error "$path line $number gives cpu_s a second time"
        }
        set seconds $value
    }
    return $seconds
}

# ---------------------------------------------------------------------------
# Benches of a run
# ---------------------------------------------------------------------------

# A dict of bench name and {points N seconds S}, with S "" for a bench whose
# logs have no cpu_s. Every point folder must hold a command log (command
# benches) or a run log (decks, which ngspice runs directly and which print
# no CPU time). A command bench measured at some points only is an error, so
# its cost is never understated.
proc lull::cost::benches {folder} {
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        error "$folder holds no spec folder of bench runs"
    }
    set found [dict create]
    foreach benchFolder [lsort [glob -nocomplain -types d -directory $spec *]] {
        set points [lsort [glob -nocomplain -types d -directory $benchFolder *]]
        if {[llength $points] == 0} {
            error "$benchFolder holds no run"
        }
        set measured {}
        set unmeasured {}
        foreach point $points {
            set command [file join $point command.log]
            if {[file exists $command]} {
                set seconds [log_seconds $command]
            } elseif {[file exists [file join $point run.log]]} {
                set seconds ""
            } else {
                error "$point holds neither command.log nor run.log"
            }
            if {$seconds eq ""} {
                lappend unmeasured $point
            } else {
                lappend measured $seconds
            }
        }
        if {[llength $measured] > 0 && [llength $unmeasured] > 0} {
            error "[lindex $unmeasured 0] has no cpu_s, while other\
                runs of its bench have one"
        }
        set total ""
        if {[llength $measured] > 0} {
            set total [expr {double([tcl::mathop::+ {*}$measured])}]
        }
        dict set found [file tail $benchFolder] \
            [dict create points [llength $points] seconds $total]
    }
    if {[dict size $found] == 0} {
        error "$spec holds no bench"
    }
    return $found
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Measured benches by falling cost, ties by name, then those not measured.
proc lull::cost::order {found} {
    set measured {}
    set unmeasured {}
    dict for {bench entry} $found {
        set seconds [dict get $entry seconds]
        if {$seconds eq ""} {
            lappend unmeasured $bench
        } else {
            lappend measured [list $bench $seconds]
        }
    }
    set measured [lsort -index 0 $measured]
    set measured [lsort -real -decreasing -index 1 $measured]
    concat [lmap pair $measured {lindex $pair 0}] [lsort $unmeasured]
}

# The table's lines: bench, points and CPU minutes, then the total of the
# measured benches.
proc lull::cost::report {found} {
    set lines [list [format "%-16s %6s %12s" bench points cpu_min]]
    set points 0
    foreach bench [order $found] {
        set entry [dict get $found $bench]
        set seconds [dict get $entry seconds]
        if {$seconds eq ""} {
            set cost "not measured"
        } else {
            set cost [format %.2f [expr {$seconds / 60.0}]]
            incr points [dict get $entry points]
        }
        lappend lines [format "%-16s %6d %12s" $bench [dict get $entry points] $cost]
    }
    lappend lines [format "%-16s %6d %12.2f" total $points [expr {[total $found] / 60.0}]]
    return $lines
}

# Total CPU seconds of the measured benches.
proc lull::cost::total {found} {
    set seconds 0.0
    dict for {bench entry} $found {
        if {[dict get $entry seconds] ne ""} {
            set seconds [expr {$seconds + [dict get $entry seconds]}]
        }
    }
    return $seconds
}

package provide lull::cost 1.0
