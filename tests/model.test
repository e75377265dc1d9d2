# ---------------------------------------------------------------------------
# model.test   channel model runs and their sample files
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lull::model

set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Sample files
# ---------------------------------------------------------------------------

test samples-read {two acquisitions in order} -body {
    lull::model::read_samples [file join $cases model_samples.txt] 2
} -result {{1.0e-3 2.0e-3 3.0e-3 4.0e-3} {0 0 2.15e-1 2.43e-1}}

test samples-count {fewer acquisitions than hits fail} -body {
    lull::model::read_samples [file join $cases model_samples.txt] 3
} -returnCodes error -match glob -result {*holds 2 acquisitions, not 3}

test samples-skipped {a missing acquisition fails} -body {
    lull::model::read_samples [file join $cases model_samples_skipped.txt] 2
} -returnCodes error -match glob -result {*is not acquisition 1*}

test samples-nan {a sample that is not a number fails} -body {
    lull::model::read_samples [file join $cases model_samples_nan.txt] 1
} -returnCodes error -match glob -result {*not a number*}

test samples-short {three samples fail} -body {
    lull::model::read_samples [file join $cases model_samples_short.txt] 1
} -returnCodes error -match glob -result {*is not acquisition 0*}

test samples-missing {a missing file fails} -body {
    lull::model::read_samples [file join $cases no_such_file.txt] 1
} -returnCodes error -match glob -result {*no such file*}

# ---------------------------------------------------------------------------
# Peak difference
# ---------------------------------------------------------------------------

test peak-sign {a model 6 % high and one 6 % low, against the transistors} -body {
    list [peak_round [lull::model::peak_error 0.265 0.25]] \
         [peak_round [lull::model::peak_error 0.235 0.25]]
} -setup {
    proc peak_round {value} { format %.3f $value }
} -result {6.000 -6.000}

test peak-order {the transistors' peak is the reference, not the larger one} -body {
    list [format %.3f [lull::model::peak_error 0.2 0.1]] \
         [format %.3f [lull::model::peak_error 0.1 0.2]]
} -result {100.000 -50.000}

test peak-garbled {a peak that is not a number fails} -body {
    lull::model::peak_error nan 0.25
} -returnCodes error -match glob -result {model peak is not a number*}

test peak-zero {a zero transistor peak fails} -body {
    lull::model::peak_error 0.25 0
} -returnCodes error -result {transistor peak is zero}

# ---------------------------------------------------------------------------
# Model against its own equations
# ---------------------------------------------------------------------------

# A model with unit path gains, no crosstalk and no pedestal holds the
# two-pole pulse A p(t) / p(tp) at each sample, with
# p(t) = (exp(-t/slow) - exp(-t/fast)) / (1/fast - 1/slow), tp its peak
# time, A the product of the CSA step, the shaper's and the amplifier's gain
# and the charge, and t the time from the hit plus the latency to the
# sample. The cells open at the digital clock edges, which lie at the middle
# of 1 ns edges, 0.5 ns after the nominal instants.
set folder [makeDirectory model_run]
set env(SIGNOFF_DIR) $folder
set parameters [dict create csa_gain 0.05 csa_rise 1e-12 csa_decay 1e-6 \
    shaper_slow 800e-9 shaper_fast 350e-9 shaper_gain 0.3 amp_gain 4 latency 8e-9 \
    droop 0 read_early 10e-9 common 1.5 cinj 10e-15 \
    path {{1 0 0 0} {0 1 0 0} {0 0 1 0} {0 0 0 1}} pedestal {0 0 0 0}]
set parameter_file [file join $folder known.params]
lull::model::write_parameters $parameter_file $parameters

proc expected {charge delay k {slow 800e-9} {fast 350e-9} {latency 8e-9}} {
    set t [expr {($k - 1) * 500e-9 + 0.5e-9 - $delay - $latency}]
    if {$t <= 0} {
        return 0.0
    }
    if {$slow == $fast} {
        set shape [expr {($t / $slow) * exp(1 - $t / $slow)}]
    } else {
        set peak [expr {$slow * $fast * log($slow / $fast) / ($slow - $fast)}]
        set shape [expr {(exp(-$t / $slow) - exp(-$t / $fast))
            / (exp(-$peak / $slow) - exp(-$peak / $fast))}]
    }
    expr {0.05 * 0.3 * 4 * $charge * $shape}
}

test model-known {4 fC at 218.75 ns after S1 gives the two-pole pulse's samples} -body {
    lassign [lull::model::acquire known $parameter_file {{4 218.75e-9}}] samples
    set result {}
    foreach k {0 1 2 3} sample $samples {
        lappend result [near $sample [expected 4 218.75e-9 $k] 1e-6]
    }
    list $result [format %.4f [lindex $samples 2]]
} -result [list {1 1 1 1} [format %.4f [expected 4 218.75e-9 2]]]

test model-equal {equal poles give the CR-RC pulse of that time constant} -body {
    set equal [dict replace $parameters shaper_slow 500e-9 shaper_fast 500e-9]
    set file [file join $folder equal.params]
    lull::model::write_parameters $file $equal
    lassign [lull::model::acquire equal $file {{4 218.75e-9}}] samples
    lmap k {0 1 2 3} sample $samples {
        near $sample [expected 4 218.75e-9 $k 500e-9 500e-9] 1e-6
    }
} -result {1 1 1 1}

test model-latency {the latency delays the pulse and leaves its peak} -body {
    set late [dict replace $parameters latency 58e-9]
    set file [file join $folder late.params]
    lull::model::write_parameters $file $late
    lassign [lull::model::acquire late $file {{4 168.75e-9}}] samples
    lassign [lull::model::acquire known $parameter_file {{4 218.75e-9}}] reference
    lmap sample $samples value $reference {near $sample $value 1e-6}
} -result {1 1 1 1}

test model-cells {path gains, crosstalk and pedestals reach their own cells} -body {
    set moved [dict replace $parameters \
        path {{1 0 0 0} {0 1 0 0} {0 0 1 0} {0 0 0.1 0.5}} pedestal {0.001 0 0 -0.002}]
    set file [file join $folder cells.params]
    lull::model::write_parameters $file $moved
    lassign [lull::model::acquire cells $file {{4 218.75e-9}}] samples
    set third [expr {0.5 * [expected 4 218.75e-9 3] + 0.1 * [expected 4 218.75e-9 2] - 0.002}]
    list [near [lindex $samples 0] 0.001 1e-9] [near [lindex $samples 2] [expected 4 218.75e-9 2] 1e-6] \
         [near [lindex $samples 3] $third 1e-6]
} -result {1 1 1}

test model-noise {levels added to what the cells take pass through the path} -body {
    lassign [lull::model::acquire noise $parameter_file {{0 0 0.001 -0.002 0 0.003}}] samples
    lmap sample $samples value {0.001 -0.002 0 0.003} {near $sample $value 1e-9}
} -result {1 1 1 1}

test model-incomplete {a parameter file without the droop fails} -body {
    set file [file join $folder incomplete.params]
    lull::model::write_parameters $file $parameters
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set handle [open $file w]
    puts $handle [regsub -line {^droop .*$} $text ""]
    close $handle
    lull::model::acquire incomplete $file {{4 218.75e-9}}
} -returnCodes error -match glob -result {*misses parameters*}

cleanupTests
