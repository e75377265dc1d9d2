# ---------------------------------------------------------------------------
# logic.tcl   Icarus runs and counts of the sequencer benches
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval lull::logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable iverilog iverilog
    variable vvp vvp
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Compiles the top module from the project's files into the folder, runs it
# and returns its log. The compile and run logs stay in the folder.
proc lull::logic::simulate {folder top files} {
    variable root
    variable iverilog
    variable vvp
    set folder [file normalize $folder]
    set image [file join $folder $top.vvp]
    set compile_log [file join $folder $top.compile.log]
    set run_log [file join $folder $top.log]
    set sources [lmap file $files {file join $root $file}]

    file delete $image
    if {[catch {exec $iverilog -g2012 -s $top -o $image {*}$sources >& $compile_log} message]} {
        error "iverilog failed on $top: $message (see $compile_log)"
    }
    set fault [faults [slurp $compile_log]]
    if {$fault ne ""} {
        error "iverilog on $top: $fault (see $compile_log)"
    }

    if {[catch {exec $vvp -n $image >& $run_log} message]} {
        error "vvp failed on $top: $message (see $run_log)"
    }
    set log [slurp $run_log]
    set fault [faults $log]
    if {$fault ne ""} {
        error "vvp on $top: $fault (see $run_log)"
    }
    return $log
}

proc lull::logic::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# The first line of a compile or run log that makes the run worthless, or "".
# Icarus goes on after a construct it does not support, and runs a static
# variable's initialiser once only, with a warning each.
proc lull::logic::faults {log} {
    set patterns {
        {\ysorry:}
        {\yerror:}
        {\ysyntax error\y}
        {requires explicit lifetime}
        {^\s*(ERROR|FATAL|Error|Fatal)\y}
        {^VVP error}
    }
    foreach line [split $log \n] {
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# ---------------------------------------------------------------------------
# Counts
# ---------------------------------------------------------------------------

# The count that a bench prints once as "name = N". A count that is
# missing, printed twice or not a whole number is an error, never a zero.
proc lull::logic::count {log name} {
    set values {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=(.*)$} $line -> key value] && $key eq $name} {
            lappend values [string trim $value]
        }
    }
    if {[llength $values] == 0} {
        error "count $name is missing from the log"
    }
    if {[llength $values] > 1} {
        error "count $name is printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![regexp {^\d+$} $value]} {
        error "count $name is not a whole number: $value"
    }
    return [scan $value %d]
}

# Lines that begin with the marker and a colon.
proc lull::logic::marked {log marker} {
    set number 0
    foreach line [split $log \n] {
        if {[string match "$marker: *" $line]} {
            incr number
        }
    }
    return $number
}

# A count with one marked line for each thing counted.
proc lull::logic::listed {log name marker} {
    set value [count $log $name]
    set lines [marked $log $marker]
    if {$lines != $value} {
        error "$name = $value, but the log has $lines $marker lines"
    }
    return $value
}

proc lull::logic::checked {log} {
    set checks [count $log checks]
    if {$checks == 0} {
        error "the bench made no check"
    }
    return $checks
}

# Failures and checks of the self-checking bench.
proc lull::logic::bench {log} {
    set failures [listed $log failures FAIL]
    return [dict create failures $failures checks [checked $log]]
}

# Unknown output bits and checks of the reset test. A starting state that
# the test did not reach leaves its case untested, so it is an error.
proc lull::logic::reset {log} {
    set unknown [listed $log unknown_outputs UNKNOWN]
    set missed [listed $log missed_states MISSED]
    if {$missed > 0} {
        error "the reset test missed $missed of its starting states"
    }
    return [dict create unknown_outputs $unknown checks [checked $log]]
}

package provide lull::logic 1.0
