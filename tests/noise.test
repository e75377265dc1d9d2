# ---------------------------------------------------------------------------
# noise.test   spectrum reading, sample covariance and noise charge
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set auto_path [linsert $auto_path 0 [file join [file dirname $here] lib]]
package require lull::reconstruct 1.0
package require lull::noise 1.0

set cases [file join $here cases]
set scratch [file join \
    [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    lull-noise-test-[pid]]
file mkdir $scratch

# ---------------------------------------------------------------------------
# Single-pole spectrum
# ---------------------------------------------------------------------------

set pi       [expr {acos(-1.0)}]
set period   500e-9
set white    4e-14
set poleTime 500e-9
set corner   [expr {1.0 / (2.0 * $pi * $poleTime)}]

# S(f) = scale S0 / (1 + (f/fc)^2) from 1 Hz to 10 GHz at 20 points a
# decade, as read_spectrum returns it (density in V/sqrt(Hz))
proc poleSpectrum {{scale 1.0}} {
    global white corner
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {pow(10.0, $i / 20.0)}]
        lappend frequencies $f
        lappend densities [expr {sqrt($scale * $white / (1.0 + ($f/$corner)**2))}]
    }
    dict create frequency $frequencies density $densities
}

# The same spectrum written as wrdata writes it
proc writePole {name {scale 1.0} {header 0}} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    if {$header} {
        puts $channel " frequency         onoise_spectrum  "
    }
    set spectrum [poleSpectrum $scale]
    foreach f [dict get $spectrum frequency] density [dict get $spectrum density] {
        puts $channel [format " %.10e  %.10e " $f $density]
    }
    close $channel
    return $path
}

proc writeText {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) < $tolerance}
}

test noise-1.1 "single pole gives C(0) = S0 pi fc / 2" -body {
    set lags [::lull::noise::covariance \
        [::lull::noise::read_spectrum [writePole pole.txt]] $period]
    near [lindex $lags 0] [expr {$white * $pi * $corner / 2.0}] 0.01
} -result 1

test noise-1.2 "single pole gives C(kT)/C(0) = exp(-kT/tau0)" -body {
    set lags [::lull::noise::covariance \
        [::lull::noise::read_spectrum [writePole pole.txt]] $period]
    lmap k {1 2 3} {
        near [expr {[lindex $lags $k] / [lindex $lags 0]}] \
            [expr {exp(-$k * $period / $poleTime)}] 0.01
    }
} -result {1 1 1}

test noise-1.3 "vector-name header is read" -body {
    set spectrum [::lull::noise::read_spectrum [writePole named.txt 1.0 1]]
    llength [dict get $spectrum frequency]
} -result 201

test noise-1.4 "ngspice RC output gives kT/C" -body {
    set lags [::lull::noise::covariance \
        [::lull::noise::read_spectrum [file join $cases rc_10k_1n.txt]] \
        $period]
    near [lindex $lags 0] [expr {1.380649e-23 * 300.15 / 1e-9}] 0.01
} -result 1

test noise-1.5 "single pole gives C(kT) = S0/(4 tau0) exp(-kT/tau0) in V^2" \
-body {
    set lags [::lull::noise::covariance [poleSpectrum] $period]
    lmap k {0 1 2 3} {
        near [lindex $lags $k] \
            [expr {$white / (4.0 * $poleTime) * exp(-$k * $period / $poleTime)}] \
            5e-3
    }
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Matrix, weights and electrons
# ---------------------------------------------------------------------------

test noise-2.1 "reference kT/C in every element, hold kT/C on the diagonal" \
-body {
    set kt [expr {1.380649e-23 * 300.15}]
    set rows [::lull::noise::matrix {0 0 0 0} -hold {1e-12 1e-12 1e-12 1e-12} \
        -reference 2e-12 -buffer 1e-9 -celsius 27]
    list [near [lindex $rows 0 1] [expr {$kt / 2e-12}] 1e-9] \
        [near [lindex $rows 3 0] [expr {$kt / 2e-12}] 1e-9] \
        [near [lindex $rows 2 2] [expr {$kt / 2e-12 + $kt / 1e-12 + 1e-9}] 1e-9]
} -result {1 1 1}

test noise-2.2 "lag |i - j| fills the matrix" -body {
    ::lull::noise::matrix {4.0 3.0 2.0 1.0}
} -result {{4.0 3.0 2.0 1.0} {3.0 4.0 3.0 2.0} {2.0 3.0 4.0 3.0} {1.0 2.0 3.0 4.0}}

# The peak is homogeneous of degree one, so the weights summed with the
# samples give the peak back.
test noise-2.3 "weights recover the peak" -body {
    set samples {0.0 0.0 0.0942 0.1024}
    set peak [dict get \
        [::lull::reconstruct::deconvolve $samples 530e-9 $period] amplitude]
    set sum 0.0
    foreach w [::lull::noise::weights $samples 530e-9 $period] a $samples {
        set sum [expr {$sum + $w * $a}]
    }
    near $sum $peak 1e-6
} -result 1

test noise-2.4 "twice the spectrum gives sqrt(2) more electrons" -body {
    set gain [::lull::noise::gain_per_electron 0.24 4.0]
    set options [list -samples {0.0 0.0 0.0942 0.1024} -tau 530e-9 \
        -period $period -gain $gain]
    set single [::lull::noise::enc [writePole single.txt] {*}$options]
    set double [::lull::noise::enc [writePole double.txt 2.0] {*}$options]
    near [expr {$double / $single}] [expr {sqrt(2.0)}] 1e-6
} -result 1

test noise-2.5 "4 fC is 24966 electrons" -body {
    expr {round(0.24 / [::lull::noise::gain_per_electron 0.24 4.0])}
} -result 24966

test noise-2.6 "unknown option fails" -body {
    ::lull::noise::enc [writePole pole.txt] -samples {0 0 1 1} -tau 530e-9 \
        -gain 1e-5 -hold-capacitance 1e-12
} -returnCodes error -match glob -result "unknown option \"-hold-capacitance\"*"

test noise-2.7 "variance is the weighted sum over the matrix" -body {
    ::lull::noise::variance {1.0 -2.0 0.5 3.0} \
        {{4.0 1.0 0.0 0.5} {1.0 3.0 2.0 0.0} {0.0 2.0 5.0 1.0} {0.5 0.0 1.0 6.0}}
} -result 69.25

test noise-2.8 "electrons are the rms over the gain" -body {
    list [::lull::noise::electrons 9e-10 1.5e-6] \
        [::lull::noise::electrons 0.0 1.5e-6]
} -result {20.0 0.0}

test noise-2.9 "negative variance fails" -body {
    ::lull::noise::electrons -1e-12 1e-6
} -returnCodes error -result "negative variance -1e-12"

test noise-2.10 "gain that is not a positive number fails" -body {
    list [catch {::lull::noise::electrons 1e-10 0} zero] $zero \
        [catch {::lull::noise::electrons 1e-10 volts} text] $text
} -result {1 {gain must be positive, got "0"} 1 {gain must be positive, got "volts"}}

# ---------------------------------------------------------------------------
# Bad spectrum files
# ---------------------------------------------------------------------------

test noise-3.1 "empty file fails" -body {
    ::lull::noise::read_spectrum [writeText empty.txt ""]
} -returnCodes error -match glob -result "*empty or truncated*"

test noise-3.2 "truncated file fails" -body {
    ::lull::noise::read_spectrum [file join $cases truncated.txt]
} -returnCodes error -match glob -result "*empty or truncated*"

test noise-3.3 "text in place of numbers fails" -body {
    ::lull::noise::read_spectrum [writeText text.txt \
        " 1.0e+00  1.2e-08 \n 1.2e+00  Error: \n"]
} -returnCodes error -match glob -result "*line 2: not a number pair*"

test noise-3.4 "complex columns fail" -body {
    ::lull::noise::read_spectrum [writeText complex.txt \
        " 1.0e+00  1.2e-08  0.0e+00 \n 1.2e+00  1.1e-08  0.0e+00 \n"]
} -returnCodes error -match glob -result "*line 1: expected two columns*"

test noise-3.5 "falling frequency fails" -body {
    ::lull::noise::read_spectrum [writeText order.txt \
        " 1.0e+01  1.2e-08 \n 1.0e+00  1.1e-08 \n"]
} -returnCodes error -match glob -result "*does not increase*"

test noise-3.6 "one point fails" -body {
    ::lull::noise::read_spectrum [writeText single.txt " 1.0e+00  1.2e-08 \n"]
} -returnCodes error -match glob -result "*fewer than two spectrum points"

test noise-3.7 "input-referred spectrum fails" -body {
    ::lull::noise::read_spectrum [writeText input.txt \
        " frequency         inoise_spectrum  \n 1.0e+00  1.2e-08 \n 1.2e+00  1.1e-08 \n"]
} -returnCodes error -match glob -result "*not onoise_spectrum"

test noise-3.8 "missing file fails" -body {
    ::lull::noise::read_spectrum [file join $scratch absent.txt]
} -returnCodes error -match glob -result "couldn't open*"

# ---------------------------------------------------------------------------
# Breakdown by device
# ---------------------------------------------------------------------------

set vectors [dict create \
    frequency {1.0 2.0} \
    onoise_spectrum {5.0 5.0} \
    onoise_r.xline.xrf0.nr1 {3.0 3.0} \
    onoise_r.xline.xrf0.nr1_body {2.0 2.0} \
    onoise_r.xline.xrf0.nr1_end {1.0 1.0} \
    onoise_n.xamp.xm1.nsg13_hv_pmos {4.0 4.0} \
    onoise_n.xamp.xm1.nsg13_hv_pmos_flicker {1.0 1.0}]

test noise-4.1 "device parts are left out, totals kept" -body {
    dict keys [::lull::noise::device_totals $vectors]
} -result {r.xline.xrf0.nr1 n.xamp.xm1.nsg13_hv_pmos}

test noise-4.2 "no device vector fails" -body {
    ::lull::noise::device_totals {frequency {1 2} onoise_spectrum {1 1}}
} -returnCodes error -result "no device noise vectors"

test noise-4.3 "devices of a group add in power, the rest is other" -body {
    set totals {r.x.r1 {3.0 6.0} r.x.r2 {4.0 8.0} n.y.m1 {1.0 1.0}}
    set grouped [::lull::noise::group_spectra $totals {1.0 2.0} {line {^r\.x\.}}]
    list [dict keys $grouped] [dict get $grouped line density] \
        [dict get $grouped other density]
} -result {{line other} {5.0 10.0} {1.0 1.0}}

test noise-4.4 "a device with a point missing fails" -body {
    ::lull::noise::group_spectra {r.x.r1 {3.0}} {1.0 2.0} {line {^r}}
} -returnCodes error -match glob -result "r.x.r1 has 1 points, not 2"

# Two groups of one pole each, three times apart in power, against enc of
# their sum: the squares add up and the ratio is sqrt(3).
test noise-4.5 "group electrons add up to the whole in quadrature" -body {
    set whole [::lull::noise::read_spectrum [writePole whole.txt 4.0]]
    set small [::lull::noise::read_spectrum [writePole small.txt 1.0]]
    set large [::lull::noise::read_spectrum [writePole large.txt 3.0]]
    set gain [::lull::noise::gain_per_electron 0.24 4.0]
    set options [list -samples {0.0 0.0 0.0942 0.1024} -tau 530e-9 \
        -period $period -gain $gain]
    set parts [::lull::noise::contributions \
        [dict create small $small large $large] {*}$options]
    set total [::lull::noise::enc [writePole whole.txt 4.0] {*}$options]
    set sum [expr {hypot([dict get $parts small], [dict get $parts large])}]
    list [near $sum $total 1e-6] \
        [near [expr {[dict get $parts large] / [dict get $parts small]}] [expr {sqrt(3.0)}] 1e-6]
} -result {1 1}

test noise-4.6 "contributions need samples" -body {
    ::lull::noise::contributions {} -tau 530e-9 -gain 1e-5
} -returnCodes error -result "missing option -samples"

# ---------------------------------------------------------------------------
# Estimate against closed form
# ---------------------------------------------------------------------------

set shaping 530e-9
set peak    0.24
set charge  4.0

# CR-RC pulse at S0 to S3 for a hit eta periods after S1
proc pulseSamples {eta} {
    global shaping peak period
    lmap k {-1 0 1 2} {
        set t [expr {($k - $eta) * $period}]
        expr {$t > 0 ? $peak * $t / $shaping * exp(1.0 - $t / $shaping) : 0.0}
    }
}

# Weights of the reconstruction in closed form. With u = a I1 + I2 the peak
# is (u/a) exp(-x I2/u - 1), so its derivatives are exp(-x eta - 1) times
# (1 + x eta) in I1 and (1 - x (1 - eta))/a in I2, and I1 and I2 are
# (A(k+2) - 2a A(k+1) + a^2 A(k))/(x a).
proc pulseWeights {eta} {
    global shaping period
    set x [expr {$period / $shaping}]
    set a [expr {exp(-$x)}]
    set scale [expr {exp(-$x * $eta - 1.0) / ($x * $a)}]
    set first [expr {$scale * (1.0 + $x * $eta)}]
    set second [expr {$scale * (1.0 - $x * (1.0 - $eta)) / $a}]
    list [expr {$a * $a * $first}] \
        [expr {$a * $a * $second - 2.0 * $a * $first}] \
        [expr {$first - 2.0 * $a * $second}] $second
}

# Electrons of a white density S0 (V^2/Hz) through one pole of time constant
# pole, of kT/C on each hold capacitor and on the reference, and of a buffer
# variance on each sample, for the pulse above at 4 fC
proc closedEnc {eta args} {
    global period peak charge
    set options [dict merge {white 0.0 pole 1.0 hold {0 0 0 0} reference 0
        buffer 0.0 celsius 27} $args]
    dict with options {}
    set kt [expr {1.380649e-23 * ($celsius + 273.15)}]
    set weights [pulseWeights $eta]

    # correlated part, lag by lag
    set correlated 0.0
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set correlated [expr {$correlated + [lindex $weights $i]
                * [lindex $weights $j] * exp(-abs($i - $j) * $period / $pole)}]
        }
    }
    set sampled [expr {$white / (4.0 * $pole) * $correlated}]

    # hold and buffer on each sample, reference common to all
    set sum 0.0
    foreach w $weights capacitor $hold {
        set sum [expr {$sum + $w}]
        set sampled [expr {$sampled + $w * $w * $buffer}]
        if {$capacitor > 0} {
            set sampled [expr {$sampled + $w * $w * $kt / $capacitor}]
        }
    }
    if {$reference > 0} {
        set sampled [expr {$sampled + $sum * $sum * $kt / $reference}]
    }

    set gain [expr {$peak * 1.602176634e-19 / ($charge * 1e-15)}]
    expr {sqrt($sampled) / $gain}
}

proc chainEnc {path eta args} {
    global period shaping peak charge
    ::lull::noise::enc $path -samples [pulseSamples $eta] -tau $shaping \
        -period $period -gain [::lull::noise::gain_per_electron $peak $charge] \
        {*}$args
}

# Phases 0 and 7 of the bench, half a CLK16 period after S1 and before S2
set phases {0.0625 0.9375}

test noise-5.1 "closed-form weights match the reconstruction" -body {
    lmap eta $phases {
        lmap w [::lull::noise::weights [pulseSamples $eta] $shaping $period] \
            expected [pulseWeights $eta] {
            expr {abs($w - $expected) < 1e-7}
        }
    }
} -result {{1 1 1 1} {1 1 1 1}}

test noise-5.2 "pole spectrum gives its closed-form electrons" -body {
    set path [writePole pole.txt]
    lmap eta $phases {
        near [chainEnc $path $eta] \
            [closedEnc $eta white $white pole $poleTime] 2e-3
    }
} -result {1 1}

# Four unequal capacitors, so that a hold term on the wrong sample shows
test noise-5.3 "hold kT/C alone gives its closed-form electrons" -body {
    set path [writePole zero.txt 0.0]
    set hold {1e-12 2e-12 0.5e-12 4e-12}
    lmap eta $phases {
        near [chainEnc $path $eta -hold $hold -celsius 85] \
            [closedEnc $eta hold $hold celsius 85] 1e-6
    }
} -result {1 1}

test noise-5.4 "reference kT/C alone gives its closed-form electrons" -body {
    set path [writePole zero.txt 0.0]
    lmap eta $phases {
        near [chainEnc $path $eta -reference 1e-12 -celsius 85] \
            [closedEnc $eta reference 1e-12 celsius 85] 1e-6
    }
} -result {1 1}

test noise-5.5 "buffer variance alone gives its closed-form electrons" -body {
    set path [writePole zero.txt 0.0]
    lmap eta $phases {
        near [chainEnc $path $eta -buffer 2e-9] \
            [closedEnc $eta buffer 2e-9] 1e-6
    }
} -result {1 1}

test noise-5.6 "every term together at 85 C gives the closed form" -body {
    set path [writePole pole.txt]
    set hold {1e-12 1e-12 1e-12 1e-12}
    lmap eta $phases {
        near [chainEnc $path $eta -hold $hold -reference 1e-12 \
            -buffer 2e-9 -celsius 85] \
            [closedEnc $eta white $white pole $poleTime hold $hold \
                reference 1e-12 buffer 2e-9 celsius 85] 2e-3
    }
} -result {1 1}

# 10 kOhm and 1 nF at 27 C: S0 = 4kTR and tau0 = RC
test noise-5.7 "ngspice RC output gives its closed-form electrons" -body {
    set path [file join $cases rc_10k_1n.txt]
    set thermal [expr {4.0 * 1.380649e-23 * 300.15 * 1e4}]
    lmap eta $phases {
        near [chainEnc $path $eta] [closedEnc $eta white $thermal pole 1e-5] \
            5e-3
    }
} -result {1 1}

test noise-5.8 "a spectrum dict gives the closed form as a contribution" -body {
    set gain [::lull::noise::gain_per_electron $peak $charge]
    lmap eta $phases {
        set parts [::lull::noise::contributions \
            [dict create pole [poleSpectrum 3.0]] -samples [pulseSamples $eta] \
            -tau $shaping -period $period -gain $gain]
        near [dict get $parts pole] \
            [closedEnc $eta white [expr {3.0 * $white}] pole $poleTime] 2e-3
    }
} -result {1 1}

test noise-5.9 "a garbled spectrum file fails the estimate" -body {
    chainEnc [file join $cases truncated.txt] 0.0625
} -returnCodes error -match glob -result "*empty or truncated*"

# ---------------------------------------------------------------------------
# Readout path
# ---------------------------------------------------------------------------

set pedestalRun {samples {0.010 0.020 0.035 0.030} amplifier {0.70 0.80 0.70 0.70}}
set hitRun      {samples {0.010 0.020 0.500 0.400} amplifier {0.70 0.80 1.20 1.10}}

test path-1.1 "path gain is the held step over the amp_out step" -body {
    list [near [::lull::noise::path_gain $hitRun $pedestalRun 2] 0.93 1e-12] \
        [near [::lull::noise::path_gain $hitRun $pedestalRun 3] 0.925 1e-12]
} -result {1 1}

test path-1.2 "a held step against the amp_out step fails" -body {
    ::lull::noise::path_gain \
        {samples {0.010 0.020 -0.430 0.400} amplifier {0.70 0.80 1.20 1.10}} \
        $pedestalRun 2
} -returnCodes error -match glob -result "path gain must be positive, got -0.9*"

test path-1.3 "amp_out that does not move fails" -body {
    ::lull::noise::path_gain $pedestalRun $pedestalRun 2
} -returnCodes error -result "amp_out does not move at sample 2"

test path-1.4 "a missing or garbled sample fails" -body {
    list [catch {::lull::noise::path_gain {samples {0 0 0.5 0.4}} $pedestalRun} missing] \
        $missing \
        [catch {::lull::noise::path_gain $hitRun $pedestalRun 4} short] $short \
        [catch {::lull::noise::path_gain \
            {samples {0 0 nan 0.4} amplifier {0.7 0.8 1.2 1.1}} $pedestalRun} text] \
        $text
} -result {1 {the run has no amplifier} 1 {samples 4 of the run is not a number: ""} 1 {samples 2 of the run is not a number: "nan"}}

# Buffer noise alone: sigma V rms at the output and G V per electron there
# give sigma |w| / G electrons, whatever the path. Weights {1 2 2 0} have
# norm 3, so 0.2 mV and 10 uV per electron give 60 e.
test path-2.1 "buffer alone gives sigma |w| / G at every path" -body {
    lmap path {0.5 1.0 2.0} {
        set referred [::lull::noise::refer 1e-5 2e-4 $path]
        set rows [::lull::noise::matrix {0 0 0 0} -buffer [dict get $referred buffer]]
        near [::lull::noise::electrons \
            [::lull::noise::variance {1.0 2.0 2.0 0.0} $rows] \
            [dict get $referred gain]] 60.0 1e-12
    }
} -result {1 1 1}

test path-2.2 "buffer alone through the estimate is independent of the path" -body {
    set path [writePole zero.txt 0.0]
    set gain [::lull::noise::gain_per_electron $peak $charge]
    set sigma 4.5e-5
    set result {}
    foreach order {{0.5 1.0 2.0} {2.0 1.0 0.5}} {
        foreach eta $phases {
            foreach gainPath $order {
                set referred [::lull::noise::refer $gain $sigma $gainPath]
                lappend result [near [chainEnc $path $eta \
                    -gain [dict get $referred gain] \
                    -buffer [dict get $referred buffer]] \
                    [closedEnc $eta buffer [expr {$sigma ** 2}]] 1e-6]
            }
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test path-2.3 "the gain referred to amp_out is the output gain over the path" -body {
    lmap path {0.5 0.8 1.0} {
        near [dict get [::lull::noise::refer 1.2e-5 1e-4 $path] gain] \
            [expr {1.2e-5 / $path}] 1e-12
    }
} -result {1 1 1}

test path-2.4 "the buffer variance at amp_out is (rms over the path) squared" -body {
    list [near [dict get [::lull::noise::refer 1e-5 3e-4 0.5] buffer] 3.6e-7 1e-12] \
        [near [dict get [::lull::noise::refer 1e-5 3e-4 1.0] buffer] 9e-8 1e-12] \
        [dict get [::lull::noise::refer 1e-5 0.0 0.5] buffer]
} -result {1 1 0.0}

test path-2.5 "a path that is not a positive number fails" -body {
    lmap path {0 -0.5 gain {}} {
        list [catch {::lull::noise::refer 1e-5 1e-4 $path} text] $text
    }
} -result {{1 {path must be positive, got "0"}} {1 {path must be positive, got "-0.5"}} {1 {path must be positive, got "gain"}} {1 {path must be positive, got ""}}}

test path-2.6 "a missing or garbled buffer total fails" -body {
    lmap total {{} volts -1e-4 nan} {
        list [catch {::lull::noise::refer 1e-5 $total 0.9} text] $text
    }
} -result {{1 {buffer noise must be an rms of zero or more, got ""}} {1 {buffer noise must be an rms of zero or more, got "volts"}} {1 {buffer noise must be an rms of zero or more, got "-1e-4"}} {1 {buffer noise must be an rms of zero or more, got "nan"}}}

test path-2.7 "a gain that is not a positive number fails" -body {
    lmap gain {0 -1e-5 {}} {
        list [catch {::lull::noise::refer $gain 1e-4 0.9} text] $text
    }
} -result {{1 {gain must be positive, got "0"}} {1 {gain must be positive, got "-1e-5"}} {1 {gain must be positive, got ""}}}

test path-3.1 "the offset nearest the peak is the flattest" -body {
    list [::lull::noise::flattest {100e-9 400e-9 520e-9 700e-9} 545e-9] \
         [::lull::noise::flattest {700e-9 520e-9 400e-9 100e-9} 545e-9]
} -result {2 1}

test path-3.2 "a late offset is flatter than an early one at the same distance" -body {
    list [::lull::noise::flattest {445e-9 645e-9} 545e-9] \
         [::lull::noise::flattest {645e-9 445e-9} 545e-9]
} -result {1 0}

test path-3.3 "every offset before the peak gives the latest" -body {
    ::lull::noise::flattest {31.25e-9 156.25e-9 468.75e-9 281.25e-9} 545e-9
} -result 2

test path-3.4 "a missing, garbled or negative offset or tau fails" -body {
    lmap case {{{} 545e-9} {{100e-9 late} 545e-9} {{100e-9 -5e-9} 545e-9} {{100e-9} 0} {{100e-9} tau}} {
        catch {::lull::noise::flattest {*}$case}
    }
} -result {1 1 1 1 1}

# ---------------------------------------------------------------------------
# Covariance file and correlated draws
# ---------------------------------------------------------------------------

test matrix-read {a written covariance reads back} -body {
    set path [file join $scratch round.txt]
    set rows {{4e-8 1e-8 0 0} {1e-8 4e-8 1e-8 0} {0 1e-8 4e-8 1e-8} {0 0 1e-8 4e-8}}
    ::lull::noise::write_matrix $path 5 212.25 1.6e-5 $rows
    set found [::lull::noise::read_matrix $path]
    list [dict get $found phase] [dict get $found enc] [dict get $found gain] \
        [lmap row [dict get $found rows] {lmap value $row {format %.1e $value}}]
} -result {5 212.25 1.6e-05 {{4.0e-08 1.0e-08 0.0e+00 0.0e+00} {1.0e-08 4.0e-08 1.0e-08 0.0e+00} {0.0e+00 1.0e-08 4.0e-08 1.0e-08} {0.0e+00 0.0e+00 1.0e-08 4.0e-08}}}

test matrix-known {the known case's file} -body {
    set found [::lull::noise::read_matrix [file join $cases covariance_known.txt]]
    list [dict get $found phase] [lindex [dict get $found rows] 1 2]
} -result {2 1e-8}

test matrix-asymmetric {an asymmetric matrix fails} -body {
    ::lull::noise::read_matrix [file join $cases covariance_asymmetric.txt]
} -returnCodes error -match glob -result {*not symmetric at row 1, column 0}

test matrix-no-gain {a file without the gain fails} -body {
    ::lull::noise::read_matrix [file join $cases covariance_no_gain.txt]
} -returnCodes error -match glob -result {*has no gain_v_e}

test matrix-garbled {a value that is not a number fails} -body {
    ::lull::noise::read_matrix [file join $cases covariance_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test matrix-missing {a missing file fails} -body {
    ::lull::noise::read_matrix [file join $cases no_such_covariance.txt]
} -returnCodes error -match glob -result {*no such file*}

# The sample covariance of 20000 draws is within 5% of the diagonal and of
# the one off-diagonal element that is not zero, and the draws repeat with
# their seed.
test draws-covariance {draws follow their covariance} -body {
    set rows {{4.0 2.0 0 0} {2.0 4.0 0 0} {0 0 1.0 0} {0 0 0 9.0}}
    set draws [::lull::noise::draws $rows 20000 11]
    set sums [lrepeat 4 [lrepeat 4 0.0]]
    foreach draw $draws {
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset sums $i $j [expr {[lindex $sums $i $j] + [lindex $draw $i] * [lindex $draw $j]}]
            }
        }
    }
    set result {}
    foreach {i j} {0 0 1 1 2 2 3 3 0 1} {
        set estimate [expr {[lindex $sums $i $j] / 20000.0}]
        lappend result [expr {abs($estimate / [lindex $rows $i $j] - 1) < 0.05}]
    }
    lappend result [expr {abs([lindex $sums 2 3] / 20000.0) < 0.1}]
    lappend result [expr {[::lull::noise::draws $rows 3 11] eq [lrange $draws 0 2]}]
} -result {1 1 1 1 1 1 1}

test draws-indefinite {a matrix that is not positive definite fails} -body {
    ::lull::noise::draws {{1 2 0 0} {2 1 0 0} {0 0 1 0} {0 0 0 1}} 10 1
} -returnCodes error -result {the covariance is not positive definite}

file delete -force $scratch
cleanupTests
