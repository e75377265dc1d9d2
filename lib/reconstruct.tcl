# ---------------------------------------------------------------------------
# reconstruct.tcl   CR-RC pulse peak and arrival time from four samples
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::lull::reconstruct {
    namespace export pulse deconvolve series expected_flags wrong_flags worst

    # eta may leave [0, 1] by this much before the hit is rejected, to allow
    # for noise and chain latency on a hit right at S1 or S2
    variable tolerance 0.02
}

# ---------------------------------------------------------------------------
# Argument checks
# ---------------------------------------------------------------------------

proc ::lull::reconstruct::CheckNumber {name value} {
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        return -code error -errorcode {LULL RECONSTRUCT VALUE} \
            "$name is not a finite number: \"$value\""
    }
}

proc ::lull::reconstruct::CheckPositive {name value} {
    CheckNumber $name $value
    if {$value <= 0} {
        return -code error -errorcode {LULL RECONSTRUCT VALUE} \
            "$name must be positive, got $value"
    }
}

proc ::lull::reconstruct::CheckFour {name values} {
    if {[catch {llength $values} count] || $count != 4} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "$name needs exactly four values, got \"$values\""
    }
    set index 0
    foreach value $values {
        CheckNumber "$name $index" $value
        incr index
    }
}

# ---------------------------------------------------------------------------
# Closed form
# ---------------------------------------------------------------------------

# Takes pedestal-subtracted samples A0..A3 and returns a dict with the pulse
# peak (amplitude, same unit as the samples), the arrival time after S1
# (time, unit of period), eta, the two deconvolved values and an empty flag.
# With -limit, samples beyond the linear range give only "flag overflow".
proc ::lull::reconstruct::deconvolve {samples tau period args} {
    variable tolerance
    set allowance $tolerance
    if {[llength $args] % 2 != 0} {
        return -code error -errorcode {LULL RECONSTRUCT OPTION} \
            "option \"[lindex $args end]\" needs a value"
    }
    foreach {option value} $args {
        switch -- $option {
            -limit     { set limit $value }
            -tolerance { set allowance $value }
            default {
                return -code error -errorcode {LULL RECONSTRUCT OPTION} \
                    "unknown option \"$option\", must be -limit or -tolerance"
            }
        }
    }
    CheckFour samples $samples
    CheckPositive tau $tau
    CheckPositive period $period
    CheckNumber tolerance $allowance
    if {[info exists limit]} {
        CheckPositive limit $limit
        if {[Beyond $samples $limit]} {
            return [dict create flag overflow]
        }
    }

    lassign $samples a0 a1 a2 a3
    set x [expr {double($period) / $tau}]
    set a [expr {exp(-$x)}]

    # deconvolution of the CR-RC response
    set i1 [expr {($a2 - 2.0*$a*$a1 + $a*$a*$a0) / ($x*$a)}]
    set i2 [expr {($a3 - 2.0*$a*$a2 + $a*$a*$a1) / ($x*$a)}]
    if {$i1 <= 0} {
        return -code error -errorcode {LULL RECONSTRUCT NOHIT} \
            "no hit between S1 and S2 (I1 = $i1)"
    }
    set eta [expr {$i2 / ($a*$i1 + $i2)}]
    if {$eta < -$allowance || $eta > 1.0 + $allowance} {
        return -code error -errorcode {LULL RECONSTRUCT NOHIT} \
            "no hit between S1 and S2 (eta = $eta)"
    }

    # The closed form (I1 + I2/a) exp(-eta x) is e times the peak of
    # A (t/tau) exp(1 - t/tau), so exp(-1) is folded in to return the peak.
    set amplitude [expr {($i1 + $i2/$a) * exp(-$eta*$x - 1.0)}]

    dict create amplitude $amplitude time [expr {$eta * $period}] \
        eta $eta i1 $i1 i2 $i2 flag ""
}

# Takes raw samples S0..S3 and their pedestals, returns the same dict.
proc ::lull::reconstruct::pulse {samples pedestals tau period args} {
    deconvolve [Subtract $samples $pedestals] $tau $period {*}$args
}

proc ::lull::reconstruct::Subtract {samples pedestals} {
    CheckFour samples $samples
    CheckFour pedestals $pedestals
    lmap sample $samples pedestal $pedestals {
        expr {$sample - $pedestal}
    }
}

# The linear range is taken as the same on both sides of the pedestal.
proc ::lull::reconstruct::Beyond {samples limit} {
    foreach sample $samples {
        if {abs($sample) > $limit} {
            return 1
        }
    }
    return 0
}

# ---------------------------------------------------------------------------
# Acquisitions in the order taken
# ---------------------------------------------------------------------------

# Takes a list of acquisitions, each a pair of raw samples and pedestals, and
# returns one result dict each. The acquisition after an overflow is flagged
# after_overflow and not reconstructed, because the clipped hit's tail is
# still on it (20 fC at slow_cold moves a 0.5 fC hit that follows by about
# 4 %). That flag alone does not pass on to the next acquisition.
proc ::lull::reconstruct::series {acquisitions tau period limit args} {
    CheckPositive tau $tau
    CheckPositive period $period
    CheckPositive limit $limit
    if {[catch {llength $acquisitions}]} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "acquisitions are not a list: \"$acquisitions\""
    }
    set results {}
    set previous ""
    set index 0
    foreach acquisition $acquisitions {
        if {[catch {llength $acquisition} count] || $count != 2} {
            return -code error -errorcode {LULL RECONSTRUCT COUNT} \
                "acquisition $index is not a pair of samples and pedestals"
        }
        lassign $acquisition samples pedestals
        if {[catch {
            set subtracted [Subtract $samples $pedestals]
            if {$previous eq "overflow" && ![Beyond $subtracted $limit]} {
                dict create flag after_overflow
            } else {
                deconvolve $subtracted $tau $period -limit $limit {*}$args
            }
        } result options]} {
            return -code error -errorcode [dict get $options -errorcode] \
                "acquisition $index: $result"
        }
        lappend results $result
        set previous [dict get $result flag]
        incr index
    }
    return $results
}

# ---------------------------------------------------------------------------
# Flags against the hit charge
# ---------------------------------------------------------------------------

# Flags that the acquisitions of one run must carry, in the order taken,
# from the charge of each hit and the linear range of its phase: overflow
# beyond the range, after_overflow right after an overflow, and empty
# otherwise.
proc ::lull::reconstruct::expected_flags {charges ranges} {
    if {[catch {llength $charges} count] || [catch {llength $ranges} other]
            || $count != $other} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "each charge needs its range: \"$charges\" and \"$ranges\""
    }
    set flags {}
    set previous ""
    set index 0
    foreach charge $charges range $ranges {
        CheckNumber "charge $index" $charge
        CheckNumber "range $index" $range
        if {$charge < 0 || $range < 0} {
            return -code error -errorcode {LULL RECONSTRUCT VALUE} \
                "acquisition $index has a negative charge or range"
        }
        if {$charge > $range} {
            set flag overflow
        } elseif {$previous eq "overflow"} {
            set flag after_overflow
        } else {
            set flag ""
        }
        lappend flags $flag
        set previous $flag
        incr index
    }
    return $flags
}

# Wrong flags of acquisitions against those expected, as a dict of missing
# and extra. An expected after_overflow is also met by overflow, because
# the acquisition after a clipped one can be clipped itself.
proc ::lull::reconstruct::wrong_flags {expected found} {
    if {[catch {llength $expected} count] || [catch {llength $found} other]
            || $count != $other} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "flags expected and found differ in number: \"$expected\" and \"$found\""
    }
    set missing 0
    set extra 0
    set index 0
    foreach want $expected have $found {
        foreach flag [list $want $have] {
            if {$flag ni {"" overflow after_overflow}} {
                return -code error -errorcode {LULL RECONSTRUCT FLAG} \
                    "acquisition $index has an unknown flag \"$flag\""
            }
        }
        if {$want eq "" && $have ne ""} {
            incr extra
        } elseif {$want eq "overflow" && $have ne "overflow"} {
            incr missing
        } elseif {$want eq "after_overflow" && $have eq ""} {
            incr missing
        }
        incr index
    }
    dict create missing $missing extra $extra
}

# ---------------------------------------------------------------------------
# Worst of phases
# ---------------------------------------------------------------------------

proc ::lull::reconstruct::worst {values} {
    if {[llength $values] == 0} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "worst of an empty list"
    }
    set index 0
    foreach value $values {
        CheckNumber "value $index" $value
        incr index
    }
    tcl::mathfunc::max {*}$values
}

package provide lull::reconstruct 1.0
