# ---------------------------------------------------------------------------
# shape.test   pulse residue against ideal and distorted CR-RC pulses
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

cleanupTests
