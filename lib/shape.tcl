# ---------------------------------------------------------------------------
# shape.tcl   pulse residue against the ideal CR-RC pulse
# ---------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::lull::shape {
    namespace export read_wave residue crrc

    # window of the baseline before the hit, seconds
    variable baseline_from 100e-9
    variable baseline_to   10e-9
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

package provide lull::shape 1.0
