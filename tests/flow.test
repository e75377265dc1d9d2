# ---------------------------------------------------------------------------
# flow.test   report parsing of the sequencer's OpenROAD flow
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require lull::flow

set cases [file join $here cases]

proc corner {name {file ""}} {
    if {$file eq ""} {
        set file flow_timing_$name.txt
    }
    lull::flow::timing [file join $::cases $file] $name
}

# ---------------------------------------------------------------------------
# Timing of one corner
# ---------------------------------------------------------------------------

test timing-known {a corner's slacks are read as written} -body {
    corner slow
} -result {setup_slack_ns 17.3023 hold_slack_ns 0.3672}

test timing-negative {a negative slack keeps its sign} -body {
    dict get [corner fast flow_timing_negative.txt] setup_slack_ns
} -result -0.25

test timing-corner {a report of another corner is refused} -body {
    lull::flow::timing [file join $cases flow_timing_slow.txt] fast
} -returnCodes error -match glob -result {*corner slow, not fast}

test timing-missing {a missing report is an error} -body {
    corner slow flow_timing_none.txt
} -returnCodes error -match glob -result {*flow_timing_none.txt*}

test timing-garbled {a slack that is not a number is an error} -body {
    corner slow flow_timing_garbled.txt
} -returnCodes error -match glob -result {*setup_slack_ns is not a number*}

test timing-no-hold {a report without its hold slack is an error} -body {
    corner slow flow_timing_no_hold.txt
} -returnCodes error -match glob -result {*no hold_slack_ns}

test timing-unconstrained {a slack of 1e30 is no constrained path, not a pass} -body {
    corner slow flow_timing_unconstrained.txt
} -returnCodes error -match glob -result {*means no constrained path}

test timing-unannotated {drivers without parasitics are an error} -body {
    corner slow flow_timing_unannotated.txt
} -returnCodes error -match glob -result {*4 drivers have no parasitics}

# ---------------------------------------------------------------------------
# Worst over the corners
# ---------------------------------------------------------------------------

# The slow corner has the worse setup slack, the fast one the worse hold
test worst-slow-first {slow setup and fast hold are picked, slow given first} -body {
    lull::flow::worst [dict create slow [corner slow] fast [corner fast]]
} -result {setup_slack_ns 17.3023 hold_slack_ns 0.096}

test worst-fast-first {slow setup and fast hold are picked, fast given first} -body {
    lull::flow::worst [dict create fast [corner fast] slow [corner slow]]
} -result {setup_slack_ns 17.3023 hold_slack_ns 0.096}

test worst-negative {a negative setup slack at the fast corner wins over a positive one} -body {
    lull::flow::worst [dict create slow [corner slow] fast [corner fast flow_timing_negative.txt]]
} -result {setup_slack_ns -0.25 hold_slack_ns 0.3672}

test worst-empty {no corner is an error} -body {
    lull::flow::worst {}
} -returnCodes error -result {no corner given}

# ---------------------------------------------------------------------------
# Flow metrics
# ---------------------------------------------------------------------------

test route-clean {the violations after the last iteration are read, not the first one's} -body {
    lull::flow::route_violations [file join $cases flow_route_clean.json]
} -result 0

test route-dirty {violations left by the router are counted} -body {
    lull::flow::route_violations [file join $cases flow_route_dirty.json]
} -result 12

test route-cut {a metrics file without the final count is an error} -body {
    lull::flow::route_violations [file join $cases flow_route_cut.json]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}

test route-garbled {a count that is not a number is an error} -body {
    lull::flow::route_violations [file join $cases flow_route_garbled.json]
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors is not a number*}

test route-missing {a missing metrics file is an error} -body {
    lull::flow::route_violations [file join $cases flow_route_none.json]
} -returnCodes error -match glob -result {*flow_route_none.json*}

test metric-cells {cell count and area are read from the final metrics} -body {
    set path [file join $cases flow_report.json]
    list [lull::flow::metric $path finish__design__instance__count__stdcell] \
         [lull::flow::metric $path finish__design__instance__area__stdcell]
} -result {232 3556.22}

# ---------------------------------------------------------------------------
# CPU time
# ---------------------------------------------------------------------------

test cpu-known {the children's user and system time are added} -body {
    lull::flow::cpu_seconds [file join $cases flow_cpu.txt]
} -result 69.75

test cpu-cut {output of times without the children's line is an error} -body {
    lull::flow::cpu_seconds [file join $cases flow_cpu_cut.txt]
} -returnCodes error -match glob -result {*not the output of times}

cleanupTests
