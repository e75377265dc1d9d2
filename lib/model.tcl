# ---------------------------------------------------------------------------
# model.tcl   block runs and runs of the channel model
# ---------------------------------------------------------------------------

package require Tcl 8.6
package require lull::sim
package require lull::channel

namespace eval lull::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable iverilog iverilog
    variable vvp vvp
    # order of the scalar parameters in the file
    variable scalars {csa_gain csa_rise csa_decay shaper_slow shaper_fast shaper_gain
                      amp_gain latency droop read_early common cinj}
}

# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

# CSA with its real load, the shaper and its wires, for a 4 fC hit at 1 us.
# The step is the fitted exponential at the hit, the decay its time
# constant from 20 ns to 2 us, and the rise time constant is the 10 to
# 90 % rise over ln 9. The fit is the one of the csa_step bench.
proc lull::model::csa {name} {
    set lines {}
    lappend lines "vvdd    vdd  0  dc \{vdd\}"
    lappend lines "iibias  0  ibias  dc 10u"
    lappend lines "ribias  ibias  0  100meg"
    lappend lines "xsensor in  0  sensor"
    lappend lines "iq      in  0  pulse(0 2u 0.999u 0.1n 0.1n 1.9n 1)"
    lappend lines "xbias   ibias  vref  0  ib_csa  ib_amp  ib_buf  vdd  0  bias"
    lappend lines "xfront  in  csa_out  sh_out  vref  0  vdd  vdd  vref  vref  ib_csa  vdd  0  front"
    lappend lines "xamp    sh_out  amp_out  vref  ib_amp  vdd  0  amp"
    lappend lines "camp    amp_out  0  1p"
    lappend lines "rbuf    ib_buf  vdd  230k"
    lappend lines ".control"
    lappend lines "save csa_out"
    lappend lines "tran 0.5n 3.1u 0 0.5n"
    lappend lines "meas tran base avg v(csa_out) from=0.9u to=0.99u"
    lappend lines "meas tran top max v(csa_out) from=1u to=1.1u"
    lappend lines "let lo = base + 0.1 * (top - base)"
    lappend lines "let hi = base + 0.9 * (top - base)"
    lappend lines "meas tran t_lo when v(csa_out)=lo rise=1 from=0.99u"
    lappend lines "meas tran t_hi when v(csa_out)=hi rise=1 from=0.99u"
    lappend lines "let rise = (t_hi - t_lo) / ln(9)"
    lappend lines "set run = \$curplot"
    lappend lines "linearize v(csa_out)"
    lappend lines "let base   = {\$run}.base"
    lappend lines "let rise   = {\$run}.rise"
    lappend lines "let t_us   = (time - 1e-6) * 1e6"
    lappend lines "let above  = v(csa_out) - base"
    lappend lines "let window = (t_us ge 0.02) * (t_us le 2)"
    lappend lines "let w      = window * above * above"
    lappend lines "let y      = ln(abs(above) + 1e-9)"
    lappend lines "let s0     = mean(w)"
    lappend lines "let s1     = mean(w * t_us)"
    lappend lines "let s2     = mean(w * t_us * t_us)"
    lappend lines "let sy     = mean(w * y)"
    lappend lines "let sxy    = mean(w * t_us * y)"
    lappend lines "let slope  = (s0 * sxy - s1 * sy) / (s0 * s2 - s1 * s1)"
    lappend lines "let cross  = (sy - slope * s1) / s0"
    lappend lines "let step   = exp(cross)"
    lappend lines "let decay  = -1e-6 / slope"
    lappend lines "print step decay rise"
    lappend lines ".endc"
    set text [lull::sim::deck "CSA step $name" [join $lines \n]]
    set found [lull::sim::values [lull::sim::run $name $text]]
    lassign [lull::sim::pick $found {step decay rise}] step decay rise
    dict create gain [expr {$step / 4.0}] decay $decay rise $rise
}

# Amplifier with one hold cell and its wire as load, its input offset above
# VREF, where the shaper's output rests, and then a ramp of 50 mV in 200 ns.
# The gain is the settled step over the input's, and the latency is the lag
# of the output behind the input in the ramp's second half, where a
# band-limited amplifier follows a ramp a fixed time late. The rest level is
# the output above VREF before the ramp.
proc lull::model::amplifier {name offset} {
    set lines {}
    lappend lines "vvdd    vdd  0  dc \{vdd\}"
    lappend lines "iibias  0  ibias  dc 10u"
    lappend lines "ribias  ibias  0  100meg"
    lappend lines "xbias   ibias  vref  0  ib_csa  ib_amp  ib_buf  vdd  0  bias"
    lappend lines "rcsa    ib_csa  vdd  230k"
    lappend lines "rbuf    ib_buf  vdd  230k"
    lappend lines "cwref   vref  0  100f"
    lappend lines "ein     in_ref  0  vref  0  1"
    lappend lines [format "vin     sh_out  in_ref  pwl(0 %.6g 1u %.6g 1.2u %.6g)" \
        $offset $offset [expr {$offset + 0.05}]]
    lappend lines "xamp    sh_out  amp_out  vref  ib_amp  vdd  0  amp"
    lappend lines "camp    amp_out  0  1p"
    lappend lines "cwamp   amp_out  0  10f"
    lappend lines ".control"
    lappend lines "save sh_out amp_out vref"
    lappend lines "tran 0.5n 2u 0 0.5n"
    lappend lines "let output = v(amp_out) - v(vref)"
    lappend lines "let input  = v(sh_out) - v(vref)"
    lappend lines "meas tran rest avg output from=0.9u to=0.99u"
    lappend lines "meas tran top avg output from=1.8u to=1.99u"
    lappend lines "meas tran late_in find input at=1.15u"
    lappend lines "meas tran late_out find output at=1.15u"
    lappend lines ".endc"
    set text [lull::sim::deck "amplifier $name" [join $lines \n]]
    set found [lull::sim::values [lull::sim::run $name $text]]
    lassign [lull::sim::pick $found {rest top late_in late_out}] rest top late_in late_out
    set gain [expr {($top - $rest) / 0.05}]
    set slope [expr {0.05 / 200e-9}]
    set delay [expr {($late_in - $offset - ($late_out - $rest) / $gain) / $slope}]
    dict create gain $gain delay $delay rest $rest
}

# Hold cells, buffer and their control on their own, driven at amp_out at
# the amplifier's rest level, and then in four runs the given level above it
# while one cell tracks. Column j of the path matrix is the change of every
# sample over that of cell j's input at its sample instant. Its diagonal is
# each cell's path gain. The rest are the crosstalk between cells, which
# reaches the reference cell through the reference bus in every slot and so
# is not small. The pedestals are the samples at rest, and the droop is the
# slope of each moved cell's sample over the last droop_span of its slot,
# the mean of the four.
proc lull::model::readout {name rest level} {
    set lull::channel::rest $rest
    set quiet [lull::channel::acquire ${name}_rest top channel_readout]
    set columns {}
    set slopes {}
    foreach j {0 1 2 3} {
        set levels [lreplace {0 0 0 0} $j $j $level]
        set moved [lull::channel::acquire ${name}_cell$j top channel_readout levels $levels]
        set input [expr {[lindex [dict get $moved amplifier] $j] - [lindex [dict get $quiet amplifier] $j]}]
        set column {}
        foreach k {0 1 2 3} {
            set output [expr {[lindex [dict get $moved samples] $k] - [lindex [dict get $quiet samples] $k]}]
            lappend column [expr {$output / $input}]
        }
        lappend columns $column
        set drop [expr {[lindex [dict get $moved samples] $j] - [lindex [dict get $moved early] $j]}]
        lappend slopes [expr {$drop / $lull::channel::droop_span}]
    }
    set path [lmap k {0 1 2 3} {lmap column $columns {lindex $column $k}}]
    set droop [expr {([tcl::mathop::+ {*}$slopes]) / 4.0}]
    dict create path $path pedestals [dict get $quiet samples] droop $droop \
        common [dict get $quiet common]
}

# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

# Writes the model's parameters, a dict of the scalars plus a pedestal list
# of four and the path matrix of four rows, as the model reads them.
proc lull::model::write_parameters {path parameters} {
    variable scalars
    set lines [list "# generated by lib/model.tcl from same-corner block runs"]
    foreach name $scalars {
        lappend lines [format "%-12s %.9e" $name [dict get $parameters $name]]
    }
    set values [dict get $parameters pedestal]
    if {[llength $values] != 4} {
        error "pedestal needs four values, got \"$values\""
    }
    foreach k {0 1 2 3} value $values {
        lappend lines [format "%-12s %d %.9e" pedestal $k $value]
    }
    set rows [dict get $parameters path]
    if {[llength $rows] != 4 || [llength [concat {*}$rows]] != 16} {
        error "path needs four rows of four, got \"$rows\""
    }
    foreach k {0 1 2 3} row $rows {
        foreach j {0 1 2 3} value $row {
            lappend lines [format "%-12s %d %d %.9e" path $k $j $value]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

# Compiles the model and its bench into the run folder, once a bench.
proc lull::model::image {} {
    variable root
    variable iverilog
    variable compiled
    if {[info exists compiled]} {
        return $compiled
    }
    set image [file join [lull::sim::folder] model.vvp]
    exec $iverilog -g2012 -o $image \
        [file join $root model channel.sv] \
        [file join $root rtl sequencer.sv] \
        [file join $root bench model_tb.sv] 2>@1
    set compiled $image
    return $image
}

# Runs the model on a list of hits, each {charge delay} or
# {charge delay n0 n1 n2 n3} (fC, seconds after S1, volts added to what the
# cells take), and returns one list of four samples (V) for each.
proc lull::model::acquire {name parameters hits} {
    variable vvp
    set dir [lull::sim::folder]
    set lines {}
    foreach hit $hits {
        set fields [list [lindex $hit 0] [expr {1e9 * [lindex $hit 1]}] {*}[lrange $hit 2 end]]
        lappend lines [join [lmap value $fields {format %.9g $value}]]
    }
    set hits_path [file join $dir $name.hits]
    set handle [open $hits_path w]
    puts $handle [join $lines \n]
    close $handle
    set samples_path [file join $dir $name.samples]
    file delete $samples_path
    set log [exec $vvp -n [image] +params=$parameters +hits=$hits_path \
        +samples=$samples_path 2>@1]
    if {![regexp -line {^acquisitions = (\d+)$} $log -> count] || $count != [llength $hits]} {
        error "model run $name ended early: $log"
    }
    return [read_samples $samples_path [llength $hits]]
}

# Reads the model bench's lines "acquisition N S0 S1 S2 S3", which must be
# numbered from 0 in order and be exactly count.
proc lull::model::read_samples {path count} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set result {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {[llength $line] != 6 || [lindex $line 0] ne "acquisition"
                || [lindex $line 1] ne [llength $result]} {
            error "$path line $number is not acquisition [llength $result]: $line"
        }
        set values [lrange $line 2 end]
        foreach value $values {
            if {![lull::sim::finite $value]} {
                error "$path line $number has a sample that is not a number: $line"
            }
        }
        lappend result $values
    }
    if {[llength $result] != $count} {
        error "$path holds [llength $result] acquisitions, not $count"
    }
    return $result
}

# Difference of the model's peak from the transistors', percent of the
# latter.
proc lull::model::peak_error {model transistors} {
    foreach {name value} [list model $model transistors $transistors] {
        if {![lull::sim::finite $value]} {
            error "$name peak is not a number: $value"
        }
    }
    if {$transistors == 0} {
        error "transistor peak is zero"
    }
    expr {100.0 * ($model - $transistors) / $transistors}
}

package provide lull::model 1.0
