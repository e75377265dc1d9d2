# ---------------------------------------------------------------------------
# sim.test   ngspice log parsing, channel schedule and idle levels
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lull::sim
package require lull::channel

# ---------------------------------------------------------------------------
# Values
# ---------------------------------------------------------------------------

set log {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
sample0             =  1.234500e-03
sample1 = -2.5e-02
amp0                =  8.000000e-01 at= 1.000000e-06
ivdd                =  -7.8e-04 from=  5.000000e-07 to=  4.500000e-06
buffer_total = 3.000000e-05
Total elapsed time (seconds) = 1.2
}

test values-known {measured values are read with their sign and exponent} -body {
    lull::sim::pick [lull::sim::values $log] {sample0 sample1 amp0 ivdd buffer_total}
} -result {1.234500e-03 -2.5e-02 8.000000e-01 -7.8e-04 3.000000e-05}

test values-case {names are matched without regard to case} -body {
    lull::sim::pick [lull::sim::values "SAMPLE2 = 4.0e-1"] sample2
} -result 4.0e-1

test values-last {a name printed twice keeps its last value} -body {
    lull::sim::pick [lull::sim::values "x = 1\nx = 2"] x
} -result 2

test values-missing {a missing result is an error, never zero} -body {
    lull::sim::pick [lull::sim::values $log] sample3
} -returnCodes error -result {result sample3 is missing from the run}

test values-garbled {a value that is not a number is not read} -body {
    lull::sim::pick [lull::sim::values "sample3 = 1.2.3e-3\nsample4 = nan"] {sample3}
} -returnCodes error -match glob -result {*sample3 is missing*}

test values-nan {nan is not a value} -body {
    lull::sim::pick [lull::sim::values "sample4 = nan"] {sample4}
} -returnCodes error -match glob -result {*sample4 is missing*}

# ---------------------------------------------------------------------------
# Faults in a log
# ---------------------------------------------------------------------------

test faults-clean {a clean log has no fault} -body {
    lull::sim::faults $log
} -result {}

test faults-timestep {a stopped transient is a fault} -body {
    lull::sim::faults "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06"
} -result {doAnalyses: TRAN:  Timestep too small; time = 1.2e-06}

test faults-measure {a failed measure is a fault} -body {
    lull::sim::faults "meas tran sample2 find out at=4e-06 failed!"
} -match glob -result {*failed*}

test faults-error {an error line is a fault} -body {
    lull::sim::faults "Error: unknown subckt: xdut channel"
} -result {Error: unknown subckt: xdut channel}

test faults-shim {the shim's time message alone is not a fault} -body {
    lull::sim::faults "Error: time reversal (1.53175e-06->1.530681764e-06) in Icarus Shim VPI!"
} -result {}

test faults-after-shim {a fault after the shim's message is still found} -body {
    lull::sim::faults "Error: time reversal (1e-06->9e-07) in Icarus Shim VPI!\nError: no such vector out"
} -result {Error: no such vector out}

test fine-steps {the transient gets a 2 ns maximum step, other lines kept} -body {
    lull::sim::fine_steps "save out\ntran 10n 5e-06\ntran 200n 20u 19.8u uic\nprint out"
} -result "save out\ntran 10n 5e-06 0 2n\ntran 200n 20u 19.8u 2n uic\nprint out"

test setting-missing {a bench run outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    lull::sim::setting header
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

# ---------------------------------------------------------------------------
# Raw files
# ---------------------------------------------------------------------------

set cases [file join [file dirname [file normalize [info script]]] cases]

test raw-last {the last point's voltages, signs kept, currents left out} -body {
    lull::sim::last_point [file join $cases two_points_raw.txt]
} -result {a -1.250000000000000e-01 xdut.xcore.fold 2.500000000000000e+00}

test raw-cut {a raw file cut short fails} -body {
    lull::sim::last_point [file join $cases cut_short_raw.txt]
} -returnCodes error -match glob -result {*numbers, not 2 points*}

test raw-missing {a missing raw file fails} -body {
    lull::sim::last_point [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*no such file*}

test raw-text {a file that is not a raw file fails} -body {
    lull::sim::last_point [file join $cases rc_10k_1n.txt]
} -returnCodes error -match glob -result {*not an ASCII raw file}

# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

test schedule-samples {S0 to S3 at E1 to E4, one period apart} -body {
    lmap k {0 1 2 3} {format %.4g [expr {1e6 * [lull::channel::sample_time $k]}]}
} -result {1.5 2 2.5 3}

test schedule-phase {phase k lies (k + 1/2) CLK16 periods after S1} -body {
    list [format %.6g [expr {1e9 * ([lull::channel::hit_time 0] - [lull::channel::sample_time 1])}]] \
         [format %.6g [expr {1e9 * ([lull::channel::hit_time 7] - [lull::channel::sample_time 1])}]]
} -result {31.25 468.75}

test schedule-read {sample k is read just before the end of slot k, 4T after it was taken} -body {
    lmap k {0 1 2 3} {
        format %.4g [expr {1e9 * ([lull::channel::read_time $k] - [lull::channel::sample_time $k])}]
    }
} -result {1990 1990 1990 1990}

# ---------------------------------------------------------------------------
# Idle levels
# ---------------------------------------------------------------------------

# power-ups already found, VREF listed ahead of the amplifier output
set lull::channel::state(powered) {xdut.vref 0.9107 xdut.xback.amp_out 0.8974 xdut.sh_out 0.9107}
set lull::channel::state(cut) {xdut.vref 0.9107 xdut.sh_out 0.9107}

test idle-order {the amplifier output comes first, VREF second} -body {
    lull::channel::idle powered
} -result {0.8974 0.9107}

test idle-missing {a power-up without the amplifier output is an error} -body {
    lull::channel::idle cut
} -returnCodes error -result {the power-up of cut has no level for xdut.xback.amp_out}

cleanupTests
