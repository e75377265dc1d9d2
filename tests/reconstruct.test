# ---------------------------------------------------------------------------
# reconstruct.test   closed-form reconstruction against ideal CR-RC pulses
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] lib]]
package require lull::reconstruct 1.0

# ---------------------------------------------------------------------------
# Ideal pulse
# ---------------------------------------------------------------------------

set period    500e-9
set tau       530e-9
set peak      0.25
set pedestals {0.712 0.735 0.698 0.721}

# v(t) = A (t - t0)/tau exp(1 - (t - t0)/tau), peak A at t0 + tau
proc crrc {peak start tau time} {
    if {$time <= $start} {
        return 0.0
    }
    set u [expr {($time - $start) / $tau}]
    expr {$peak * $u * exp(1.0 - $u)}
}

# raw samples S0..S3 for a hit at delay after S1
proc samples {delay {tau 530e-9}} {
    global period peak pedestals
    set start [expr {$period + $delay}]
    lmap index {0 1 2 3} pedestal $pedestals {
        expr {$pedestal + [crrc $peak $start $tau [expr {$index * $period}]]}
    }
}

proc phase {k} {
    expr {($k + 0.5) * 62.5e-9}
}

# ---------------------------------------------------------------------------
# Exact pulse at eight phases
# ---------------------------------------------------------------------------

for {set k 0} {$k < 8} {incr k} {
    test reconstruct-1.$k "exact peak and time at phase $k" -body {
        set result [::lull::reconstruct::pulse [samples [phase $k]] \
            $pedestals $tau $period]
        list \
            [expr {abs([dict get $result amplitude] / $peak - 1.0) < 1e-3}] \
            [expr {abs([dict get $result time] - [phase $k]) < 0.1e-9}]
    } -result {1 1}
}

foreach {index shaping} {0 400e-9 1 700e-9} {
    test reconstruct-2.$index "exact at phase 5 with tau $shaping" -body {
        set result [::lull::reconstruct::pulse [samples [phase 5] $shaping] \
            $pedestals $shaping $period]
        list \
            [expr {abs([dict get $result amplitude] / $peak - 1.0) < 1e-3}] \
            [expr {abs([dict get $result time] - [phase 5]) < 0.1e-9}]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Wrong tau at phase 3
# ---------------------------------------------------------------------------

# At tau 530 ns the closed form gives +41.4 ns and +2.64% for tau 10% low,
# and -41.4 ns and -1.91% for tau 10% high.
proc wrong {scale} {
    global pedestals tau period peak
    set result [::lull::reconstruct::pulse [samples [phase 3]] $pedestals \
        [expr {$scale * $tau}] $period]
    list [expr {([dict get $result time] - [phase 3]) * 1e9}] \
        [expr {([dict get $result amplitude] / $peak - 1.0) * 100.0}]
}

test reconstruct-3.1 "tau 10% low reads late and high" -body {
    lassign [wrong 0.9] late high
    list [expr {$late > 38.0 && $late < 45.0}] \
        [expr {$high > 2.2 && $high < 3.1}]
} -result {1 1}

test reconstruct-3.2 "tau 10% high reads early and low" -body {
    lassign [wrong 1.1] late high
    list [expr {$late > -45.0 && $late < -38.0}] \
        [expr {$high > -2.3 && $high < -1.5}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Wrong sample order
# ---------------------------------------------------------------------------

test reconstruct-4.1 "A2 and A3 swapped never give the true time" -body {
    set raw [samples [phase 3]]
    set swapped [lreplace $raw 2 3 [lindex $raw 3] [lindex $raw 2]]
    set swappedPedestals [lreplace $pedestals 2 3 \
        [lindex $pedestals 3] [lindex $pedestals 2]]
    if {[catch {
        ::lull::reconstruct::pulse $swapped $swappedPedestals $tau $period
    } result]} {
        return wrong
    }
    expr {abs([dict get $result time] - [phase 3]) > 1e-9 ? "wrong" : "true"}
} -result wrong

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test reconstruct-5.1 "three samples fail" -body {
    ::lull::reconstruct::pulse [lrange [samples [phase 3]] 0 2] $pedestals \
        $tau $period
} -returnCodes error -match glob -result "samples needs exactly four*"

test reconstruct-5.2 "non-numeric sample fails" -body {
    ::lull::reconstruct::pulse [lreplace [samples [phase 3]] 1 1 0.7x] \
        $pedestals $tau $period
} -returnCodes error -match glob -result "samples 1 is not a finite number*"

test reconstruct-5.3 "missing pedestal fails" -body {
    ::lull::reconstruct::pulse [samples [phase 3]] [lrange $pedestals 1 end] \
        $tau $period
} -returnCodes error -match glob -result "pedestals needs exactly four*"

test reconstruct-5.4 "non-numeric pedestal fails" -body {
    ::lull::reconstruct::pulse [samples [phase 3]] {0.7 0.7 nan 0.7} \
        $tau $period
} -returnCodes error -match glob -result "pedestals 2 is not a finite number*"

test reconstruct-5.5 "zero tau fails" -body {
    ::lull::reconstruct::pulse [samples [phase 3]] $pedestals 0 $period
} -returnCodes error -result "tau must be positive, got 0"

test reconstruct-5.6 "negative tau fails" -body {
    ::lull::reconstruct::pulse [samples [phase 3]] $pedestals -530e-9 $period
} -returnCodes error -result "tau must be positive, got -530e-9"

test reconstruct-5.7 "zero period fails" -body {
    ::lull::reconstruct::pulse [samples [phase 3]] $pedestals $tau 0.0
} -returnCodes error -result "period must be positive, got 0.0"

test reconstruct-5.8 "no hit fails" -body {
    ::lull::reconstruct::pulse $pedestals $pedestals $tau $period
} -returnCodes error -match glob -result "no hit between S1 and S2*"

test reconstruct-5.9 "hit after S2 fails" -body {
    ::lull::reconstruct::pulse [samples 600e-9] $pedestals $tau $period
} -returnCodes error -match glob -result "no hit between S1 and S2*"

test reconstruct-5.10 "eta above one fails" -body {
    ::lull::reconstruct::deconvolve {0 0 0.5 0} $tau $period
} -returnCodes error -match glob -result "no hit between S1 and S2 (eta =*"

test reconstruct-5.11 "eta below zero fails" -body {
    ::lull::reconstruct::deconvolve {0 0 0.5 0.3} $tau $period
} -returnCodes error -match glob -result "no hit between S1 and S2 (eta =*"

# ---------------------------------------------------------------------------
# Overflow flag
# ---------------------------------------------------------------------------

# raw samples whose pedestal-subtracted value stops at level
proc clipped {raw level} {
    global pedestals
    lmap sample $raw pedestal $pedestals {
        expr {$pedestal + min($sample - $pedestal, $level)}
    }
}

proc largest {raw} {
    global pedestals
    set subtracted [lmap sample $raw pedestal $pedestals {
        expr {$sample - $pedestal}
    }]
    set slot [lsearch -exact $subtracted [tcl::mathfunc::max {*}$subtracted]]
    list $slot [lindex $subtracted $slot]
}

# Phase 0 stopped at 0.2 reads 10.8 % low and 149 ns late.
test reconstruct-7.1 "a clipped set is flagged without amplitude or time" -body {
    ::lull::reconstruct::pulse [clipped [samples [phase 0]] 0.2] \
        $pedestals $tau $period -limit 0.19
} -result {flag overflow}

test reconstruct-7.2 "a clipped set reads low and late without a limit" -body {
    set result [::lull::reconstruct::pulse [clipped [samples [phase 0]] 0.2] \
        $pedestals $tau $period]
    list [dict get $result flag] \
        [expr {[dict get $result amplitude] / $peak < 0.95}] \
        [expr {[dict get $result time] - [phase 0] > 100e-9}]
} -result {{} 1 1}

# phase 0 peaks in S2 and phase 6 in S3, the other sample well inside
foreach {index k slot} {0 0 2 1 6 3} {
    test reconstruct-8.$index "largest sample in S$slot just beyond the limit" -body {
        lassign [largest [samples [phase $k]]] found value
        set result [::lull::reconstruct::pulse [samples [phase $k]] \
            $pedestals $tau $period -limit [expr {0.999 * $value}]]
        list S$found $result
    } -result [list S$slot {flag overflow}]

    test reconstruct-9.$index "largest sample in S$slot just inside the limit" -body {
        lassign [largest [samples [phase $k]]] found value
        set result [::lull::reconstruct::pulse [samples [phase $k]] \
            $pedestals $tau $period -limit [expr {1.001 * $value}]]
        list S$found [dict get $result flag] \
            [expr {abs([dict get $result amplitude] / $peak - 1.0) < 1e-3}] \
            [expr {abs([dict get $result time] - [phase $k]) < 0.1e-9}]
    } -result [list S$slot {} 1 1]
}

# The flag is strict: a sample exactly at the limit is read, and one a
# single ulp further from the pedestal is flagged, on either side.
proc away {value count} {
    binary scan [binary format Q $value] W bits
    binary scan [binary format W [expr {$bits + $count}]] Q moved
    return $moved
}

foreach {index k} {0 0 1 6} {
    test reconstruct-13.$index "largest sample at phase $k exactly at the limit is read" -body {
        lassign [largest [samples [phase $k]]] found value
        set result [::lull::reconstruct::pulse [samples [phase $k]] \
            $pedestals $tau $period -limit $value]
        list [dict get $result flag] \
            [expr {abs([dict get $result amplitude] / $peak - 1.0) < 1e-3}]
    } -result {{} 1}
}

# subtracted samples of a quarter-peak hit at phase 3, peak in S3
set quarter [lmap index {0 1 2 3} {
    crrc 0.125 [expr {$period + [phase 3]}] $tau [expr {$index * $period}]
}]
set top [lindex $quarter 3]

test reconstruct-13.2 "a sample exactly at the limit is read" -body {
    dict get [::lull::reconstruct::deconvolve $quarter $tau $period \
        -limit $top] flag
} -result {}

test reconstruct-13.3 "a sample one ulp beyond the limit is flagged" -body {
    ::lull::reconstruct::deconvolve [lreplace $quarter 3 3 [away $top 1]] \
        $tau $period -limit $top
} -result {flag overflow}

test reconstruct-13.4 "a sample exactly at minus the limit is read" -body {
    set result [::lull::reconstruct::deconvolve [lreplace $quarter 0 0 -0.2] \
        $tau $period -limit 0.2]
    list [dict get $result flag] [dict exists $result amplitude]
} -result {{} 1}

test reconstruct-13.5 "a sample one ulp below minus the limit is flagged" -body {
    ::lull::reconstruct::deconvolve [lreplace $quarter 0 0 [away -0.2 1]] \
        $tau $period -limit 0.2
} -result {flag overflow}

test reconstruct-7.3 "a sample below minus the limit is flagged" -body {
    ::lull::reconstruct::deconvolve {0 -0.3 0.2 0.1} $tau $period -limit 0.25
} -result {flag overflow}

test reconstruct-7.4 "every result holds an empty flag when in range" -body {
    set result [::lull::reconstruct::pulse [samples [phase 3]] $pedestals \
        $tau $period]
    list [lsort [dict keys $result]] [dict get $result flag]
} -result {{amplitude eta flag i1 i2 time} {}}

set index 0
foreach {limit message} {
    0.2x "limit is not a finite number: \"0.2x\""
    0    "limit must be positive, got 0"
    -0.3 "limit must be positive, got -0.3"
    Inf  "limit is not a finite number: \"Inf\""
    NaN  "limit is not a finite number: \"NaN\""
} {
    test reconstruct-10.$index "limit $limit fails" -body {
        ::lull::reconstruct::pulse [samples [phase 3]] $pedestals $tau $period \
            -limit $limit
    } -returnCodes error -result $message
    incr index
}

test reconstruct-10.5 "limit without a value fails" -body {
    ::lull::reconstruct::pulse [samples [phase 3]] $pedestals $tau $period -limit
} -returnCodes error -result {option "-limit" needs a value}

test reconstruct-10.6 "an unknown option fails" -body {
    ::lull::reconstruct::deconvolve {0 0 0.2 0.2} $tau $period -range 0.3
} -returnCodes error -match glob -result {unknown option "-range"*}

# ---------------------------------------------------------------------------
# Acquisitions in the order taken
# ---------------------------------------------------------------------------

# half the peak, well inside the limit of 0.19
set clean [list [lmap sample [samples [phase 3]] pedestal $pedestals {
    expr {$pedestal + 0.5 * ($sample - $pedestal)}
}] $pedestals]
set clipped [list [clipped [samples [phase 0]] 0.2] $pedestals]
set empty   [list $pedestals $pedestals]

proc flags {results} {
    lmap result $results {
        dict get $result flag
    }
}

test reconstruct-11.1 "only the acquisition after an overflow is flagged" -body {
    set results [::lull::reconstruct::series \
        [list $clean $clipped $clean $clean] $tau $period 0.19]
    list [flags $results] [dict keys [lindex $results 2]] \
        [expr {abs([dict get [lindex $results 3] amplitude] / $peak - 0.5) < 1e-3}]
} -result {{{} overflow after_overflow {}} flag 1}

test reconstruct-11.2 "two overflows in a row flag the one after the second" -body {
    flags [::lull::reconstruct::series \
        [list $clipped $clipped $clean $clean] $tau $period 0.19]
} -result {overflow overflow after_overflow {}}

test reconstruct-11.3 "the acquisition after an overflow is not reconstructed" -body {
    flags [::lull::reconstruct::series [list $clipped $empty $clean] \
        $tau $period 0.19]
} -result {overflow after_overflow {}}

test reconstruct-11.4 "an empty series gives no result" -body {
    ::lull::reconstruct::series {} $tau $period 0.19
} -result {}

test reconstruct-11.5 "a hit missing elsewhere fails with its acquisition" -body {
    ::lull::reconstruct::series [list $clean $empty] $tau $period 0.19
} -returnCodes error -match glob -result "acquisition 1: no hit between S1 and S2*"

test reconstruct-11.6 "three samples in an acquisition fail" -body {
    ::lull::reconstruct::series \
        [list $clean [list [lrange [samples [phase 3]] 0 2] $pedestals]] \
        $tau $period 0.19
} -returnCodes error -match glob -result "acquisition 1: samples needs exactly four*"

test reconstruct-11.7 "a garbled pedestal after an overflow fails" -body {
    ::lull::reconstruct::series \
        [list $clipped [list [samples [phase 3]] {0.7 0.7 x 0.7}]] \
        $tau $period 0.19
} -returnCodes error -match glob -result "acquisition 1: pedestals 2 is not*"

test reconstruct-11.8 "an acquisition that is not a pair fails" -body {
    ::lull::reconstruct::series [list $clean [samples [phase 3]]] \
        $tau $period 0.19
} -returnCodes error \
    -result "acquisition 1 is not a pair of samples and pedestals"

# The acquisition after an overflow is judged by the same strict limit.
# Zero pedestals keep the subtracted sample exactly as written.
set zeros {0.0 0.0 0.0 0.0}
foreach {index sample flag} [list \
    0 {0.0 0.0 0.19 0.0}           after_overflow \
    1 {-0.19 0.0 0.0 0.0}          after_overflow \
    2 [list 0.0 0.0 [away 0.19 1] 0.0]  overflow \
    3 [list [away -0.19 1] 0.0 0.0 0.0] overflow] {
    test reconstruct-14.$index "after an overflow, samples $sample against 0.19" -body {
        flags [::lull::reconstruct::series \
            [list $clipped [list $sample $zeros]] $tau $period 0.19]
    } -result [list overflow $flag]
}

set index 0
foreach {limit message} {
    0.2x "limit is not a finite number: \"0.2x\""
    0    "limit must be positive, got 0"
    -0.3 "limit must be positive, got -0.3"
    Inf  "limit is not a finite number: \"Inf\""
} {
    test reconstruct-12.$index "series with limit $limit fails" -body {
        ::lull::reconstruct::series [list $clean] $tau $period $limit
    } -returnCodes error -result $message
    incr index
}

# ---------------------------------------------------------------------------
# Flags against the hit charge
# ---------------------------------------------------------------------------

test reconstruct-15.1 "a hit beyond its range and the acquisition after it" -body {
    ::lull::reconstruct::expected_flags {5 20 0.5 0.5} {14.6 14.6 14.6 14.6}
} -result {{} overflow after_overflow {}}

test reconstruct-15.2 "a hit exactly at its range end is in range" -body {
    ::lull::reconstruct::expected_flags {14.6 0.5} {14.6 14.6}
} -result {{} {}}

test reconstruct-15.3 "two hits beyond in a row flag the one after the second" -body {
    ::lull::reconstruct::expected_flags {20 20 0.5} {14.6 14.6 14.6}
} -result {overflow overflow after_overflow}

test reconstruct-15.4 "each acquisition is held to its own range" -body {
    list [::lull::reconstruct::expected_flags {15 15} {20 14.6}] \
        [::lull::reconstruct::expected_flags {15 15} {14.6 20}]
} -result {{{} overflow} {overflow after_overflow}}

test reconstruct-15.5 "no acquisitions give no flags" -body {
    ::lull::reconstruct::expected_flags {} {}
} -result {}

foreach {index charges ranges message} {
    0 {5 20}   {14.6}        "each charge needs its range*"
    1 {5 2x}   {14.6 14.6}   "charge 1 is not a finite number*"
    2 {5 20}   {14.6 NaN}    "range 1 is not a finite number*"
    3 {5 -20}  {14.6 14.6}   "acquisition 1 has a negative charge or range"
    4 "\{5 20"  {14.6 14.6}   "each charge needs its range*"
} {
    test reconstruct-16.$index "bad charges or ranges fail: $charges, $ranges" -body {
        ::lull::reconstruct::expected_flags $charges $ranges
    } -returnCodes error -match glob -result $message
}

test reconstruct-17.1 "flags as expected give no errors" -body {
    ::lull::reconstruct::wrong_flags {{} overflow after_overflow {}} \
        {{} overflow after_overflow {}}
} -result {missing 0 extra 0}

test reconstruct-17.2 "an overflow after an overflow meets after_overflow" -body {
    ::lull::reconstruct::wrong_flags {overflow after_overflow} {overflow overflow}
} -result {missing 0 extra 0}

test reconstruct-17.3 "missing flags are counted" -body {
    ::lull::reconstruct::wrong_flags {overflow after_overflow overflow} \
        {{} {} after_overflow}
} -result {missing 3 extra 0}

test reconstruct-17.4 "extra flags are counted" -body {
    ::lull::reconstruct::wrong_flags {{} {} {}} {overflow after_overflow {}}
} -result {missing 0 extra 2}

test reconstruct-17.5 "the counts are the same in reverse order" -body {
    set expected {overflow after_overflow {} {} overflow}
    set found    {{} {} overflow {} overflow}
    list [::lull::reconstruct::wrong_flags $expected $found] \
        [::lull::reconstruct::wrong_flags [lreverse $expected] [lreverse $found]]
} -result {{missing 2 extra 1} {missing 2 extra 1}}

test reconstruct-17.6 "expected and found are not interchangeable" -body {
    ::lull::reconstruct::wrong_flags {{} overflow} {overflow {}}
} -result {missing 1 extra 1}

foreach {index expected found message} {
    0 {overflow {}}   {overflow}      "flags expected and found differ in number*"
    1 {overflow {}}   {overflow over} "acquisition 1 has an unknown flag \"over\""
    2 {clipped}       {overflow}      "acquisition 0 has an unknown flag \"clipped\""
    3 "\{overflow"    {overflow}      "flags expected and found differ in number*"
} {
    test reconstruct-18.$index "bad flags fail: $expected, $found" -body {
        ::lull::reconstruct::wrong_flags $expected $found
    } -returnCodes error -match glob -result $message
}

# ---------------------------------------------------------------------------
# Worst of phases
# ---------------------------------------------------------------------------

test reconstruct-6.1 "worst is the same in both orders" -body {
    list [::lull::reconstruct::worst {212.5 238.1}] \
        [::lull::reconstruct::worst {238.1 212.5}]
} -result {238.1 238.1}

test reconstruct-6.2 "worst of negative values" -body {
    ::lull::reconstruct::worst {-3 -1.5 -2}
} -result -1.5

test reconstruct-6.3 "worst of an empty list fails" -body {
    ::lull::reconstruct::worst {}
} -returnCodes error -result "worst of an empty list"

test reconstruct-6.4 "worst with a non-numeric value fails" -body {
    ::lull::reconstruct::worst {1.0 fail}
} -returnCodes error -match glob -result "value 1 is not a finite number*"

cleanupTests
