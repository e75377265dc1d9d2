# ---------------------------------------------------------------------------
# shape.tcl   pulse fits and residues against CR-RC and two-pole pulses
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require lull::reconstruct 1.0

namespace eval ::lull::shape {
    namespace export read_wave residue crrc two_pole fit fit_residue

    # window of the baseline before the hit, seconds
    variable baseline_from 100e-9
    variable baseline_to   10e-9

    # start of the tail that the next acquisition reads, after the hit
    variable late_from     4e-6

    # fit limits
    variable step_limit    60
    variable ratio_limit   20.0
    variable latency_limit 100e-9
}

# ---------------------------------------------------------------------------
# Waveform file
# ---------------------------------------------------------------------------

# Reads the wrdata output of one linearised vector (time and value, one pair
# a line). Returns a dict of the time and value lists.
proc ::lull::shape::read_wave {path} {
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # wrdata ends every row with a newline, so a missing one means a cut file
    if {[string index $text end] ne "\n"} {
        return -code error -errorcode {LULL SHAPE FORMAT} \
            "$path: empty or truncated (no final newline)"
    }

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            return -code error -errorcode {LULL SHAPE FORMAT} \
                "$path line $number: expected two columns, got \"$line\""
        }
        lassign $line time value
        if {![IsFinite $time] || ![IsFinite $value]} {
            return -code error -errorcode {LULL SHAPE FORMAT} \
                "$path line $number: not a number pair: \"$line\""
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            return -code error -errorcode {LULL SHAPE FORMAT} \
                "$path line $number: time $time does not increase"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 2} {
        return -code error -errorcode {LULL SHAPE FORMAT} \
            "$path: fewer than two points"
    }
    dict create times $times values $values
}

proc ::lull::shape::IsFinite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) != Inf}
}

# ---------------------------------------------------------------------------
# Ideal pulse
# ---------------------------------------------------------------------------

# A u exp(1 - u) with u = (time - start)/tau, peak A at start + tau
proc ::lull::shape::crrc {peak start tau time} {
    if {$time <= $start} {
        return 0.0
    }
    set u [expr {($time - $start) / $tau}]
    expr {$peak * $u * exp(1.0 - $u)}
}

# u on the rise of u exp(1 - u) where the pulse reaches half its peak
proc ::lull::shape::HalfRise {} {
    set low 0.0
    set high 1.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle * exp(1.0 - $middle) < 0.5} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# u on the fall of u exp(1 - u) where the pulse drops to half its peak
proc ::lull::shape::HalfFall {} {
    set low 1.0
    set high 10.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle * exp(1.0 - $middle) > 0.5} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# ---------------------------------------------------------------------------
# Two-pole pulse
# ---------------------------------------------------------------------------

# (exp(-u/slow) - exp(-u/fast)) / (1/fast - 1/slow) with u = time - start,
# written as u exp(-u/slow) Phi(u (1/fast - 1/slow)) so that it stays exact
# as fast tends to slow, where it becomes crrc. Scaled to peak at its top.
# Phi and the peak time are the reconstruction's own, so the fit and the
# kernel take one pulse.
proc ::lull::shape::two_pole {peak start slow fast time} {
    foreach {name value} [list slow $slow fast $fast] {
        if {![IsFinite $value] || $value <= 0} {
            return -code error -errorcode {LULL SHAPE VALUE} \
                "$name must be a positive number, got \"$value\""
        }
    }
    if {$time <= $start} {
        return 0.0
    }

    # Slow goes first, so that Phi never sees a negative argument. Its
    # exponential would overflow far into the tail.
    if {$slow < $fast} {
        lassign [list $fast $slow] slow fast
    }
    set rate [expr {1.0 / $fast - 1.0 / $slow}]
    set top [::lull::reconstruct::PeakTime $slow $fast]
    set u [expr {$time - $start}]
    expr {$peak * $u * exp(($top - $u) / $slow) * [::lull::reconstruct::Phi [expr {$rate * $u}]]
          / ($top * [::lull::reconstruct::Phi [expr {$rate * $top}]])}
}

# ---------------------------------------------------------------------------
# Residue
# ---------------------------------------------------------------------------

# Compares a pulse that starts at hit with the ideal CR-RC pulse of the same
# peak and of peaking time tau, from hit to hit + span. The baseline is the
# mean over the 100 ns up to 10 ns before the hit. Returns a dict of
#   peak      height above the baseline
#   residue   difference of largest magnitude, signed, share of the peak
#   tail      the same from hit + tail_from on
#   lag       delay of the half-height point on the rise
proc ::lull::shape::residue {wave hit tau {span 5e-6} {tail_from 1e-6}} {
    variable baseline_from
    variable baseline_to
    foreach {name value} [list hit $hit tau $tau span $span tail_from $tail_from] {
        if {![IsFinite $value]} {
            return -code error -errorcode {LULL SHAPE VALUE} \
                "$name is not a finite number: \"$value\""
        }
    }
    if {$tau <= 0 || $span <= 0 || $tail_from >= $span} {
        return -code error -errorcode {LULL SHAPE VALUE} \
            "tau and span must be positive and tail_from below span"
    }
    set times [dict get $wave times]
    set values [dict get $wave values]
    set stop [expr {$hit + $span}]
    if {[lindex $times 0] > $hit - $baseline_from || [lindex $times end] < $stop} {
        return -code error -errorcode {LULL SHAPE RANGE} \
            "the record must run from [expr {$hit - $baseline_from}] to $stop s"
    }

    # baseline and peak
    set sum 0.0
    set count 0
    set peak -Inf
    foreach time $times value $values {
        if {$time >= $hit - $baseline_from && $time <= $hit - $baseline_to} {
            set sum [expr {$sum + $value}]
            incr count
        }
        if {$time >= $hit && $time <= $stop} {
            set peak [expr {max($peak, $value)}]
        }
    }
    if {$count == 0} {
        return -code error -errorcode {LULL SHAPE RANGE} \
            "no point of the baseline before the hit"
    }
    set base [expr {$sum / $count}]
    set peak [expr {$peak - $base}]
    if {$peak <= 0} {
        return -code error -errorcode {LULL SHAPE NOHIT} \
            "the pulse does not rise above its baseline"
    }

    # residue, tail and the half-height crossing
    set residue 0.0
    set tail 0.0
    set crossing ""
    set previous_time $hit
    set previous_level 0.0
    foreach time $times value $values {
        if {$time < $hit || $time > $stop} {
            continue
        }
        set level [expr {$value - $base}]
        set difference [expr {($level - [crrc $peak $hit $tau $time]) / $peak}]
        if {abs($difference) > abs($residue)} {
            set residue $difference
        }
        if {$time >= $hit + $tail_from && abs($difference) > abs($tail)} {
            set tail $difference
        }
        if {$crossing eq "" && $level >= $peak / 2.0} {
            set crossing [expr {$previous_time + ($time - $previous_time)
                * ($peak / 2.0 - $previous_level) / ($level - $previous_level)}]
        }
        set previous_time $time
        set previous_level $level
    }
    set lag [expr {$crossing - $hit - [HalfRise] * $tau}]
    dict create peak $peak residue $residue tail $tail lag $lag
}

# ---------------------------------------------------------------------------
# Record window
# ---------------------------------------------------------------------------

proc ::lull::shape::CheckFinite {name value} {
    if {![IsFinite $value]} {
        return -code error -errorcode {LULL SHAPE VALUE} \
            "$name is not a finite number: \"$value\""
    }
}

# Returns the baseline (taken as residue takes it) and the times and levels
# above it of the points from hit to hit + span.
proc ::lull::shape::Window {wave hit span} {
    variable baseline_from
    variable baseline_to
    if {[catch {dict get $wave times} times] || [catch {dict get $wave values} values]
            || [llength $times] != [llength $values]} {
        return -code error -errorcode {LULL SHAPE FORMAT} \
            "the record needs time and value lists of equal length"
    }
    set stop [expr {$hit + $span}]
    if {[llength $times] < 2 || [lindex $times 0] > $hit - $baseline_from
            || [lindex $times end] < $stop} {
        return -code error -errorcode {LULL SHAPE RANGE} \
            "the record must run from [expr {$hit - $baseline_from}] to $stop s"
    }

    set sum 0.0
    set count 0
    set inside {}
    set levels {}
    foreach time $times value $values {
        if {$time >= $hit - $baseline_from && $time <= $hit - $baseline_to} {
            set sum [expr {$sum + $value}]
            incr count
        } elseif {$time >= $hit && $time <= $stop} {
            lappend inside $time
            lappend levels $value
        }
    }
    if {$count == 0} {
        return -code error -errorcode {LULL SHAPE RANGE} \
            "no point of the baseline before the hit"
    }
    set base [expr {$sum / $count}]
    list $base $inside [lmap value $levels {expr {$value - $base}}]
}

# ---------------------------------------------------------------------------
# Two-pole fit
# ---------------------------------------------------------------------------

# Least-squares fit of two_pole to the record from hit to hit + span, after
# the baseline is taken off. Every point is weighted by the time it stands
# for (trapezoid), so that the simulator's dense steps on the edge do not
# outweigh the tail. Returns a dict of
#   peak      height of the fitted pulse, volts
#   slow      larger time constant, seconds
#   fast      smaller time constant, seconds
#   latency   start of the fitted pulse after the hit, seconds
#   rms       rms misfit over the window, share of the peak
#   points    number of points in the window
# The fit fails when it does not converge or its pulse is not physical.
proc ::lull::shape::fit {wave hit {span 8e-6}} {
    variable step_limit
    variable ratio_limit
    variable latency_limit
    CheckFinite hit $hit
    CheckFinite span $span
    if {$span <= 0} {
        return -code error -errorcode {LULL SHAPE VALUE} \
            "span must be positive, got $span"
    }
    lassign [Window $wave $hit $span] base times levels
    set count [llength $times]
    if {$count < 8} {
        return -code error -errorcode {LULL SHAPE RANGE} \
            "only $count points from the hit to hit + span"
    }

    # microseconds after the hit, trapezoid weights
    set offsets [lmap time $times {expr {($time - $hit) * 1e6}}]
    set weights {}
    set last [expr {$count - 1}]
    for {set index 0} {$index < $count} {incr index} {
        set before [lindex $offsets [expr {max($index - 1, 0)}]]
        set after [lindex $offsets [expr {min($index + 1, $last)}]]
        lappend weights [expr {($after - $before) / 2.0}]
    }
    set duration [expr {[lindex $offsets end] - [lindex $offsets 0]}]

    # The poles are fitted as their mean rate and q, the square of half
    # their difference, because the pulse is even in that difference. With
    # slow and fast as parameters the normal matrix is singular where they
    # are equal (CR-RC). Negative q is a ringing pulse, smooth across zero.
    set params [Guess $offsets $levels]
    lassign $params amplitude start mean
    set scales [list [expr {abs($amplitude)}] [expr {1.0 / $mean}] $mean [expr {$mean**2}]]

    # Levenberg-Marquardt, with the damping of Nielsen (gain ratio)
    lassign [Pass $offsets $levels $weights $params] cost normal gradient
    set damping 1e-3
    set growth 2.0
    set converged 0
    for {set step 0} {$step < $step_limit} {incr step} {
        set matrix {}
        set row 0
        foreach line $normal {
            lset line $row [expr {[lindex $line $row] * (1.0 + $damping)}]
            lappend matrix $line
            incr row
        }
        if {[catch {Solve $matrix $gradient} change]} {
            break
        }
        # A step below 1e-10 of the scale ends the fit whether it is taken or
        # not, because at the optimum rounding alone decides if the cost falls.
        set trial [lmap value $params delta $change {expr {$value + $delta}}]
        set small 1
        set predicted 0.0
        set row 0
        foreach delta $change scale $scales slope $gradient {
            if {abs($delta) > 1e-10 * $scale} {
                set small 0
            }
            set predicted [expr {$predicted + $delta * ($slope
                + $damping * [lindex $normal $row $row] * $delta)}]
            incr row
        }

        # an overflow on a wild step counts as a worse fit
        if {![catch {Pass $offsets $levels $weights $trial} result]
                && [lindex $result 0] < $cost && $predicted > 0} {
            set gain [expr {($cost - [lindex $result 0]) / $predicted}]
            set params $trial
            lassign $result cost normal gradient
            set damping [expr {$damping * max(1.0 / 3.0, 1.0 - (2.0 * $gain - 1.0)**3)}]
            set growth 2.0
        } else {
            set damping [expr {$damping * $growth}]
            set growth [expr {$growth * 2.0}]
        }
        if {$small} {
            set converged 1
            break
        }
    }
    if {!$converged} {
        return -code error -errorcode {LULL SHAPE FIT} \
            "the two-pole fit does not converge in $step_limit steps"
    }

    # Rounding leaves q a little below zero on a CR-RC pulse, so a q that
    # small is read as equal poles.
    lassign $params amplitude start mean spread
    if {$spread < 0} {
        if {-$spread > (1e-3 * $mean)**2} {
            return -code error -errorcode {LULL SHAPE FIT} \
                "the fitted pulse rings (complex poles)"
        }
        set spread 0.0
    }
    set low [expr {$mean - sqrt($spread)}]
    set high [expr {$mean + sqrt($spread)}]
    if {$low <= 0} {
        return -code error -errorcode {LULL SHAPE FIT} \
            "a fitted time constant is not positive"
    }
    if {$high / $low > $ratio_limit} {
        return -code error -errorcode {LULL SHAPE FIT} \
            "the fitted time constants differ by more than $ratio_limit times"
    }
    set delay [expr {$start * 1e-6}]
    if {abs($delay) > $latency_limit} {
        return -code error -errorcode {LULL SHAPE FIT} \
            "the fitted latency $delay s is beyond $latency_limit s"
    }
    set top [::lull::reconstruct::PeakTime [expr {1.0 / $low}] [expr {1.0 / $high}]]
    set peak [expr {$amplitude * $top * exp(-$low * $top)
                    * [::lull::reconstruct::Phi [expr {($high - $low) * $top}]]}]
    if {$peak <= 0} {
        return -code error -errorcode {LULL SHAPE FIT} \
            "the fitted peak is not positive"
    }
    dict create peak $peak slow [expr {1e-6 / $low}] fast [expr {1e-6 / $high}] \
        latency $delay rms [expr {sqrt($cost / $duration) / $peak}] points $count
}

# Starting point {amplitude start mean spread} from the CR-RC pulse of the
# same peak and the same half-height crossings
proc ::lull::shape::Guess {offsets levels} {
    set top 0
    set index 0
    foreach level $levels {
        if {$level > [lindex $levels $top]} {
            set top $index
        }
        incr index
    }
    set peak [lindex $levels $top]
    if {$peak <= 0} {
        return -code error -errorcode {LULL SHAPE NOHIT} \
            "the pulse does not rise above its baseline"
    }
    set half [expr {$peak / 2.0}]

    # half-height crossings on the rise and on the fall
    set rise [lindex $offsets 0]
    for {set index $top} {$index > 0} {incr index -1} {
        set level [lindex $levels [expr {$index - 1}]]
        if {$level < $half} {
            set rise [Cross $offsets $levels [expr {$index - 1}] $half]
            break
        }
    }
    set fall ""
    for {set index $top} {$index < [llength $levels] - 1} {incr index} {
        if {[lindex $levels [expr {$index + 1}]] < $half} {
            set fall [Cross $offsets $levels $index $half]
            break
        }
    }

    if {$fall ne ""} {
        set tau [expr {($fall - $rise) / ([HalfFall] - [HalfRise])}]
    } else {
        set tau [expr {([lindex $offsets $top] - $rise) / (1.0 - [HalfRise])}]
    }
    if {$tau <= 0} {
        return -code error -errorcode {LULL SHAPE NOHIT} \
            "the pulse has no rise in the window"
    }
    list [expr {$peak * exp(1.0) / $tau}] [expr {$rise - [HalfRise] * $tau}] \
        [expr {1.0 / $tau}] 0.0
}

# time where the line from point index to the next one crosses level
proc ::lull::shape::Cross {offsets levels index level} {
    set time [lindex $offsets $index]
    set next [lindex $offsets [expr {$index + 1}]]
    set from [lindex $levels $index]
    set to [lindex $levels [expr {$index + 1}]]
    expr {$time + ($next - $time) * ($level - $from) / ($to - $from)}
}

# One pass over the window at {amplitude start mean spread}, times in us.
# Returns the weighted sum of squared misfits, the normal matrix and the
# right-hand side of the Gauss-Newton step.
proc ::lull::shape::Pass {offsets levels weights params} {
    lassign $params amplitude start mean spread
    set half [expr {sqrt(abs($spread))}]
    set cost 0.0
    foreach name {a11 a12 a13 a14 a22 a23 a24 a33 a34 a44 g1 g2 g3 g4} {
        set $name 0.0
    }

    # sine and cosine are hyperbolic for q > 0, with exp(-mean u) in both
    foreach offset $offsets level $levels weight $weights {
        set u [expr {$offset - $start}]
        if {$u <= 0.0} {
            set cost [expr {$cost + $weight * $level * $level}]
            continue
        }
        set w [expr {$spread * $u * $u}]
        if {$w > 1e-2} {
            set decay_slow [expr {exp(($half - $mean) * $u)}]
            set decay_fast [expr {exp(-($half + $mean) * $u)}]
            set sine [expr {($decay_slow - $decay_fast) / (2.0 * $half)}]
            set cosine [expr {($decay_slow + $decay_fast) / 2.0}]
            set bend [expr {($u * $cosine - $sine) / (2.0 * $spread)}]
        } elseif {$w < -1e-2} {
            set decay [expr {exp(-$mean * $u)}]
            set sine [expr {$decay * sin($half * $u) / $half}]
            set cosine [expr {$decay * cos($half * $u)}]
            set bend [expr {($u * $cosine - $sine) / (2.0 * $spread)}]
        } else {
            set decay [expr {exp(-$mean * $u)}]
            set sine [expr {$decay * $u * (1.0 + $w * (1.0 / 6.0 + $w * (1.0 / 120.0
                + $w * (1.0 / 5040.0 + $w / 362880.0))))}]
            set cosine [expr {$decay * (1.0 + $w * (0.5 + $w * (1.0 / 24.0
                + $w * (1.0 / 720.0 + $w / 40320.0))))}]
            set bend [expr {$decay * $u * $u * $u * (1.0 / 6.0 + $w * (1.0 / 60.0
                + $w * (1.0 / 1680.0 + $w * (1.0 / 90720.0 + $w / 7983360.0))))}]
        }

        # derivatives by amplitude, start, mean and spread
        set miss [expr {$level - $amplitude * $sine}]
        set j1 $sine
        set j2 [expr {$amplitude * ($mean * $sine - $cosine)}]
        set j3 [expr {-$amplitude * $u * $sine}]
        set j4 [expr {$amplitude * $bend}]
        set cost [expr {$cost + $weight * $miss * $miss}]
        set k1 [expr {$weight * $j1}]
        set k2 [expr {$weight * $j2}]
        set k3 [expr {$weight * $j3}]
        set k4 [expr {$weight * $j4}]
        set a11 [expr {$a11 + $k1 * $j1}]
        set a12 [expr {$a12 + $k1 * $j2}]
        set a13 [expr {$a13 + $k1 * $j3}]
        set a14 [expr {$a14 + $k1 * $j4}]
        set a22 [expr {$a22 + $k2 * $j2}]
        set a23 [expr {$a23 + $k2 * $j3}]
        set a24 [expr {$a24 + $k2 * $j4}]
        set a33 [expr {$a33 + $k3 * $j3}]
        set a34 [expr {$a34 + $k3 * $j4}]
        set a44 [expr {$a44 + $k4 * $j4}]
        set g1 [expr {$g1 + $k1 * $miss}]
        set g2 [expr {$g2 + $k2 * $miss}]
        set g3 [expr {$g3 + $k3 * $miss}]
        set g4 [expr {$g4 + $k4 * $miss}]
    }
    list $cost \
        [list [list $a11 $a12 $a13 $a14] [list $a12 $a22 $a23 $a24] \
              [list $a13 $a23 $a33 $a34] [list $a14 $a24 $a34 $a44]] \
        [list $g1 $g2 $g3 $g4]
}

# Solves matrix x = vector by elimination with partial pivoting
proc ::lull::shape::Solve {matrix vector} {
    set size [llength $vector]
    set rows [lmap row $matrix value $vector {concat $row $value}]
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $best $column])} {
                set best $row
            }
        }
        set pivot [lindex $rows $best $column]
        if {$pivot == 0.0} {
            return -code error -errorcode {LULL SHAPE FIT} "singular normal matrix"
        }
        set swap [lindex $rows $best]
        lset rows $best [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / $pivot}]
            set reduced {}
            foreach value [lindex $rows $row] top $swap {
                lappend reduced [expr {$value - $factor * $top}]
            }
            lset rows $row $reduced
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $solution
}

# ---------------------------------------------------------------------------
# Residue against the fit
# ---------------------------------------------------------------------------

# Compares the record with the pulse of a fit (the dict that fit returns)
# from hit to hit + span, after the same baseline. Returns a dict of
#   residue   difference of largest magnitude, signed, share of the peak
#   tail      the same from hit + tail_from on
#   late      the same from hit + 4 us on, where the next acquisition reads
proc ::lull::shape::fit_residue {wave hit fit {span 8e-6} {tail_from 1e-6}} {
    variable late_from
    CheckFinite hit $hit
    CheckFinite span $span
    CheckFinite tail_from $tail_from
    if {$span <= $late_from || $tail_from < 0 || $tail_from >= $span} {
        return -code error -errorcode {LULL SHAPE VALUE} \
            "span must reach beyond $late_from s and tail_from lie in 0 .. span"
    }
    foreach key {peak latency slow fast} {
        if {[catch {dict get $fit $key} value]} {
            return -code error -errorcode {LULL SHAPE VALUE} \
                "the fit has no $key"
        }
        CheckFinite $key $value
        set $key $value
    }
    if {$peak <= 0 || $slow <= 0 || $fast <= 0} {
        return -code error -errorcode {LULL SHAPE VALUE} \
            "the fit needs a positive peak, slow and fast"
    }
    lassign [Window $wave $hit $span] base times levels

    set start [expr {$hit + $latency}]
    set residue 0.0
    set tail 0.0
    set late 0.0
    foreach time $times level $levels {
        set difference [expr {($level - [two_pole $peak $start $slow $fast $time]) / $peak}]
        if {abs($difference) > abs($residue)} {
            set residue $difference
        }
        if {$time >= $hit + $tail_from && abs($difference) > abs($tail)} {
            set tail $difference
        }
        if {$time >= $hit + $late_from && abs($difference) > abs($late)} {
            set late $difference
        }
    }
    dict create residue $residue tail $tail late $late
}

package provide lull::shape 1.0
