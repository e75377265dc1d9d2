# ---------------------------------------------------------------------------
# gain.test   linear range of the charge ladder
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]
package require lull::gain 1.0

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Known ladders
# ---------------------------------------------------------------------------

# -1 % at 15 fC and -5 % at 20 fC cross 3 % half way, at 17.5 fC
test range-1.1 "crossing found half way between two charges" -body {
    set range [lull::gain::linear_range {10 15 20} {-0.005 -0.01 -0.05} {0.6 0.9 1.1} 0.03]
    list [near [dict get $range charge] 17.5] [near [dict get $range level] 1.0] \
        [dict get $range bounded]
} -result {1 1 0}

test range-1.2 "a positive error crosses like a negative one" -body {
    set range [lull::gain::linear_range {10 15 20} {0.005 0.01 0.05} {0.6 0.9 1.1} 0.03]
    near [dict get $range charge] 17.5
} -result 1

test range-1.3 "crossing a quarter of the way" -body {
    set range [lull::gain::linear_range {12 16 22} {0.0 0.02 0.06} {0.7 0.9 1.3} 0.03]
    list [near [dict get $range charge] 17.5] [near [dict get $range level] 1.0]
} -result {1 1}

test range-1.4 "a ladder within the limit is bounded by its last charge" -body {
    set range [lull::gain::linear_range {10 12 16 22} {-0.002 -0.004 -0.008 -0.02} {0.6 0.7 0.9 1.3} 0.03]
    list [dict get $range charge] [dict get $range level] [dict get $range bounded]
} -result {22 1.3 1}

test range-1.5 "the first charge that fails ends the range, not the worst" -body {
    set range [lull::gain::linear_range {10 12 16 22} {0.0 0.04 0.01 0.2} {0.6 0.7 0.9 1.3} 0.03]
    near [dict get $range charge] 11.5
} -result 1

test range-1.6 "a first charge beyond the limit gives no range" -body {
    set range [lull::gain::linear_range {12 16} {0.05 0.01} {0.7 0.9} 0.03]
    list [dict get $range charge] [dict get $range bounded]
} -result {0.0 0}

# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

test range-2.1 "one charge fails" -body {
    lull::gain::linear_range {12} {0.0} {0.7} 0.03
} -returnCodes error -match glob -result "*two or more*"

test range-2.2 "a missing error fails" -body {
    lull::gain::linear_range {12 16} {0.0} {0.7 0.9} 0.03
} -returnCodes error -match glob -result "*two or more*"

test range-2.3 "text in place of an error fails" -body {
    lull::gain::linear_range {12 16} {0.0 nan} {0.7 0.9} 0.03
} -returnCodes error -match glob -result "*not a finite number*"

test range-2.4 "falling charges fail" -body {
    lull::gain::linear_range {16 12} {0.0 0.01} {0.9 0.7} 0.03
} -returnCodes error -match glob -result "*must rise*"

test range-2.5 "a zero limit fails" -body {
    lull::gain::linear_range {12 16} {0.0 0.01} {0.7 0.9} 0
} -returnCodes error -match glob -result "*must be positive*"

# ---------------------------------------------------------------------------
# Range of the channel over phases
# ---------------------------------------------------------------------------

test range-3.1 "the smallest charge and the largest level, in both orders" -body {
    set first  {charge 14.6 level 0.893 bounded 0}
    set second {charge 15.2 level 0.880 bounded 0}
    list [lull::gain::common_range [list $first $second]] \
        [lull::gain::common_range [list $second $first]]
} -result {{charge 14.6 level 0.893 bounded 0} {charge 14.6 level 0.893 bounded 0}}

test range-3.2 "charge and level may come from different phases" -body {
    set first  {charge 14.6 level 0.880 bounded 0}
    set second {charge 15.2 level 0.893 bounded 0}
    list [lull::gain::common_range [list $first $second]] \
        [lull::gain::common_range [list $second $first]]
} -result {{charge 14.6 level 0.893 bounded 0} {charge 14.6 level 0.893 bounded 0}}

test range-3.3 "a bounded phase and one that is not" -body {
    set first  {charge 20 level 1.32 bounded 1}
    set second {charge 16.5 level 1.05 bounded 0}
    list [lull::gain::common_range [list $first $second]] \
        [lull::gain::common_range [list $second $first]]
} -result {{charge 16.5 level 1.32 bounded 0} {charge 16.5 level 1.32 bounded 0}}

test range-3.4 "every phase bounded gives a bounded range" -body {
    lull::gain::common_range {{charge 20 level 1.289 bounded 1} {charge 20 level 1.311 bounded 1}}
} -result {charge 20 level 1.311 bounded 1}

test range-3.5 "one phase is its own range" -body {
    lull::gain::common_range {{charge 14.6 level 0.893 bounded 0}}
} -result {charge 14.6 level 0.893 bounded 0}

foreach {index ranges message} {
    0 {}                                          "*one or more phases*"
    1 {{charge 14.6 level 0.893}}                 "*needs charge, level and bounded*"
    2 {{charge 14.6 level 0.893 bounded}}         "*needs charge, level and bounded*"
    3 {{charge 14.6 level 0.8x bounded 0}}        "*not a finite number*"
    4 {{charge Inf level 0.893 bounded 0}}        "*not a finite number*"
    5 {{charge 14.6 level 0.893 bounded 2}}       "*must be 0 or 1*"
    6 "\{charge 14.6"                             "*one or more phases*"
} {
    test range-4.$index "bad ranges fail: $ranges" -body {
        lull::gain::common_range $ranges
    } -returnCodes error -match glob -result $message
}

cleanupTests
