# ---------------------------------------------------------------------------
# shape.test   pulse fits and residues on ideal and distorted pulses
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]
package require lull::shape 1.0

set cases [file join $here cases]

# ---------------------------------------------------------------------------
# Pulses
# ---------------------------------------------------------------------------

set hit  1e-6
set tau  530e-9
set peak 0.25
set base 0.9

# Record from 0 to 6.5 us at 1 ns of an ideal pulse starting at hit + delay,
# plus extra {from to level} steps given as shares of the peak.
proc record {{delay 0.0} {extra {}}} {
    global hit tau peak base
    set times {}
    set values {}
    for {set i 0} {$i <= 6500} {incr i} {
        set time [expr {$i * 1e-9}]
        set value [expr {$base + [::lull::shape::crrc $peak [expr {$hit + $delay}] $tau $time]}]
        foreach {from to level} $extra {
            if {$time >= $hit + $from && $time < $hit + $to} {
                set value [expr {$value + $level * $peak}]
            }
        }
        lappend times $time
        lappend values $value
    }
    dict create times $times values $values
}

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Residue
# ---------------------------------------------------------------------------

test shape-1.1 "ideal pulse leaves no residue" -body {
    set result [::lull::shape::residue [record] $hit $tau]
    list [near [dict get $result peak] $peak 1e-6] \
        [near [dict get $result residue] 0.0 1e-5] \
        [near [dict get $result lag] 0.0 0.05e-9]
} -result {1 1 1}

# A late start by d gives a residue near -e d / tau on the rise.
test shape-1.2 "pulse 6 ns late" -body {
    set result [::lull::shape::residue [record 6e-9] $hit $tau]
    list [near [dict get $result lag] 6e-9 0.05e-9] \
        [near [dict get $result residue] [expr {-exp(1.0) * 6e-9 / $tau}] 0.001]
} -result {1 1}

test shape-1.3 "pulse 6 ns early" -body {
    set result [::lull::shape::residue [record -6e-9] $hit $tau]
    list [near [dict get $result lag] -6e-9 0.05e-9] \
        [expr {[dict get $result residue] > 0.029}]
} -result {1 1}

test shape-1.4 "positive tail from 1 to 3 us" -body {
    set result [::lull::shape::residue [record 0.0 {1e-6 3e-6 0.02}] $hit $tau]
    list [near [dict get $result tail] 0.02 1e-5] \
        [near [dict get $result residue] 0.02 1e-5]
} -result {1 1}

test shape-1.5 "negative tail from 1 to 3 us" -body {
    set result [::lull::shape::residue [record 0.0 {1e-6 3e-6 -0.02}] $hit $tau]
    near [dict get $result tail] -0.02 1e-5
} -result 1

# The residue takes the larger magnitude whichever comes first, and the tail
# sees only what follows 1 us.
test shape-1.6 "larger step late and negative" -body {
    set result [::lull::shape::residue \
        [record 0.0 {0.2e-6 0.3e-6 0.01 2e-6 2.5e-6 -0.03}] $hit $tau]
    list [near [dict get $result residue] -0.03 1e-5] \
        [near [dict get $result tail] -0.03 1e-5]
} -result {1 1}

test shape-1.7 "larger step early and positive" -body {
    set result [::lull::shape::residue \
        [record 0.0 {0.2e-6 0.3e-6 0.03 2e-6 2.5e-6 -0.01}] $hit $tau]
    list [near [dict get $result residue] 0.03 1e-5] \
        [near [dict get $result tail] -0.01 1e-5]
} -result {1 1}

test shape-1.8 "step after the span is not seen" -body {
    set result [::lull::shape::residue [record 0.0 {5.2e-6 5.4e-6 0.05}] $hit $tau]
    near [dict get $result residue] 0.0 1e-5
} -result 1

# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------

test shape-2.1 "record that ends before the span fails" -body {
    ::lull::shape::residue [record] $hit $tau 6e-6
} -returnCodes error -match glob -result "the record must run from*"

test shape-2.2 "flat record fails" -body {
    set flat [dict create times {0 1e-6 2e-6 7e-6} values {0.9 0.9 0.9 0.9}]
    ::lull::shape::residue $flat 1.05e-6 $tau
} -returnCodes error -match glob -result "*does not rise*"

test shape-2.3 "no baseline point before the hit fails" -body {
    set sparse [dict create times {0 1e-6 7e-6} values {0.9 1.0 0.9}]
    ::lull::shape::residue $sparse 1.0e-6 $tau
} -returnCodes error -match glob -result "no point of the baseline*"

test shape-2.4 "tau that is not a number fails" -body {
    ::lull::shape::residue [record] $hit nan
} -returnCodes error -match glob -result "tau is not a finite number*"

# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

test shape-3.1 "wrdata file is read" -body {
    set wave [::lull::shape::read_wave [file join $cases wave_three_points.txt]]
    list [llength [dict get $wave times]] [lindex [dict get $wave values] end]
} -result {3 0.004}

test shape-3.2 "truncated file fails" -body {
    ::lull::shape::read_wave [file join $cases wave_cut.txt]
} -returnCodes error -match glob -result "*empty or truncated*"

test shape-3.3 "two vectors in one file fail" -body {
    ::lull::shape::read_wave [file join $cases wave_two_vectors.txt]
} -returnCodes error -match glob -result "*line 1: expected two columns*"

test shape-3.4 "missing file fails" -body {
    ::lull::shape::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result "couldn't open*"

# ---------------------------------------------------------------------------
# Two-pole records
# ---------------------------------------------------------------------------

set slow     850e-9
set fast     380e-9
set latency  8.6e-9
set baseline 0.7

proc within {value target share} {
    expr {abs($value - $target) <= $share * abs($target)}
}

# Time grid as the simulator writes it, 2 ns steps but for the given
# {from to step} stretches, by default 0.5 ns on the edge
proc grid {{stretches {0.9e-6 1.6e-6 0.5e-9}}} {
    set times {}
    set time 0.0
    while {$time < 9.2e-6} {
        lappend times $time
        set step 2e-9
        foreach {from to finer} $stretches {
            if {$time >= $from && $time < $to} {
                set step $finer
            }
        }
        set time [expr {$time + $step}]
    }
    return $times
}
set edge_grid [grid]

# Record of two_pole starting at hit + delay over the baseline, plus
# {centre width size} Gaussian bumps, centred that long after the hit and
# sized as a share of the peak
proc pulse {first second delay {bumps {}} {times ""}} {
    global hit peak baseline edge_grid
    if {$times eq ""} {
        set times $edge_grid
    }
    set start [expr {$hit + $delay}]
    set values {}
    foreach time $times {
        set value [expr {$baseline
            + [::lull::shape::two_pole $peak $start $first $second $time]}]
        foreach {centre width size} $bumps {
            set value [expr {$value
                + $size * $peak * exp(-0.5 * (($time - $hit - $centre) / $width)**2)}]
        }
        lappend values $value
    }
    dict create times $times values $values
}

# ---------------------------------------------------------------------------
# Two-pole pulse
# ---------------------------------------------------------------------------

# Values of (exp(-u/slow) - exp(-u/fast)) scaled to 0.25 at its top, worked
# out apart from the library
test shape-4.1 "values at 0.2, 1 and 3 us after the start" -body {
    lmap {after value} {200e-9 0.17298972274967137 1e-6 0.204924182204733
                        3e-6 0.02509489680224814} {
        near [::lull::shape::two_pole $peak $hit $slow $fast [expr {$hit + $after}]] \
            $value 1e-12
    }
} -result {1 1 1}

# top at slow fast ln(slow/fast) / (slow - fast) = 553.268 ns
test shape-4.2 "peak value at the peak time and lower either side" -body {
    set top [expr {$hit + 553.2681409675524e-9}]
    set value [::lull::shape::two_pole $peak $hit $slow $fast $top]
    list [near $value $peak 1e-15] \
        [expr {[::lull::shape::two_pole $peak $hit $slow $fast [expr {$top - 1e-9}]] < $value}] \
        [expr {[::lull::shape::two_pole $peak $hit $slow $fast [expr {$top + 1e-9}]] < $value}]
} -result {1 1 1}

test shape-4.3 "equal constants give the CR-RC pulse" -body {
    set worst 0.0
    for {set step 0} {$step <= 80} {incr step} {
        set time [expr {$hit + $step * 0.1e-6}]
        set worst [expr {max($worst, abs([::lull::shape::two_pole $peak $hit $tau $tau $time]
            - [::lull::shape::crrc $peak $hit $tau $time]))}]
    }
    expr {$worst < 1e-12}
} -result 1

# Near equal constants stay within the share of the difference, on both
# sides of the switch to the series.
test shape-4.4 "constants a little apart stay close to the CR-RC pulse" -body {
    lmap share {1e-9 1e-5 0.9e-3 1.1e-3 1e-2} {
        set worst 0.0
        for {set step 1} {$step <= 80} {incr step} {
            set time [expr {$hit + $step * 0.1e-6}]
            set difference [expr {[::lull::shape::two_pole $peak $hit $tau \
                [expr {$tau * (1.0 - $share)}] $time] - [::lull::shape::crrc $peak $hit $tau $time]}]
            set worst [expr {max($worst, abs($difference))}]
        }
        expr {$worst < $share * $peak && $worst > 0.01 * $share * $peak}
    }
} -result {1 1 1 1 1}

test shape-4.5 "constants in either order give the same pulse" -body {
    lmap after {1e-9 200e-9 553e-9 3e-6 1e-3} {
        set time [expr {$hit + $after}]
        near [::lull::shape::two_pole $peak $hit $slow $fast $time] \
            [::lull::shape::two_pole $peak $hit $fast $slow $time] 1e-15
    }
} -result {1 1 1 1 1}

test shape-4.6 "zero up to the start" -body {
    list [::lull::shape::two_pole $peak $hit $slow $fast 0.0] \
        [::lull::shape::two_pole $peak $hit $slow $fast $hit]
} -result {0.0 0.0}

test shape-4.7 "constant that is not positive fails" -body {
    ::lull::shape::two_pole $peak $hit $slow 0 2e-6
} -returnCodes error -errorCode {LULL SHAPE VALUE} -match glob -result "fast must be*"

# The peak time falls back on a series here, so its value is checked where
# the series is in use.
test shape-4.8 "peak value with constants 0.05 % apart" -body {
    set second [expr {$tau * (1.0 - 5e-4)}]
    set top [expr {$hit + $tau * $second * log($tau / $second) / ($tau - $second)}]
    near [::lull::shape::two_pole $peak $hit $tau $second $top] $peak 1e-12
} -result 1

# ---------------------------------------------------------------------------
# Two-pole fit
# ---------------------------------------------------------------------------

proc fit_matches {fit first second delay} {
    global peak
    list [within [dict get $fit slow] [expr {max($first, $second)}] 1e-3] \
        [within [dict get $fit fast] [expr {min($first, $second)}] 1e-3] \
        [near [dict get $fit latency] $delay 0.1e-9] \
        [within [dict get $fit peak] $peak 1e-4]
}

test shape-5.1 "two-pole pulse 8.6 ns late" -body {
    set fit [::lull::shape::fit [pulse $slow $fast $latency] $hit]
    concat [fit_matches $fit $slow $fast $latency] \
        [expr {[dict get $fit rms] < 1e-9}] [dict get $fit points]
} -result {1 1 1 1 1 4900}

test shape-5.2 "constants swapped in the generator" -body {
    fit_matches [::lull::shape::fit [pulse $fast $slow $latency] $hit] $slow $fast $latency
} -result {1 1 1 1}

test shape-5.3 "CR-RC pulse gives equal constants" -body {
    set fit [::lull::shape::fit [pulse $tau $tau 0.0] $hit]
    list [within [dict get $fit slow] [dict get $fit fast] 0.01] \
        [within [dict get $fit slow] $tau 0.01] \
        [within [dict get $fit fast] $tau 0.01] \
        [near [dict get $fit latency] 0.0 0.1e-9]
} -result {1 1 1 1}

test shape-5.4 "pulse 5 ns early" -body {
    fit_matches [::lull::shape::fit [pulse $slow $fast -5e-9] $hit] $slow $fast -5e-9
} -result {1 1 1 1}

# A ripple of 1 % of the peak from the hit on, which the pulse cannot
# follow, leaves an rms misfit of 1 % / sqrt(2).
test shape-5.5 "rms misfit of a 50 ns ripple" -body {
    set wave [pulse $slow $fast $latency]
    dict set wave values [lmap time [dict get $wave times] value [dict get $wave values] {
        expr {$time <= $hit ? $value
              : $value + 0.01 * $peak * sin(2.0 * acos(-1.0) * ($time - $hit) / 50e-9)}
    }]
    set fit [::lull::shape::fit $wave $hit]
    list [within [dict get $fit rms] [expr {0.01 / sqrt(2.0)}] 0.03] \
        [within [dict get $fit slow] $slow 0.005] \
        [within [dict get $fit fast] $fast 0.005]
} -result {1 1 1}

# The bump keeps the pulse from fitting exactly, and a stretch of 0.1 ns
# steps on it must not pull the fit.
test shape-5.6 "dense steps on a distorted stretch do not pull the fit" -body {
    set bump {2.5e-6 0.3e-6 0.02}
    set even [::lull::shape::fit [pulse $slow $fast $latency $bump] $hit]
    set dense [::lull::shape::fit [pulse $slow $fast $latency $bump \
        [grid {0.9e-6 1.6e-6 0.5e-9 3.5e-6 4.5e-6 0.1e-9}]] $hit]
    lmap key {peak slow fast rms} {
        within [dict get $dense $key] [dict get $even $key] 1e-4
    }
} -result {1 1 1 1}

test shape-5.7 "fit of a record read from a wrdata file" -setup {
    set channel [file tempfile path]
    set wave [pulse $slow $fast $latency]
    foreach time [dict get $wave times] value [dict get $wave values] {
        puts $channel [format " %.15e  %.15e " $time $value]
    }
    close $channel
} -body {
    fit_matches [::lull::shape::fit [::lull::shape::read_wave $path] $hit] \
        $slow $fast $latency
} -cleanup {
    file delete $path
} -result {1 1 1 1}

test shape-5.8 "shorter span uses fewer points" -body {
    set fit [::lull::shape::fit [pulse $slow $fast $latency] $hit 5e-6]
    concat [fit_matches $fit $slow $fast $latency] [dict get $fit points]
} -result {1 1 1 1 3400}

# ---------------------------------------------------------------------------
# Residue against the fit
# ---------------------------------------------------------------------------

# fit of the record without bumps, done once
proc clean_fit {} {
    global hit slow fast latency clean
    if {![info exists clean]} {
        set clean [::lull::shape::fit [pulse $slow $fast $latency] $hit]
    }
    return $clean
}

test shape-6.1 "fitted record leaves no residue" -setup {
    set fit [clean_fit]
} -body {
    set result [::lull::shape::fit_residue [pulse $slow $fast $latency] $hit $fit]
    lmap key {residue tail late} {near [dict get $result $key] 0.0 1e-9}
} -result {1 1 1}

test shape-6.2 "positive bump 5 us after the hit" -setup {
    set fit [clean_fit]
} -body {
    set wave [pulse $slow $fast $latency {5e-6 0.5e-6 0.005}]
    set result [::lull::shape::fit_residue $wave $hit $fit]
    lmap key {residue tail late} {near [dict get $result $key] 0.005 1e-6}
} -result {1 1 1}

test shape-6.3 "negative bump 5 us after the hit" -setup {
    set fit [clean_fit]
} -body {
    set wave [pulse $slow $fast $latency {5e-6 0.5e-6 -0.005}]
    set result [::lull::shape::fit_residue $wave $hit $fit]
    lmap key {residue tail late} {near [dict get $result $key] -0.005 1e-6}
} -result {1 1 1}

# A fit of the bumped record takes in part of the bump, not its sign.
test shape-6.4 "bump 5 us after the hit against its own fit" -body {
    set wave [pulse $slow $fast $latency {5e-6 0.5e-6 0.005}]
    set result [::lull::shape::fit_residue $wave $hit [::lull::shape::fit $wave $hit]]
    set late [dict get $result late]
    list [expr {$late > 0.003 && $late < 0.005}] [near [dict get $result tail] $late 1e-12]
} -result {1 1}

# The residue takes the larger magnitude whichever comes first, the tail
# sees only what follows 1 us and late only what follows 4 us.
test shape-6.5 "larger bump early and positive" -setup {
    set fit [clean_fit]
} -body {
    set wave [pulse $slow $fast $latency {0.5e-6 30e-9 0.02 2.5e-6 30e-9 -0.01 6e-6 30e-9 0.005}]
    set result [::lull::shape::fit_residue $wave $hit $fit]
    lmap key {residue tail late} value {0.02 -0.01 0.005} {
        near [dict get $result $key] $value 1e-5
    }
} -result {1 1 1}

test shape-6.6 "larger bump late and negative" -setup {
    set fit [clean_fit]
} -body {
    set wave [pulse $slow $fast $latency {0.5e-6 30e-9 0.005 2.5e-6 30e-9 0.01 6e-6 30e-9 -0.02}]
    set result [::lull::shape::fit_residue $wave $hit $fit]
    lmap key {residue tail late} value {-0.02 -0.02 -0.02} {
        near [dict get $result $key] $value 1e-5
    }
} -result {1 1 1}

test shape-6.7 "bump after the span is not seen" -setup {
    set fit [clean_fit]
} -body {
    set wave [pulse $slow $fast $latency {7.6e-6 30e-9 0.05}]
    set result [::lull::shape::fit_residue $wave $hit $fit 7e-6]
    near [dict get $result residue] 0.0 1e-9
} -result 1

test shape-6.8 "generator constants in either order leave no residue" -body {
    set result [::lull::shape::fit_residue [pulse $slow $fast $latency] $hit \
        [dict create peak $peak slow $fast fast $slow latency $latency]]
    lmap key {residue tail late} {near [dict get $result $key] 0.0 1e-12}
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Bad records and arguments for the fit
# ---------------------------------------------------------------------------

set typical [dict create peak 0.25 slow 850e-9 fast 380e-9 latency 8.6e-9]

test shape-7.1 "record that ends before the span fails" -body {
    ::lull::shape::fit [pulse $slow $fast $latency] $hit 9e-6
} -returnCodes error -errorCode {LULL SHAPE RANGE} -match glob \
    -result "the record must run from*"

test shape-7.2 "flat record fails" -body {
    set times [grid]
    ::lull::shape::fit [dict create times $times values [lmap time $times {expr 0.7}]] $hit
} -returnCodes error -errorCode {LULL SHAPE NOHIT} -match glob -result "*does not rise*"

test shape-7.3 "garbled wrdata file fails" -body {
    ::lull::shape::fit [::lull::shape::read_wave [file join $cases shape_garbled.txt]] 1e-9
} -returnCodes error -errorCode {LULL SHAPE FORMAT} -match glob \
    -result "*line 3: not a number pair*"

test shape-7.4 "time and value lists of unequal length fail" -body {
    set wave [pulse $slow $fast $latency]
    dict set wave values [lrange [dict get $wave values] 1 end]
    ::lull::shape::fit $wave $hit
} -returnCodes error -errorCode {LULL SHAPE FORMAT} -match glob -result "*equal length*"

test shape-7.5 "hit that is not a number fails" -body {
    ::lull::shape::fit [pulse $slow $fast $latency] 1e-6x
} -returnCodes error -errorCode {LULL SHAPE VALUE} -match glob \
    -result "hit is not a finite number*"

test shape-7.6 "span that is not positive fails" -body {
    ::lull::shape::fit [pulse $slow $fast $latency] $hit -1e-6
} -returnCodes error -errorCode {LULL SHAPE VALUE} -match glob -result "span must be positive*"

test shape-7.7 "pulse 300 ns after the hit fails" -body {
    ::lull::shape::fit [pulse $slow $fast 300e-9] $hit
} -returnCodes error -errorCode {LULL SHAPE FIT} -match glob -result "*latency*"

test shape-7.8 "constants 30 times apart fail" -body {
    ::lull::shape::fit [pulse 3e-6 100e-9 0.0] $hit
} -returnCodes error -errorCode {LULL SHAPE FIT} -match glob -result "*more than 20*"

test shape-7.9 "ringing pulse fails" -body {
    set times [grid]
    set values [lmap time $times {
        expr {$time <= $hit ? 0.7
              : 0.7 + 0.25 * exp(($hit - $time) / 1e-6) * sin(($time - $hit) / 0.5e-6)}
    }]
    ::lull::shape::fit [dict create times $times values $values] $hit
} -returnCodes error -errorCode {LULL SHAPE FIT} -match glob -result "*rings*"

test shape-7.10 "fit with a peak that is not a number fails" -body {
    ::lull::shape::fit_residue [pulse $slow $fast $latency] $hit \
        [dict replace $typical peak abc]
} -returnCodes error -errorCode {LULL SHAPE VALUE} -match glob \
    -result "peak is not a finite number*"

test shape-7.11 "fit without a latency fails" -body {
    ::lull::shape::fit_residue [pulse $slow $fast $latency] $hit \
        [dict remove $typical latency]
} -returnCodes error -errorCode {LULL SHAPE VALUE} -result "the fit has no latency"

test shape-7.12 "residue span that ends before 4 us fails" -body {
    ::lull::shape::fit_residue [pulse $slow $fast $latency] $hit $typical 3e-6
} -returnCodes error -errorCode {LULL SHAPE VALUE} -match glob -result "span must reach*"

cleanupTests
