# ---------------------------------------------------------------------------
# settle.test   settling time and waveform files of the power-up bench
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lull::settle

set cases [file join $here cases]

# ---------------------------------------------------------------------------
# Known waves
# ---------------------------------------------------------------------------

# A 10 us supply ramp, then an exponential tail of the given amplitude and
# time constant onto final, every 50 ns up to stop.
proc tail {final amplitude constant {stop 110e-6}} {
    set times {}
    set values {}
    for {set step 0} {$step * 50e-9 <= $stop} {incr step} {
        set t [expr {$step * 50e-9}]
        lappend times $t
        if {$t < 10e-6} {
            lappend values [expr {$final * $t / 10e-6}]
        } else {
            lappend values [expr {$final + $amplitude * exp(-($t - 10e-6) / $constant)}]
        }
    }
    return [list $times $values]
}

proc settle {wave final} {
    lassign $wave times values
    lull::settle::settling_time $times $values $final 2e-3 10e-6
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Settling time
# ---------------------------------------------------------------------------

test tail-line {a 10 us tail 20 mV off settles after 10 ln 10 us and fails the row} -body {
    set result [settle [tail 0.95 0.02 10e-6] 0.95]
    list [near $result [expr {10e-6 * log(10)}] 0.05e-6] [expr {$result > 20e-6}]
} -result {1 1}

test tail-run-end {the same tail against a final level from the end of a 40 us run passes unseen} -body {
    lassign [tail 0.95 0.02 10e-6 40e-6] times values
    set result [lull::settle::settling_time $times $values [lindex $values end] 2e-3 10e-6]
    expr {$result < 20e-6}
} -result 1

test step-fast {a 1 us step 100 mV off settles after ln 50 us} -body {
    near [settle [tail 1.0 0.1 1e-6] 1.0] [expr {1e-6 * log(50)}] 0.01e-6
} -result 1

test step-below {a step from below settles as one from above} -body {
    near [settle [tail 1.0 -0.1 1e-6] 1.0] [expr {1e-6 * log(50)}] 0.01e-6
} -result 1

test step-wrong-final {a wave that ends 3 mV off the final level has no settling time} -body {
    settle [tail 1.0 0.1 1e-6] 1.003
} -returnCodes error -match glob -result {still * off the final level at the end of the run*}

test early {a wave within tolerance before the end of the ramp settles at 0} -body {
    lassign [tail 1.0 0.1 1e-6] times values
    lull::settle::settling_time $times [lrepeat [llength $times] 1.001] 1.0 2e-3 10e-6
} -result 0.0

test bad-tolerance {a tolerance of 0 is refused} -body {
    lassign [tail 1.0 0.1 1e-6] times values
    lull::settle::settling_time $times $values 1.0 0 10e-6
} -returnCodes error -match glob -result {tolerance must be positive*}

test bad-final {a final level that is not a number is refused} -body {
    lassign [tail 1.0 0.1 1e-6] times values
    lull::settle::settling_time $times $values nan 2e-3 10e-6
} -returnCodes error -match glob -result {final is not a number*}

test bad-lengths {times and values of unequal length are refused} -body {
    lull::settle::settling_time {0 1e-5 2e-5} {0 1} 1.0 2e-3 0
} -returnCodes error -match glob -result {need two or more times*}

test bad-start {a start after the run is refused} -body {
    lull::settle::settling_time {0 1e-5 2e-5} {0 1 1} 1.0 2e-3 3e-5
} -returnCodes error -match glob -result {start * lies outside the run*}

# ---------------------------------------------------------------------------
# Latest of several nodes
# ---------------------------------------------------------------------------

test latest-second {the later node is picked when it comes second} -body {
    lull::settle::latest {out 3.9e-6 amp 32.2e-6}
} -result {amp 32.2e-6}

test latest-first {the later node is picked when it comes first} -body {
    lull::settle::latest {amp 32.2e-6 out 3.9e-6}
} -result {amp 32.2e-6}

test latest-empty {no node is an error} -body {
    lull::settle::latest {}
} -returnCodes error -result {no settling time given}

test latest-garbled {a settling time that is not a number is an error} -body {
    lull::settle::latest {out 3.9e-6 amp x}
} -returnCodes error -match glob -result {settling time of amp*}

# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

test file-known {a wrdata file is read by column} -body {
    set waves [lull::settle::read_waves [file join $cases settle_waves.txt] {out amp csa}]
    list [dict get $waves time] [dict get $waves csa]
} -result {{0.0 1e-5 1.1e-5 1.2e-5 1.3e-5} {0.0 1.0 0.98 0.96 0.95}}

test file-settle {the file's amplifier wave settles 1 + 48/49 us after its ramp} -body {
    set waves [lull::settle::read_waves [file join $cases settle_waves.txt] {out amp csa}]
    set result [lull::settle::settling_time [dict get $waves time] [dict get $waves amp] 1.0 2e-3 10e-6]
    near $result [expr {1e-6 * (1 + 48.0 / 49)}] 1e-12
} -result 1

test file-names {a file whose names differ from those asked for is refused} -body {
    lull::settle::read_waves [file join $cases settle_waves.txt] {out csa amp}
} -returnCodes error -match glob -result {*first line is not*}

test file-missing {a missing file is an error} -body {
    lull::settle::read_waves [file join $cases no_such_waves.txt] {out amp csa}
} -returnCodes error -match glob -result {*no_such_waves.txt*}

test file-garbled {a garbled number is an error} -body {
    lull::settle::read_waves [file join $cases settle_garbled.txt] {out amp csa}
} -returnCodes error -match glob -result {*line 4: not a number*}

test file-cut {a file cut in a row is an error} -body {
    lull::settle::read_waves [file join $cases settle_cut.txt] {out amp csa}
} -returnCodes error -match glob -result {*truncated*}

cleanupTests
