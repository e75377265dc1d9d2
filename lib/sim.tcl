# ---------------------------------------------------------------------------
# sim.tcl   ngspice runs and result parsing for command benches
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval lull::sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ngspice ngspice
    variable runs {}
    variable reruns 0
}

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

# The sign-off command passes the corner, the models and the cells by
# environment. Every one of them must be there: a bench that ran on a
# default corner would print figures of the wrong circuit.
proc lull::sim::setting {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set: run this bench through signoff"
    }
    return $::env($key)
}

proc lull::sim::folder {} {
    set dir [setting dir]
    if {![file isdirectory $dir]} {
        error "run folder $dir does not exist"
    }
    return $dir
}

# ---------------------------------------------------------------------------
# Deck and run
# ---------------------------------------------------------------------------

# The deck body follows the corner's models and parameters, the cells under
# test and the project's top level. ngspice lowers the case of the path in
# sim_args, so the sequencer's image is linked into the run folder.
proc lull::sim::deck {title body} {
    variable root
    set image [file join $root build rtl sequencer.vvp]
    if {![file exists $image]} {
        error "the sequencer image $image is missing: run make first"
    }
    set link [file join [folder] sequencer.vvp]
    file delete $link
    file link -symbolic $link $image
    set lines [list "* $title"]
    lappend lines ".include [setting header]"
    lappend lines ".include [setting netlist]"
    lappend lines ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lappend lines ".include $root/cells/channel.spice"
    lappend lines ".include $root/bench/sensor.spice"
    lappend lines ".include $root/bench/readout.spice"
    lappend lines {.model sequencer_image d_cosim(simulation="ivlng" sim_args=["./sequencer.vvp"] delay=1n)}
    lappend lines $body ".end"
    return [join $lines \n]
}

# Runs one deck in the run folder and returns its log. ngspice goes on after
# many faults with a message only, so the log is searched for them. A run
# that stops on a time step too small is run once more with a maximum step
# of 2 ns and counted, and every bench prints that count as a figure that
# must stay 0. A second fault fails the bench.
proc lull::sim::run {name text} {
    variable reruns
    if {[catch {attempt $name $text} log options]} {
        if {![string match "*imestep too small*" $log]} {
            return -options $options $log
        }
        set finer [fine_steps $text]
        if {$finer eq $text} {
            return -options $options $log
        }
        incr reruns
        set log [attempt ${name}_fine $finer]
    }
    return $log
}

# The deck with a maximum time step of 2 ns in its transient.
proc lull::sim::fine_steps {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^tran\s+(\S+)\s+(\S+)(\s+\S+)?(\s+\S+)?(\s+uic)?\s*$} $line -> step stop start limit uic]} {
            if {$start eq ""} {
                set start " 0"
            }
            set line "tran $step $stop$start 2n$uic"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc lull::sim::attempt {name text} {
    variable ngspice
    variable runs
    set dir [folder]
    set deckfile [file join $dir $name.sp]
    set logfile [file join $dir $name.log]
    set handle [open $deckfile w]
    puts $handle $text
    close $handle

    set start [clock milliseconds]
    set here [pwd]
    cd $dir
    set failed [catch {exec $ngspice -b $deckfile >& $logfile} message]
    cd $here
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend runs $name $seconds

    set handle [open $logfile r]
    set log [read $handle]
    close $handle
    set fault [faults $log]
    if {$fault ne ""} {
        error "ngspice run $name failed: $fault (see $logfile)"
    }
    if {$failed && ![string match "*Note: Simulation executed*" $log]} {
        error "ngspice run $name exited with an error: $message (see $logfile)"
    }
    return $log
}

# The first line of a log that makes the run worthless, or "". The Icarus
# shim of d_cosim reports an error when ngspice rejects a step after the
# logic has taken an event, and then waits for ngspice to catch up. The run
# goes on correctly, so only that message is passed over.
proc lull::sim::faults {log} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {(?i)\ymeas\w*\s.*failed}
        {^\s*\w+\s*=\s*failed\s*$}
        {no such vector}
        {Undefined parameter}
        {Unable to open input file}
        {could not find a valid modelname}
        {^Too (few|many) parameters}
    }
    foreach line [split $log \n] {
        if {[regexp {^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$} $line]} {
            continue
        }
        foreach pattern $patterns {
            if {[regexp -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Node voltages written by ngspice's wrnodev, as a dict of node name and
# value. Comment lines are passed over, and any other line that is not an
# .ic of one node voltage makes the file worthless.
proc lull::sim::node_levels {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)$} $line -> node value]
                || ![finite $value]} {
            error "$path line $number is not a node voltage: $line"
        }
        dict set found $node $value
    }
    if {[dict size $found] == 0} {
        error "$path holds no node voltage"
    }
    return $found
}

# Every vector of a binary raw file of real values, as a dict of name and
# list of values, in the file's order. A name given twice keeps its first
# vector. The header must be whole and the data must hold exactly its
# points, or the file is refused.
proc lull::sim::raw_vectors {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set mark [string first "Binary:\n" $data]
    if {$mark < 0} {
        error "$path is not a binary raw file"
    }
    set header [encoding convertfrom utf-8 [string range $data 0 [expr {$mark - 1}]]]
    set body [string range $data [expr {$mark + 8}] end]
    if {![regexp -line {^Flags:\s*real\s*$} $header]
            || ![regexp -line {^No\. Variables:\s*(\d+)\s*$} $header -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $header -> points]
            || ![regexp {\nVariables:\n(.*)$} $header -> table]} {
        error "$path has no header of real vectors"
    }
    set names {}
    foreach line [split [string trimright $table \n] \n] {
        if {[llength $line] < 3 || [lindex $line 0] != [llength $names]} {
            error "$path has a garbled variable line: $line"
        }
        lappend names [lindex $line 1]
    }
    if {[llength $names] != $count || $count < 1 || $points < 1} {
        error "$path lists [llength $names] variables, not $count"
    }
    if {[string length $body] != 8 * $count * $points} {
        error "$path holds [string length $body] bytes of data, not $points points of $count variables"
    }
    binary scan $body q* numbers
    set found [dict create]
    set index 0
    foreach name $names {
        if {![dict exists $found $name]} {
            set values {}
            for {set point 0} {$point < $points} {incr point} {
                set value [lindex $numbers [expr {$point * $count + $index}]]
                if {![finite $value]} {
                    error "$path has a value of $name that is not a number: $value"
                }
                lappend values $value
            }
            dict set found $name $values
        }
        incr index
    }
    return $found
}

# Longest single run of this bench, for the time budget.
proc lull::sim::longest {} {
    variable runs
    set worst 0.0
    foreach {name seconds} $runs {
        set worst [expr {max($worst, $seconds)}]
    }
    return $worst
}

# The bench's own figures of its runs: the longest run, the reruns and the
# CPU time of the bench with the ngspice runs it waited for.
proc lull::sim::summary {} {
    variable reruns
    figure longest_run_s [longest]
    figure reruns $reruns
    figure cpu_s [cpu_time]
}

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

# CPU seconds, user and system, of this process and of every child that it
# has waited for.
proc lull::sim::cpu_time {{path /proc/self/stat}} {
    if {[catch {
        set handle [open $path r]
        set text [read $handle]
        close $handle
    } message]} {
        error "CPU time can't be read: $message"
    }
    expr {double([stat_ticks $text $path]) / [clock_rate]}
}

# Clock ticks a second of the times in /proc, from the system.
proc lull::sim::clock_rate {} {
    if {[catch {exec getconf CLK_TCK} rate]} {
        error "clock ticks a second can't be read: $rate"
    }
    set rate [string trim $rate]
    if {![string is digit -strict $rate] || $rate == 0} {
        error "getconf CLK_TCK gave no number of ticks: \"$rate\""
    }
    return $rate
}

# utime + stime + cutime + cstime of a /proc/PID/stat line, in clock ticks.
# The command name in parentheses may hold spaces and parentheses, so the
# fields are counted from the last closing one.
proc lull::sim::stat_ticks {text {source stat}} {
    set last [string last ")" $text]
    if {$last < 0} {
        error "$source has no command name in parentheses"
    }
    set fields [split [string trim [string range $text [expr {$last + 1}] end]]]
    set fields [lsearch -all -inline -not -exact $fields ""]
    if {[llength $fields] < 15} {
        error "$source holds [llength $fields] fields after the command name, not at least 15"
    }
    set total 0
    foreach name {utime stime cutime cstime} index {11 12 13 14} {
        set value [lindex $fields $index]
        if {![string is digit -strict $value]} {
            error "$source has a $name that is not a count of ticks: \"$value\""
        }
        incr total $value
    }
    return $total
}

# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------

# Lines "name = number" as ngspice's print and meas write them. A name given
# twice keeps its last value.
proc lull::sim::values {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)(.*)$} $line -> name value rest]} {
            if {[finite $value] && ![string match "*bytes*" $rest]} {
                dict set found [string tolower $name] $value
            }
        }
    }
    return $found
}

# The named values, in order. A missing or non-numeric one is an error, never
# a zero.
proc lull::sim::pick {found names} {
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "result $name is missing from the run"
        }
        set value [dict get $found $key]
        if {![finite $value]} {
            error "result $name is not a number: $value"
        }
        lappend result $value
    }
    return $result
}

proc lull::sim::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

# Prints a figure in the form that the sign-off command reads.
proc lull::sim::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

package provide lull::sim 1.0
