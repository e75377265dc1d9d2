# ---------------------------------------------------------------------------
# noise.tcl   equivalent noise charge of the four-sample reconstruction
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require lull::reconstruct 1.0

namespace eval ::lull::noise {
    namespace export read_spectrum covariance matrix weights variance \
        electrons gain_per_electron path_gain refer enc device_totals \
        group_spectra contributions

    variable boltzmann 1.380649e-23
    variable electron  1.602176634e-19

    # largest frequency ratio of one integration step
    variable step_ratio 1.002
}

# ---------------------------------------------------------------------------
# Spectrum file
# ---------------------------------------------------------------------------

# Reads the wrdata output of a .noise run (frequency and onoise_spectrum in
# V/sqrt(Hz), one pair a line, with an optional line of vector names as
# written under wr_vecnames). Returns a dict of the frequency and density lists.
proc ::lull::noise::read_spectrum {path} {
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    # wrdata ends every row with a newline, so a missing one means a cut file
    if {[string index $text end] ne "\n"} {
        return -code error -errorcode {LULL NOISE FORMAT} \
            "$path: empty or truncated (no final newline)"
    }

    set frequencies {}
    set densities {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            return -code error -errorcode {LULL NOISE FORMAT} \
                "$path line $number: expected two columns, got \"$line\""
        }
        lassign $line frequency density
        if {$number == 1 && $frequency eq "frequency"} {
            if {$density ne "onoise_spectrum"} {
                return -code error -errorcode {LULL NOISE FORMAT} \
                    "$path: second column is $density, not onoise_spectrum"
            }
            continue
        }
        if {![IsFinite $frequency] || ![IsFinite $density]} {
            return -code error -errorcode {LULL NOISE FORMAT} \
                "$path line $number: not a number pair: \"$line\""
        }
        if {$frequency <= 0 || $density < 0} {
            return -code error -errorcode {LULL NOISE FORMAT} \
                "$path line $number: frequency must be positive and\
                 density not negative: \"$line\""
        }
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            return -code error -errorcode {LULL NOISE FORMAT} \
                "$path line $number: frequency $frequency does not increase"
        }
        lappend frequencies [expr {double($frequency)}]
        lappend densities [expr {double($density)}]
    }
    if {[llength $frequencies] < 2} {
        return -code error -errorcode {LULL NOISE FORMAT} \
            "$path: fewer than two spectrum points"
    }
    dict create frequency $frequencies density $densities
}

proc ::lull::noise::IsFinite {value} {
    expr {[string is double -strict $value] && ![catch {
        expr {abs(double($value)) < Inf}
    } finite] && $finite}
}

# ---------------------------------------------------------------------------
# Covariance of the sampled output
# ---------------------------------------------------------------------------

# Integral over f of S(f) cos(2 pi f t) on [f1, f2] with S linear in f between
# s1 and s2. The cosine is integrated exactly, so the step does not depend on
# the lag. Written about the midpoint with sinc and j1 so that it stays
# accurate when the step is small against the period of the cosine.
proc ::lull::noise::FilonStep {f1 f2 s1 s2 omega} {
    set half [expr {0.5 * ($f2 - $f1)}]
    set centre [expr {0.5 * ($f1 + $f2)}]
    set mean [expr {0.5 * ($s1 + $s2)}]
    set slope [expr {($s2 - $s1) / ($f2 - $f1)}]
    set z [expr {$omega * $half}]
    if {abs($z) < 1e-3} {
        set z2 [expr {$z * $z}]
        set sinc [expr {1.0 - $z2/6.0 + $z2*$z2/120.0}]
        set j1 [expr {$z/3.0 - $z*$z2/30.0}]
    } else {
        set sinc [expr {sin($z) / $z}]
        set j1 [expr {(sin($z) - $z*cos($z)) / ($z*$z)}]
    }
    expr {2.0 * $half * ($mean * cos($omega*$centre) * $sinc
        - $slope * $half * sin($omega*$centre) * $j1)}
}

# Returns C(kT) for k = 0 .. lags-1 in V^2. The one-sided power spectrum is
# the square of the density and is taken as log-log linear between points.
# Each interval is cut into steps of at most step_ratio in frequency, on which
# S is linear in f, so the error is below |p (p - 1)| (ln step_ratio)^2 / 8 of
# S for a local slope f^p (2e-5 at p = -6). The band outside the sweep is not
# counted, so the sweep must run from well below to well above the shaping band.
proc ::lull::noise::covariance {spectrum period {lags 4}} {
    variable step_ratio
    if {![IsFinite $period] || $period <= 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "period must be positive, got \"$period\""
    }
    set frequencies [dict get $spectrum frequency]
    set powers [lmap density [dict get $spectrum density] {
        expr {$density * $density}
    }]

    # refined grid
    set grid {}
    set values {}
    set logstep [expr {log($step_ratio)}]
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            s1 [lrange $powers 0 end-1] s2 [lrange $powers 1 end] {
        set count [expr {max(1, int(ceil(log($f2/$f1) / $logstep)))}]
        set loglog [expr {$s1 > 0 && $s2 > 0}]
        for {set i 0} {$i < $count} {incr i} {
            set fraction [expr {double($i) / $count}]
            set f [expr {$f1 * pow($f2/$f1, $fraction)}]
            if {$loglog} {
                set s [expr {$s1 * pow($s2/$s1, $fraction)}]
            } else {
                set s [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
            }
            lappend grid $f
            lappend values $s
        }
    }
    lappend grid [lindex $frequencies end]
    lappend values [lindex $powers end]

    # one integral per lag
    set result {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k < $lags} {incr k} {
        set omega [expr {2.0 * $pi * $k * $period}]
        set sum 0.0
        foreach f1 [lrange $grid 0 end-1] f2 [lrange $grid 1 end] \
                s1 [lrange $values 0 end-1] s2 [lrange $values 1 end] {
            set sum [expr {$sum + [FilonStep $f1 $f2 $s1 $s2 $omega]}]
        }
        lappend result $sum
    }
    return $result
}

# ---------------------------------------------------------------------------
# Covariance matrix of the held samples
# ---------------------------------------------------------------------------

# Options: -hold (four hold capacitances, F), -reference (F), -buffer (V^2 on
# every sample), -celsius. A zero capacitance leaves its kT/C out.
proc ::lull::noise::matrix {covariance args} {
    variable boltzmann
    set options [dict create -hold {0 0 0 0} -reference 0 -buffer 0 \
        -celsius 27]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            return -code error -errorcode {LULL NOISE OPTION} \
                "unknown option \"$option\", must be one of\
                 [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    set size [llength [dict get $options -hold]]
    if {[llength $covariance] < $size} {
        return -code error -errorcode {LULL NOISE COUNT} \
            "need $size covariance lags, got [llength $covariance]"
    }
    set kt [expr {$boltzmann * ([dict get $options -celsius] + 273.15)}]
    set reference [dict get $options -reference]
    set common [expr {$reference > 0 ? $kt / $reference : 0.0}]

    set rows {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set element [expr {[lindex $covariance [expr {abs($i - $j)}]]
                + $common}]
            if {$i == $j} {
                set hold [lindex [dict get $options -hold] $i]
                if {$hold > 0} {
                    set element [expr {$element + $kt / $hold}]
                }
                set element [expr {$element + [dict get $options -buffer]}]
            }
            lappend row $element
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Weights and variance
# ---------------------------------------------------------------------------

# Partial derivatives of the reconstructed peak with respect to A0..A3 by
# central differences. The peak is homogeneous of degree one in the samples,
# so the weights depend on the phase of the hit and not on its size.
proc ::lull::noise::weights {samples tau period {relative 1e-5}} {
    set scale [tcl::mathfunc::max {*}[lmap sample $samples {
        expr {abs($sample)}
    }]]
    set step [expr {$relative * $scale}]
    if {$step <= 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "samples are all zero"
    }
    set result {}
    for {set i 0} {$i < [llength $samples]} {incr i} {
        set sample [lindex $samples $i]
        set upper [lreplace $samples $i $i [expr {$sample + $step}]]
        set lower [lreplace $samples $i $i [expr {$sample - $step}]]
        set high [dict get [::lull::reconstruct::deconvolve $upper $tau \
            $period] amplitude]
        set low [dict get [::lull::reconstruct::deconvolve $lower $tau \
            $period] amplitude]
        lappend result [expr {($high - $low) / (2.0 * $step)}]
    }
    return $result
}

proc ::lull::noise::variance {weights matrix} {
    set sum 0.0
    foreach wi $weights row $matrix {
        foreach wj $weights element $row {
            set sum [expr {$sum + $wi * $element * $wj}]
        }
    }
    return $sum
}

# ---------------------------------------------------------------------------
# Conversion to electrons
# ---------------------------------------------------------------------------

# Held-peak gain in V per electron from the reconstructed peak (V) of a run
# with a known charge (fC).
proc ::lull::noise::gain_per_electron {amplitude charge} {
    variable electron
    if {![IsFinite $charge] || $charge <= 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "charge must be positive, got \"$charge\""
    }
    expr {$amplitude / ($charge * 1e-15 / $electron)}
}

proc ::lull::noise::electrons {variance gain} {
    if {![IsFinite $gain] || $gain <= 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "gain must be positive, got \"$gain\""
    }
    if {$variance < 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "negative variance $variance"
    }
    expr {sqrt($variance) / $gain}
}

# ---------------------------------------------------------------------------
# Readout path
# ---------------------------------------------------------------------------

# Gain from amp_out to OUTP - OUTN at one sample, from a run and its
# pedestal run as lull::channel::acquire returns them (held samples and
# amp_out at each CLK edge).
proc ::lull::noise::path_gain {run pedestal {sample 2}} {
    set values {}
    foreach dictionary [list $run $pedestal] label {run pedestal} {
        foreach key {samples amplifier} {
            if {![dict exists $dictionary $key]} {
                return -code error -errorcode {LULL NOISE VALUE} \
                    "the $label has no $key"
            }
            set value [lindex [dict get $dictionary $key] $sample]
            if {![IsFinite $value]} {
                return -code error -errorcode {LULL NOISE VALUE} \
                    "$key $sample of the $label is not a number: \"$value\""
            }
            lappend values $value
        }
    }
    lassign $values held amplifier held_pedestal amplifier_pedestal
    set swing [expr {$amplifier - $amplifier_pedestal}]
    if {$swing == 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "amp_out does not move at sample $sample"
    }
    set path [expr {($held - $held_pedestal) / $swing}]
    if {$path <= 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "path gain must be positive, got $path"
    }
    return $path
}

# Index of the offset (time from the hit to a sample, s) at which a CR-RC
# pulse of peaking time tau is flattest, by its relative slope 1/t - 1/tau.
# The path gain is read there, because a sample on the edge reads high.
proc ::lull::noise::flattest {offsets tau} {
    if {![IsFinite $tau] || $tau <= 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "tau must be positive, got \"$tau\""
    }
    if {[catch {llength $offsets} count] || $count == 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "no offsets: \"$offsets\""
    }
    set best ""
    set index 0
    foreach offset $offsets {
        if {![IsFinite $offset] || $offset <= 0} {
            return -code error -errorcode {LULL NOISE VALUE} \
                "offset $index must be positive, got \"$offset\""
        }
        set slope [expr {abs(1.0 / $offset - 1.0 / $tau)}]
        if {$best eq "" || $slope < $least} {
            set best $index
            set least $slope
        }
        incr index
    }
    return $best
}

# Refers the sample gain (V per electron at OUTP - OUTN) and the buffer
# pair's integrated output noise (V rms at OUTP - OUTN) to amp_out, where
# the spectrum is taken. Returns a dict of gain (V per electron) and buffer
# (V^2), as enc and matrix take them.
proc ::lull::noise::refer {gain total path} {
    foreach {name value} [list gain $gain path $path] {
        if {![IsFinite $value] || $value <= 0} {
            return -code error -errorcode {LULL NOISE VALUE} \
                "$name must be positive, got \"$value\""
        }
    }
    if {![IsFinite $total] || $total < 0} {
        return -code error -errorcode {LULL NOISE VALUE} \
            "buffer noise must be an rms of zero or more, got \"$total\""
    }
    set variance [expr {$total ** 2}]
    dict create gain [expr {$gain / $path}] buffer [expr {$variance / $path ** 2}]
}

# One phase from a spectrum file. Options are those of matrix plus
# -samples (pedestal-subtracted A0..A3 of the same-corner gain run),
# -tau, -period and -gain (V per electron).
proc ::lull::noise::enc {path args} {
    set options [dict create -period 500e-9 -celsius 27 -hold {0 0 0 0} \
        -reference 0 -buffer 0]
    set known {-period -celsius -hold -reference -buffer -samples -tau -gain}
    foreach {option value} $args {
        if {$option ni $known} {
            return -code error -errorcode {LULL NOISE OPTION} \
                "unknown option \"$option\", must be one of [join $known {, }]"
        }
        dict set options $option $value
    }
    foreach required {-samples -tau -gain} {
        if {![dict exists $options $required]} {
            return -code error -errorcode {LULL NOISE OPTION} \
                "missing option $required"
        }
    }
    set period [dict get $options -period]
    set lags [covariance [read_spectrum $path] $period 4]
    set rows [matrix $lags \
        -hold [dict get $options -hold] \
        -reference [dict get $options -reference] \
        -buffer [dict get $options -buffer] \
        -celsius [dict get $options -celsius]]
    set w [weights [dict get $options -samples] [dict get $options -tau] \
        $period]
    electrons [variance $w $rows] [dict get $options -gain]
}

# ---------------------------------------------------------------------------
# Breakdown by device
# ---------------------------------------------------------------------------

# The output noise density of each device from the vectors of a .noise run
# with per-device summaries, keyed by device name without "onoise_". A
# device's parts (thermal, flicker, shot and so on) are vectors whose name is
# the device's own with a suffix, so they are left out and only totals kept.
proc ::lull::noise::device_totals {vectors} {
    set totals [dict create]
    dict for {name values} $vectors {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        set cut [string length $name]
        while {[set cut [string last _ $name [expr {$cut - 1}]]] > 6} {
            if {[dict exists $vectors [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set totals [string range $name 7 end] $values
        }
    }
    if {[dict size $totals] == 0} {
        return -code error -errorcode {LULL NOISE FORMAT} \
            "no device noise vectors"
    }
    return $totals
}

# Sums the device densities in power into groups. groups is a list of label
# and regular expression pairs, and each device joins the first group whose
# expression matches its name, or "other". Returns a dict of label and
# spectrum (frequency and density, as read_spectrum gives), in the order of
# groups, with "other" last where any device fell there.
proc ::lull::noise::group_spectra {totals frequencies groups} {
    set count [llength $frequencies]
    set powers [dict create]
    foreach {label pattern} $groups {
        dict set powers $label [lrepeat $count 0.0]
    }
    dict set powers other [lrepeat $count 0.0]
    dict for {device densities} $totals {
        if {[llength $densities] != $count} {
            return -code error -errorcode {LULL NOISE COUNT} \
                "$device has [llength $densities] points, not $count"
        }
        set label other
        foreach {name pattern} $groups {
            if {[regexp -- $pattern $device]} {
                set label $name
                break
            }
        }
        set sum [lmap power [dict get $powers $label] density $densities {
            expr {$power + $density * $density}
        }]
        dict set powers $label $sum
    }
    set result [dict create]
    dict for {label power} $powers {
        if {$label eq "other" && [tcl::mathfunc::max {*}$power] == 0} {
            continue
        }
        dict set result $label [dict create frequency $frequencies \
            density [lmap value $power {expr {sqrt($value)}}]]
    }
    return $result
}

# Electrons of each group's spectrum through the covariance and the weights
# of the reconstruction, without kT/C and buffer terms. The squares add up
# to the spectrum part of enc for the same samples. Options: -samples, -tau,
# -period and -gain, as enc takes them.
proc ::lull::noise::contributions {grouped args} {
    set options [dict create -period 500e-9]
    foreach {option value} $args {
        if {$option ni {-samples -tau -period -gain}} {
            return -code error -errorcode {LULL NOISE OPTION} \
                "unknown option \"$option\", must be one of -samples, -tau, -period, -gain"
        }
        dict set options $option $value
    }
    foreach required {-samples -tau -gain} {
        if {![dict exists $options $required]} {
            return -code error -errorcode {LULL NOISE OPTION} \
                "missing option $required"
        }
    }
    set period [dict get $options -period]
    set w [weights [dict get $options -samples] [dict get $options -tau] $period]
    set result [dict create]
    dict for {label spectrum} $grouped {
        set rows [matrix [covariance $spectrum $period 4]]
        dict set result $label [electrons [variance $w $rows] [dict get $options -gain]]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Covariance file
# ---------------------------------------------------------------------------

# Writes the covariance of the held samples at one phase (V^2 at the
# amplifier output), with the phase, its estimate (electrons) and the
# sample gain (V per electron at the amplifier output).
proc ::lull::noise::write_matrix {path phase enc gain rows} {
    if {[llength $rows] != 4 || [llength [concat {*}$rows]] != 16} {
        return -code error -errorcode {LULL NOISE COUNT} \
            "a covariance needs four rows of four, got \"$rows\""
    }
    set lines [list "# written by the noise bench, lib/noise.tcl"]
    lappend lines "phase $phase" [format "enc_e %.9g" $enc] [format "gain_v_e %.9g" $gain]
    foreach row $rows {
        lappend lines [join [concat row [lmap value $row {format %.9e $value}]]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Reads that file back as a dict of phase, enc, gain and rows. Every key must
# be there once and the matrix must be symmetric.
proc ::lull::noise::read_matrix {path} {
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set found [dict create rows {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        foreach value $values {
            if {![IsFinite $value]} {
                return -code error -errorcode {LULL NOISE FORMAT} \
                    "$path line $number: not a number in \"$line\""
            }
        }
        switch -- $key {
            phase - enc_e - gain_v_e {
                if {[llength $values] != 1 || [dict exists $found $key]} {
                    return -code error -errorcode {LULL NOISE FORMAT} \
                        "$path line $number: one $key is needed, got \"$line\""
                }
                dict set found $key [lindex $values 0]
            }
            row {
                if {[llength $values] != 4} {
                    return -code error -errorcode {LULL NOISE FORMAT} \
                        "$path line $number: a row needs four values"
                }
                dict lappend found rows $values
            }
            default {
                return -code error -errorcode {LULL NOISE FORMAT} \
                    "$path line $number: unknown key $key"
            }
        }
    }
    foreach key {phase enc_e gain_v_e} {
        if {![dict exists $found $key]} {
            return -code error -errorcode {LULL NOISE FORMAT} "$path has no $key"
        }
    }
    set rows [dict get $found rows]
    if {[llength $rows] != 4} {
        return -code error -errorcode {LULL NOISE FORMAT} \
            "$path has [llength $rows] rows, not 4"
    }
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            set a [lindex $rows $i $j]
            set b [lindex $rows $j $i]
            if {abs($a - $b) > 1e-9 * (abs($a) + abs($b))} {
                return -code error -errorcode {LULL NOISE VALUE} \
                    "$path is not symmetric at row $i, column $j"
            }
        }
    }
    dict create phase [dict get $found phase] enc [dict get $found enc_e] \
        gain [dict get $found gain_v_e] rows $rows
}

# ---------------------------------------------------------------------------
# Correlated draws
# ---------------------------------------------------------------------------

# count draws of four values whose covariance is rows, from a Cholesky
# factor and Box-Muller normals on Tcl's generator seeded with seed.
proc ::lull::noise::draws {rows count seed} {
    set size [llength $rows]
    set factor {}
    for {set i 0} {$i < $size} {incr i} {
        set row [lrepeat $size 0.0]
        for {set j 0} {$j <= $i} {incr j} {
            set sum [lindex $rows $i $j]
            set other [expr {$j == $i ? $row : [lindex $factor $j]}]
            for {set k 0} {$k < $j} {incr k} {
                set sum [expr {$sum - [lindex $row $k] * [lindex $other $k]}]
            }
            if {$i == $j} {
                if {$sum <= 0} {
                    return -code error -errorcode {LULL NOISE VALUE} \
                        "the covariance is not positive definite"
                }
                lset row $j [expr {sqrt($sum)}]
            } else {
                lset row $j [expr {$sum / [lindex $factor $j $j]}]
            }
        }
        lappend factor $row
    }
    expr {srand($seed)}
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        set normals {}
        for {set i 0} {$i < $size} {incr i} {
            set u [expr {1.0 - rand()}]
            lappend normals [expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
        }
        set draw {}
        for {set i 0} {$i < $size} {incr i} {
            set sum 0.0
            for {set j 0} {$j <= $i} {incr j} {
                set sum [expr {$sum + [lindex $factor $i $j] * [lindex $normals $j]}]
            }
            lappend draw $sum
        }
        lappend result $draw
    }
    return $result
}

package provide lull::noise 1.0
