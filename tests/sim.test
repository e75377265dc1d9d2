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
    lull::sim::fine_steps "save out\ntran 10n 5e-06\ntran 10n 5e-06 0 5n\ntran 5e-07 0.0001 9.8e-05 5e-07 uic\nprint out"
} -result "save out\ntran 10n 5e-06 0 2n\ntran 10n 5e-06 0 2n\ntran 5e-07 0.0001 9.8e-05 2n uic\nprint out"

test setting-missing {a bench run outside signoff fails} -setup {
    set saved [array get ::env SIGNOFF_HEADER]
    unset -nocomplain ::env(SIGNOFF_HEADER)
} -body {
    lull::sim::setting header
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

# ---------------------------------------------------------------------------
# Settled node voltages
# ---------------------------------------------------------------------------

set cases [file join [file dirname [file normalize [info script]]] cases]

test levels-known {every node voltage is read with its sign and exponent} -body {
    lull::sim::node_levels [file join $cases settled_ic.txt]
} -result {vdd 3.3 xdut.xback.amp_out 0.985663 xdut.vref -1.25e-1 xdut.xback.xbank.h0 8.91134e-02}

test levels-garbled {a value that is not a number fails} -body {
    lull::sim::node_levels [file join $cases settled_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not a node voltage*}

test levels-empty {a file with no node voltage fails} -body {
    lull::sim::node_levels [file join $cases settled_empty.txt]
} -returnCodes error -match glob -result {*holds no node voltage}

test levels-missing {a missing file fails} -body {
    lull::sim::node_levels [file join $cases no_such.ic]
} -returnCodes error -match glob -result {*no such file*}

test levels-foreign {a file of another kind fails} -body {
    lull::sim::node_levels [file join $cases rc_10k_1n.txt]
} -returnCodes error -match glob -result {*is not a node voltage*}

# ---------------------------------------------------------------------------
# Binary raw files
# ---------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lull-sim-test-[pid]]
file mkdir $scratch

# A raw file of two real vectors at two points, as ngspice writes it, with
# the header's counts and the data given apart so that each can be spoiled.
proc writeRaw {name variables points numbers {names {frequency onoise_spectrum}}} {
    global scratch
    set lines [list "Title: * test" "Plotname: Noise Spectral Density Curves" "Flags: real"]
    lappend lines "No. Variables: $variables" "No. Points: $points" "Variables:"
    set index 0
    foreach vector $names {
        lappend lines "\t$index\t$vector\tvoltage-density"
        incr index
    }
    set path [file join $scratch $name]
    set handle [open $path wb]
    puts -nonewline $handle "[join $lines \n]\nBinary:\n"
    puts -nonewline $handle [binary format q* $numbers]
    close $handle
    return $path
}

test raw-known {vectors are read point by point with their signs} -body {
    lull::sim::raw_vectors [writeRaw good.raw 2 2 {1.0 3.0 2.0 -4.5}]
} -result {frequency {1.0 2.0} onoise_spectrum {3.0 -4.5}}

test raw-short {data cut short fails} -body {
    lull::sim::raw_vectors [writeRaw short.raw 2 2 {1.0 3.0 2.0}]
} -returnCodes error -match glob -result {*24 bytes of data, not 2 points of 2 variables}

test raw-count {a header that counts other variables fails} -body {
    lull::sim::raw_vectors [writeRaw count.raw 3 2 {1.0 3.0 2.0 -4.5}]
} -returnCodes error -match glob -result {*lists 2 variables, not 3}

test raw-text {a text file fails} -body {
    lull::sim::raw_vectors [file join $cases rc_10k_1n.txt]
} -returnCodes error -match glob -result {*is not a binary raw file}

test raw-missing {a missing raw file fails} -body {
    lull::sim::raw_vectors [file join $scratch absent.raw]
} -returnCodes error -match glob -result {*no such file*}

# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------

test schedule-samples {S0 to S3 at E1 to E4, one period apart} -body {
    lmap k {0 1 2 3} {format %.4g [expr {1e6 * [lull::channel::sample_time $k]}]}
} -result {1.125 1.625 2.125 2.625}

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
set lull::channel::state(settled_channel_1na) {xdut.vref 0.9107 xdut.xback.amp_out 0.8974 xdut.sh_out 0.9107}
set lull::channel::state(settled_channel_5na) {xdut.vref 0.9107 xdut.sh_out 0.9107}
set lull::channel::state(settled_channel_readout_1na) {xdut.vref 0.5 vref 0.9089 amp_out 0.9941 xdut.xback.amp_out 0.7}

test idle-order {the amplifier output comes first, VREF second} -body {
    lull::channel::idle channel
} -result {0.8974 0.9107}

test idle-readout {the readout path alone has both at its top level} -body {
    lull::channel::idle channel_readout
} -result {0.9941 0.9089}

test idle-leak {each leakage has its own power-up} -body {
    lull::channel::idle channel 5e-9
} -returnCodes error -result {the power-up of channel has no level for xdut.xback.amp_out}

test node-top {an unknown top level is an error} -body {
    lull::channel::node channel_spare amp
} -returnCodes error -result {unknown top level channel_spare or node amp}

# ---------------------------------------------------------------------------
# Acquisitions in a row and hold-cell plates
# ---------------------------------------------------------------------------

test schedule-second {the second START is taken at E9 and its run ends at E17} -body {
    list [format %.4g [expr {1e9 * ([lull::channel::edge [lull::channel::start_edge 1]] - [lull::channel::edge 0])}]] \
         [format %.4g [expr {1e9 * [lull::channel::stop_time 2]}]]
} -result {4500 9125}

test controls-two {two acquisitions give two START pulses, E0 and E9 inside each} -body {
    set path [file join $scratch controls.txt]
    lull::channel::controls $path 0 3 2
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rises {}
    set level 0
    foreach line [lrange $lines 1 end] {
        set start [string index [lindex $line 4] 0]
        if {$start == 1 && $level == 0} {
            lappend rises [format %.5g [expr {[string trimright [lindex $line 0] n] / 1e3}]]
        }
        set level $start
    }
    set rises
} -result {0.4005 4.9005}

set extracted [file join $cases bank_extracted.spice]
set schematic [file join $cases bank_schematic.spice]

test plates-extracted {each hold node finds its own capacitor, not one of equal level} -body {
    set circuits [lull::channel::subcircuits $extracted]
    lmap cell {h0 h1 h2 h3 hr} {lull::channel::capacitor_plates $circuits sh_bank $cell}
} -result {x8 x2 x36 x39 x28}

test plates-schematic {a capacitor inside a cell subcircuit is found by its path} -body {
    set circuits [lull::channel::subcircuits $schematic]
    lmap cell {h0 h3 hr} {lull::channel::capacitor_plates $circuits sh_bank $cell}
} -result {xc0.xch xc3.xch xcr.xch}

test plates-state {the plates are given as nodes of the power-up} -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) $extracted
} -body {
    set bank xdut.xback.xread.xbank
    set state [dict create]
    foreach plate {x8 x2 x36 x39 x28} {
        dict set state $bank.$plate.1 0.07
    }
    lull::channel::plates channel $state
} -cleanup {
    array set ::env $saved
} -result {h0 xdut.xback.xread.xbank.x8.1 h1 xdut.xback.xread.xbank.x2.1 h2 xdut.xback.xread.xbank.x36.1 h3 xdut.xback.xread.xbank.x39.1 hr xdut.xback.xread.xbank.x28.1}

test plates-missing {a plate that the power-up does not hold fails} -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) $extracted
} -body {
    lull::channel::plates channel [dict create xdut.xback.xread.xbank.x8.1 0.07]
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {the power-up has no level for the inner plate xdut.xback.xread.xbank.x2.1}

test plates-two {a hold node with two capacitors fails} -setup {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $cases bank_two_plates.spice]
} -body {
    lull::channel::plates channel [dict create xdut.xback.xread.xbank.x1.1 0.07]
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {hold node h1 of sh_bank has 2 cap_cmim plates, not one}

test plates-no-bank {a netlist without the bank fails} -body {
    lull::channel::capacitor_plates [lull::channel::subcircuits $schematic] sh_spare h0
} -returnCodes error -result {the netlist has no subcircuit sh_spare}

file delete -force $scratch
cleanupTests
