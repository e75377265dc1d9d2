# ---------------------------------------------------------------------------
# cost.test   CPU time of a bench and of a sign-off run
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]
package require lull::sim 1.0
package require lull::cost 1.0

set cases [file join $here cases]
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    lull-cost-test-[pid]]
file mkdir $scratch

proc stat {name {rate 100}} {
    set handle [open [file join $::cases proc_stat_$name.txt] r]
    set text [read $handle]
    close $handle
    expr {double([lull::sim::stat_ticks $text $name]) / $rate}
}

# ---------------------------------------------------------------------------
# CPU time of a process
# ---------------------------------------------------------------------------

# utime 250, stime 30, cutime 1500, cstime 120 behind a name "tcl sh) (1"
test stat-known {the four times are added after the last parenthesis} -body {
    list [stat known] [stat known 250]
} -result {19.0 7.6}

test stat-cut {a line cut before cstime fails} -body {
    stat cut
} -returnCodes error -result {cut holds 14 fields after the command name, not at least 15}

test stat-garbled {a time that is not a count of ticks fails} -body {
    stat garbled
} -returnCodes error -result {garbled has a stime that is not a count of ticks: "3x0"}

test stat-unnamed {a line without the command name fails} -body {
    stat unnamed
} -returnCodes error -result {unnamed has no command name in parentheses}

test stat-missing {a missing stat file fails} -body {
    lull::sim::cpu_time [file join $cases proc_stat_none.txt]
} -returnCodes error -match glob -result {CPU time can't be read: *}

test clock-rate {the clock rate is a whole number of ticks} -body {
    set rate [lull::sim::clock_rate]
    expr {[string is digit -strict $rate] && $rate > 0}
} -result 1

# The child prints its own CPU time when done. This process must gain at
# least that much, and not twice that much.
test cpu-child {a child's CPU time is counted once} -body {
    set before [lull::sim::cpu_time]
    set child [exec [info nameofexecutable] << [string map [list LIB [file join [file dirname $here] lib]] {
        lappend auto_path LIB
        package require lull::sim
        for {set index 0} {$index < 3000000} {incr index} {}
        puts [lull::sim::cpu_time]
    }]]
    set gain [expr {[lull::sim::cpu_time] - $before}]
    list [expr {$child > 0.1}] [expr {$gain >= $child - 0.02}] \
        [expr {$gain < 1.5 * $child}]
} -result {1 1 1}

test summary-cpu {the summary prints cpu_s after the run figures} -body {
    lull::sim::summary
} -match regexp -output {^longest_run_s = 0\nreruns = 0\ncpu_s = [0-9.]+\n$}

# ---------------------------------------------------------------------------
# Bench logs
# ---------------------------------------------------------------------------

proc log {name} {
    lull::cost::log_seconds [file join $::cases cost_log_$name.txt]
}

test log-measured {cpu_s is read among the other figures} -body {
    log measured
} -result 754.25

test log-unmeasured {a log without cpu_s gives no time} -body {
    log unmeasured
} -result {}

test log-garbled {a garbled cpu_s fails} -body {
    log garbled
} -returnCodes error -match glob -result {*cost_log_garbled.txt line 3 is not a CPU time: cpu_s = 75.4.25}

test log-negative {a negative cpu_s fails} -body {
    log negative
} -returnCodes error -match glob -result {*line 2 is not a CPU time*}

test log-twice {a second cpu_s fails} -body {
    log twice
} -returnCodes error -match glob -result {*line 4 gives cpu_s a second time}

test log-missing {a missing log fails} -body {
    log none
} -returnCodes error -match glob -result {couldn't open*}

# ---------------------------------------------------------------------------
# Benches of a run
# ---------------------------------------------------------------------------

# A run folder with a spec tree. Each point is given as its name and the
# name and text of its log.
proc tree {name benches} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir [file join $folder spec]
    dict for {bench points} $benches {
        file mkdir [file join $folder spec $bench]
        foreach {point file text} $points {
            file mkdir [file join $folder spec $bench $point]
            if {$file ne ""} {
                set handle [open [file join $folder spec $bench $point $file] w]
                puts $handle $text
                close $handle
            }
        }
    }
    return $folder
}

proc measured {seconds} {
    list command.log "reruns = 0\ncpu_s = $seconds"
}

set known [tree known [dict create \
    acquire  [list typical {*}[measured 600] slow_cold {*}[measured 1200] \
                  fast_hot {*}[measured 300]] \
    tau      [list typical {*}[measured 30] slow_cold {*}[measured 60.5]] \
    amp_loop [list typical run.log "phase_margin_deg = 76.4"] \
]]

test benches-known {points and seconds of every bench} -body {
    lull::cost::benches $known
} -result {acquire {points 3 seconds 2100.0} amp_loop {points 1 seconds {}} tau {points 2 seconds 90.5}}

test report-known {the table falls by cost and ends with the total} -body {
    join [lull::cost::report [lull::cost::benches $known]] \n
} -result {bench            points      cpu_min
acquire               3        35.00
tau                   2         1.51
amp_loop              1 not measured
total                 5        36.51}

foreach {index cheap dear} {1 alpha beta 2 beta alpha} {
    test order-$index "the dearer bench comes first, $dear named [expr {$dear eq "alpha" ? "first" : "last"}]" -body {
        lull::cost::order [lull::cost::benches [tree order$index [dict create \
            $cheap [list typical {*}[measured 20]] \
            $dear  [list typical {*}[measured 10] slow_cold {*}[measured 45]] \
        ]]]
    } -result [list $dear $cheap]
}

test order-tie {benches of equal cost are in name order} -body {
    lull::cost::order [dict create zeta {points 1 seconds 5.0} \
        eta {points 1 seconds 5} delta {points 1 seconds {}}]
} -result {eta zeta delta}

test total-known {the total leaves out benches not measured} -body {
    lull::cost::total [lull::cost::benches $known]
} -result 2190.5

test benches-garbled {a garbled cpu_s in any point fails} -body {
    lull::cost::benches [tree garbled [dict create \
        tau [list typical {*}[measured 30] slow_cold command.log "cpu_s = 3O.5"]]]
} -returnCodes error -match glob -result {*slow_cold/command.log line 1 is not a CPU time*}

test benches-partly {a bench measured at some points only fails} -body {
    lull::cost::benches [tree partly [dict create \
        tau [list slow_cold {*}[measured 30] typical command.log "reruns = 0"]]]
} -returnCodes error -match glob -result {*tau/typical has no cpu_s, while other runs of its bench have one}

test benches-no-log {a point without a log fails} -body {
    lull::cost::benches [tree no_log [dict create \
        tau [list typical {*}[measured 30] slow_cold "" ""]]]
} -returnCodes error -match glob -result {*slow_cold holds neither command.log nor run.log}

test benches-no-point {a bench folder without a run fails} -body {
    lull::cost::benches [tree no_point [dict create tau {}]]
} -returnCodes error -match glob -result {*spec/tau holds no run}

test benches-empty {a spec folder without a bench fails} -body {
    lull::cost::benches [tree empty {}]
} -returnCodes error -match glob -result {*spec holds no bench}

test benches-missing {a folder without a spec folder fails} -body {
    lull::cost::benches [file join $scratch none]
} -returnCodes error -match glob -result {*none holds no spec folder of bench runs}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

set command [file join [file dirname $here] bench cost.tcl]

test command-known {two folders give two tables and their sum} -body {
    exec [info nameofexecutable] $command $known [tree single [dict create \
        tau [list typical {*}[measured 120]]]]
} -match glob -result "--- *known\n*\ntotal                 5        36.51\n--- *single\n*\ntotal                 1         2.00\nall measured                   38.51"

test command-garbled {a garbled folder makes the command fail} -body {
    exec [info nameofexecutable] $command $known [file join $scratch garbled]
} -returnCodes error -match glob -result {cost of *garbled: *slow_cold/command.log line 1 is not a CPU time: cpu_s = 3O.5}

file delete -force $scratch
cleanupTests
