# ---------------------------------------------------------------------------
# logic.test   counts and runs of the sequencer benches
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lull::logic

set cases [file join $here cases]

proc read_case {name} {
    lull::logic::slurp [file join $::cases $name.txt]
}

# ---------------------------------------------------------------------------
# Bench counts
# ---------------------------------------------------------------------------

test bench-pass {a clean run gives no failure and its checks} -body {
    lull::logic::bench [read_case logic_bench_pass]
} -result {failures 0 checks 8535}

test bench-fails {three FAIL lines and their count give three failures} -body {
    lull::logic::bench [read_case logic_bench_fails]
} -result {failures 3 checks 8535}

test bench-cut {FAIL lines without a count fail} -body {
    lull::logic::bench [read_case logic_bench_cut]
} -returnCodes error -result {count failures is missing from the log}

test bench-garbled {a count that is not a whole number fails} -body {
    lull::logic::bench [read_case logic_bench_garbled]
} -returnCodes error -result {count failures is not a whole number: 1x}

test bench-twice {a count printed twice fails} -body {
    lull::logic::bench [read_case logic_bench_twice]
} -returnCodes error -result {count failures is printed 2 times}

test bench-unlisted {a count of 0 beside FAIL lines fails} -body {
    lull::logic::bench [read_case logic_bench_unlisted]
} -returnCodes error -result {failures = 0, but the log has 2 FAIL lines}

test bench-unchecked {a bench that checked nothing fails} -body {
    lull::logic::bench [read_case logic_bench_unchecked]
} -returnCodes error -result {the bench made no check}

test count-name {a longer name that begins with the count's is not read} -body {
    lull::logic::count "failures_before = 4\nfailures = 1" failures
} -result 1

# ---------------------------------------------------------------------------
# Reset counts
# ---------------------------------------------------------------------------

test reset-pass {a clean reset test gives no unknown output} -body {
    lull::logic::reset [read_case logic_reset_pass]
} -result {unknown_outputs 0 checks 10604}

test reset-unknown {two named bits give two unknown outputs} -body {
    lull::logic::reset [read_case logic_reset_unknown]
} -result {unknown_outputs 2 checks 10604}

test reset-missed {a starting state not reached fails} -body {
    lull::logic::reset [read_case logic_reset_missed]
} -returnCodes error -result {the reset test missed 1 of its starting states}

test reset-garbled {a negative count fails} -body {
    lull::logic::reset [read_case logic_reset_garbled]
} -returnCodes error -result {count unknown_outputs is not a whole number: -1}

test reset-other-log {the bench's log has no reset count} -body {
    lull::logic::reset [read_case logic_bench_pass]
} -returnCodes error -result {count unknown_outputs is missing from the log}

# ---------------------------------------------------------------------------
# Faults in a log
# ---------------------------------------------------------------------------

test faults-clean {FAIL lines and the finish line are no fault} -body {
    lmap name {logic_bench_fails logic_reset_unknown} {lull::logic::faults [read_case $name]}
} -result {{} {}}

test faults-sorry {a construct that Icarus does not support is a fault} -body {
    lull::logic::faults [read_case logic_compile_sorry]
} -match glob -result {*sorry: constant selects*}

test faults-lifetime {a static initialiser run once is a fault} -body {
    lull::logic::faults [read_case logic_compile_lifetime]
} -match glob -result {*requires explicit lifetime*}

test faults-fatal {a fatal stop of the run is a fault} -body {
    lull::logic::faults [read_case logic_run_fatal]
} -match glob -result {FATAL: *lies in the past}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

set folder [file join [file dirname $here] build tests logic]
file mkdir $folder

proc source_file {name text} {
    set path [file join $::folder $name.sv]
    set handle [open $path w]
    puts $handle $text
    close $handle
    return $path
}

test simulate-counts {a run's log holds its counts} -body {
    set path [source_file counted {
        module counted;
            initial begin
                $display("failures = 2");
                $display("checks = 7");
            end
        endmodule
    }]
    lull::logic::count [lull::logic::simulate $folder counted [list $path]] failures
} -result 2

test simulate-syntax {a source that does not compile fails} -body {
    set path [source_file broken {
        module broken;
            initial $display("failures = 0")
        endmodule
    }]
    lull::logic::simulate $folder broken [list $path]
} -returnCodes error -match glob -result {iverilog failed on broken:*}

test simulate-fatal {a run stopped by $fatal fails} -body {
    set path [source_file stopped {
        module stopped;
            initial begin
                $display("failures = 0");
                $fatal(1, "stop");
            end
        endmodule
    }]
    lull::logic::simulate $folder stopped [list $path]
} -returnCodes error -match glob -result {vvp failed on stopped:*}

cleanupTests
