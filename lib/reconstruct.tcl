# ---------------------------------------------------------------------------
# reconstruct.tcl   shaped pulse peak and arrival time from four samples
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::lull::reconstruct {
    namespace export pulse deconvolve series expected_flags wrong_flags worst

    # eta may leave [0, 1] by this much before the hit is rejected, to allow
    # for noise and chain latency on a hit right at S1 or S2
    variable tolerance 0.02

    # residual at S0 and S1 (sigma) beyond which a hit is flagged pileup
    variable threshold 5.0

    # amplitude error beyond which a hit after another must be flagged pileup
    variable spoiled 0.03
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

# Returns the slow and the fast constant. A single constant stands for both.
proc ::lull::reconstruct::CheckTaus {taus} {
    if {[catch {llength $taus} count] || $count < 1 || $count > 2} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "taus needs one or two time constants, got \"$taus\""
    }
    if {$count == 1} {
        set tau [lindex $taus 0]
        CheckPositive tau $tau
        return [list $tau $tau]
    }
    set index 0
    foreach tau $taus {
        CheckPositive "tau $index" $tau
        incr index
    }
    list [tcl::mathfunc::max {*}$taus] [tcl::mathfunc::min {*}$taus]
}

# Returns the covariance of S0 and S1 as {c00 c01 c11}. The whole matrix
# must be symmetric and that block positive definite.
proc ::lull::reconstruct::CheckNoise {matrix} {
    if {[catch {llength $matrix} count] || $count != 4} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "noise needs four rows of four values, got \"$matrix\""
    }
    set row 0
    foreach values $matrix {
        if {[catch {llength $values} count] || $count != 4} {
            return -code error -errorcode {LULL RECONSTRUCT COUNT} \
                "noise row $row needs four values, got \"$values\""
        }
        set column 0
        foreach value $values {
            CheckNumber "noise row $row column $column" $value
            incr column
        }
        incr row
    }
    for {set row 1} {$row < 4} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            set lower [lindex $matrix $row $column]
            set upper [lindex $matrix $column $row]
            if {abs($lower - $upper) > 1e-9 * (abs($lower) + abs($upper))} {
                return -code error -errorcode {LULL RECONSTRUCT VALUE} \
                    "noise is not symmetric at row $row, column $column"
            }
        }
    }
    lassign [lindex $matrix 0] c00 c01
    set c11 [lindex $matrix 1 1]
    if {$c00 <= 0 || $c00 * $c11 - $c01 * $c01 <= 0} {
        return -code error -errorcode {LULL RECONSTRUCT VALUE} \
            "noise of S0 and S1 is not positive definite"
    }
    list [expr {double($c00)}] [expr {double($c01)}] [expr {double($c11)}]
}

# ---------------------------------------------------------------------------
# Two-pole pulse
# ---------------------------------------------------------------------------

# (1 - exp(-z))/z, summed as its series near zero where the difference
# cancels, so that the pulse stays exact as the two constants meet
proc ::lull::reconstruct::Phi {z} {
    if {abs($z) > 0.1} {
        return [expr {(1.0 - exp(-$z)) / $z}]
    }
    set sum 1.0
    set term 1.0
    for {set n 2} {$n <= 13} {incr n} {
        set term [expr {-$term * $z / $n}]
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Unit pulse (exp(-t/ts) - exp(-t/tf))/(1/tf - 1/ts) and its slope at t
# after the start, as a pair. Before the start this is the same expression
# continued, which the solve needs inside the tolerance. Equal constants
# give t exp(-t/tau).
proc ::lull::reconstruct::Shape {time slow fast} {
    set z [expr {$time * (1.0 / $fast - 1.0 / $slow)}]
    set phi [Phi $z]
    set decay [expr {exp(-$time / $slow)}]
    list [expr {$time * $decay * $phi}] \
        [expr {$decay * (1.0 - $z * $phi - $time * $phi / $slow)}]
}

# ts tf ln(ts/tf)/(ts - tf), with the log ratio summed as a series near
# equal constants, where the peak time tends to tau
proc ::lull::reconstruct::PeakTime {slow fast} {
    set excess [expr {double($slow) / $fast - 1.0}]
    if {$excess > 0.1} {
        return [expr {$slow * log(double($slow) / $fast) / $excess}]
    }
    set sum 1.0
    set power 1.0
    for {set n 2} {$n <= 17} {incr n} {
        set power [expr {-$power * $excess}]
        set sum [expr {$sum + $power / $n}]
    }
    expr {$slow * $sum}
}

# Kernel values N1 = p(dT) and N2 = p((1+d)T) - (a+b) p(dT) of a unit pulse
# that starts d periods before S2, returned as the ratio
# E = N2/(c N1 + N2), its slope in d and the denominator c N1 + N2.
proc ::lull::reconstruct::Response {delay period slow fast sum root} {
    lassign [Shape [expr {$delay * $period}] $slow $fast] p1 q1
    lassign [Shape [expr {(1.0 + $delay) * $period}] $slow $fast] p2 q2
    set n2 [expr {$p2 - $sum * $p1}]
    set m1 [expr {$period * $q1}]
    set m2 [expr {$period * ($q2 - $sum * $q1)}]
    set denominator [expr {$root * $p1 + $n2}]
    list [expr {$n2 / $denominator}] \
        [expr {$root * ($m2 * $p1 - $n2 * $m1) / ($denominator * $denominator)}] \
        $denominator
}

# Solves E(1 - eta) = ratio for eta between low and high, over which E
# falls with d. Newton steps start at the ratio, which is the answer for
# equal constants, and bisection takes over when a step leaves the bracket.
proc ::lull::reconstruct::Solve {ratio low high period slow fast sum root} {
    set eta [expr {min(max($ratio, $low), $high)}]
    for {set step 0} {$step < 200} {incr step} {
        lassign [Response [expr {1.0 - $eta}] $period $slow $fast $sum $root] \
            value slope
        set miss [expr {$value - $ratio}]
        if {$miss == 0} {
            break
        }
        if {$miss < 0} {
            set low $eta
        } else {
            set high $eta
        }
        set next $low
        if {$slope < 0} {
            set next [expr {$eta + $miss / $slope}]
        }
        if {$next <= $low || $next >= $high} {
            set next [expr {0.5 * ($low + $high)}]
        }
        set change [expr {abs($next - $eta)}]
        set eta $next
        if {$change < 1e-15} {
            break
        }
    }
    return $eta
}

# ---------------------------------------------------------------------------
# Closed form
# ---------------------------------------------------------------------------

# Takes pedestal-subtracted samples A0..A3 and the shaper's time constants,
# one for CR-RC or the two of unequal poles in either order, and returns a
# dict with the pulse peak (amplitude, same unit as the samples), the
# arrival time after S1 less the latency (time, unit of period), eta, the
# two deconvolved values and an empty flag. With -limit, samples beyond the
# linear range give only "flag overflow". With -noise, the residual at S0
# and S1 (sigma) is added and beyond -threshold the flag is pileup.
proc ::lull::reconstruct::deconvolve {samples taus period args} {
    variable tolerance
    variable threshold
    set allowance $tolerance
    set latency 0.0
    if {[llength $args] % 2 != 0} {
        return -code error -errorcode {LULL RECONSTRUCT OPTION} \
            "option \"[lindex $args end]\" needs a value"
    }
    foreach {option value} $args {
        switch -- $option {
            -latency   { set latency $value }
            -limit     { set limit $value }
            -noise     { set noise $value }
            -threshold { set sigmas $value }
            -tolerance { set allowance $value }
            default {
                return -code error -errorcode {LULL RECONSTRUCT OPTION} \
                    "unknown option \"$option\", must be -latency, -limit,\
                     -noise, -threshold or -tolerance"
            }
        }
    }
    CheckFour samples $samples
    lassign [CheckTaus $taus] slow fast
    CheckPositive period $period
    CheckNumber tolerance $allowance
    if {$allowance <= -0.5} {
        return -code error -errorcode {LULL RECONSTRUCT VALUE} \
            "tolerance must be above -0.5, got $allowance"
    }
    CheckNumber latency $latency
    if {[info exists noise]} {
        lassign [CheckNoise $noise] c00 c01 c11
        if {![info exists sigmas]} {
            set sigmas $threshold
        }
        CheckPositive threshold $sigmas
    } elseif {[info exists sigmas]} {
        return -code error -errorcode {LULL RECONSTRUCT OPTION} \
            "option \"-threshold\" needs -noise"
    }
    if {[info exists limit]} {
        CheckPositive limit $limit
        if {[Beyond $samples $limit]} {
            return [dict create flag overflow]
        }
    }

    lassign $samples a0 a1 a2 a3
    set a [expr {exp(-double($period) / $slow)}]
    set b [expr {exp(-double($period) / $fast)}]
    set sum [expr {$a + $b}]
    set root [expr {sqrt($a * $b)}]

    # deconvolution of the two-pole response
    set d1 [expr {$a2 - $sum * $a1 + $a * $b * $a0}]
    set d2 [expr {$a3 - $sum * $a2 + $a * $b * $a1}]

    # I1 and I2 are D1 and D2 over p(T)/sqrt(ts tf), which is x a for
    # equal constants, so they keep the CR-RC values.
    set scale [expr {double($period) / sqrt($slow * $fast) * $a
        * [Phi [expr {$period * (1.0 / $fast - 1.0 / $slow)}]]}]
    set i1 [expr {$d1 / $scale}]
    set i2 [expr {$d2 / $scale}]
    if {$i1 <= 0} {
        return -code error -errorcode {LULL RECONSTRUCT NOHIT} \
            "no hit between S1 and S2 (I1 = $i1)"
    }

    # ratio against its range over the tolerance
    set ratio [expr {$d2 / ($root * $d1 + $d2)}]
    set low [expr {-$allowance}]
    set high [expr {1.0 + $allowance}]
    set bottom [lindex [Response $high $period $slow $fast $sum $root] 0]
    set top [lindex [Response $low $period $slow $fast $sum $root] 0]
    if {$ratio < $bottom || $ratio > $top} {
        # eta read off the chord of E, which is exact for equal constants
        set eta [expr {$low + ($ratio - $bottom) * ($high - $low)
            / ($top - $bottom)}]
        return -code error -errorcode {LULL RECONSTRUCT NOHIT} \
            "no hit between S1 and S2 (eta = $eta)"
    }

    # arrival, size and peak
    set eta [Solve $ratio $low $high $period $slow $fast $sum $root]
    set delay [expr {1.0 - $eta}]
    set response [lindex [Response $delay $period $slow $fast $sum $root] 2]
    set size [expr {($root * $d1 + $d2) / $response}]
    set amplitude [expr {$size * [lindex [Shape [PeakTime $slow $fast] \
        $slow $fast] 0]}]
    set result [dict create amplitude $amplitude \
        time [expr {$eta * $period - $latency}] eta $eta i1 $i1 i2 $i2 flag ""]
    if {![info exists noise]} {
        return $result
    }

    # The fitted pulse is zero at S0 and S1 unless eta fell below zero
    # inside the tolerance, when its value at S1 is taken off as well.
    set residuals {}
    foreach index {0 1} sample [list $a0 $a1] {
        set after [expr {($index - 1.0 - $eta) * $period}]
        set fitted [expr {$after > 0
            ? $size * [lindex [Shape $after $slow $fast] 0] : 0.0}]
        lappend residuals [expr {$sample - $fitted}]
    }
    lassign $residuals r0 r1
    set chi2 [expr {($c11 * $r0 * $r0 - 2.0 * $c01 * $r0 * $r1
        + $c00 * $r1 * $r1) / ($c00 * $c11 - $c01 * $c01)}]
    set residual [expr {sqrt(max($chi2, 0.0))}]
    dict set result residual $residual
    if {$residual > $sigmas} {
        dict set result flag pileup
    }
    return $result
}

# Takes raw samples S0..S3 and their pedestals, returns the same dict.
proc ::lull::reconstruct::pulse {samples pedestals taus period args} {
    deconvolve [Subtract $samples $pedestals] $taus $period {*}$args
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
# 4 %). That flag alone does not pass on to the next acquisition. Options
# go to deconvolve, so -noise can flag pileup on the others.
proc ::lull::reconstruct::series {acquisitions taus period limit args} {
    CheckTaus $taus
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
                deconvolve $subtracted $taus $period -limit $limit {*}$args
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
# otherwise. Given the amplitude error of each acquisition (a fraction, or
# empty where none is known), a hit after an earlier charge must carry
# pileup when the error is beyond the spoiled bound and may carry either
# flag (any) within it. A hit with no charge before it stays empty.
proc ::lull::reconstruct::expected_flags {charges ranges args} {
    variable spoiled
    if {[llength $args] > 1} {
        return -code error -errorcode {TCL WRONGARGS} \
            "wrong # args: should be \"expected_flags charges ranges ?errors?\""
    }
    if {[catch {llength $charges} count] || [catch {llength $ranges} other]
            || $count != $other} {
        return -code error -errorcode {LULL RECONSTRUCT COUNT} \
            "each charge needs its range: \"$charges\" and \"$ranges\""
    }
    set judged [llength $args]
    if {$judged} {
        set errors [lindex $args 0]
        if {[catch {llength $errors} other] || $other != $count} {
            return -code error -errorcode {LULL RECONSTRUCT COUNT} \
                "each charge needs its error: \"$charges\" and \"$errors\""
        }
    } else {
        set errors [lrepeat $count ""]
    }
    set flags {}
    set previous ""
    set charged 0
    set index 0
    foreach charge $charges range $ranges error $errors {
        CheckNumber "charge $index" $charge
        CheckNumber "range $index" $range
        if {$error ne ""} {
            CheckNumber "error $index" $error
        }
        if {$charge < 0 || $range < 0} {
            return -code error -errorcode {LULL RECONSTRUCT VALUE} \
                "acquisition $index has a negative charge or range"
        }
        if {$charge > $range} {
            set flag overflow
        } elseif {$previous eq "overflow"} {
            set flag after_overflow
        } elseif {!$judged || !$charged} {
            set flag ""
        } elseif {$error eq ""} {
            return -code error -errorcode {LULL RECONSTRUCT VALUE} \
                "acquisition $index follows a charge and needs its error"
        } elseif {abs($error) > $spoiled} {
            set flag pileup
        } else {
            set flag any
        }
        lappend flags $flag
        set previous $flag
        if {$charge > 0} {
            set charged 1
        }
        incr index
    }
    return $flags
}

# Wrong flags of acquisitions against those expected, as a dict of missing
# and extra. An expected after_overflow is also met by overflow, because
# the acquisition after a clipped one can be clipped itself. An expected
# pileup is met only by pileup, and any by empty or pileup.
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
        if {$want ni {"" overflow after_overflow pileup any}} {
            return -code error -errorcode {LULL RECONSTRUCT FLAG} \
                "acquisition $index has an unknown flag \"$want\""
        }
        if {$have ni {"" overflow after_overflow pileup}} {
            return -code error -errorcode {LULL RECONSTRUCT FLAG} \
                "acquisition $index has an unknown flag \"$have\""
        }
        switch -- $want {
            "" {
                if {$have ne ""} {
                    incr extra
                }
            }
            overflow - pileup {
                if {$have ne $want} {
                    incr missing
                }
            }
            after_overflow {
                if {$have ni {after_overflow overflow}} {
                    incr missing
                }
            }
            any {
                if {$have ni {"" pileup}} {
                    incr extra
                }
            }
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
