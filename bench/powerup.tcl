# ---------------------------------------------------------------------------
# powerup.tcl   start-up of the whole channel from a supply ramp
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::sim
package require lull::settle

set ramp      10e-6
set stop      70e-6
set tolerance 2e-3
set waves     powerup_waves.txt

# OUTP - OUTN stands at 0 while the channel is idle, with both buses reset
# to VREF, so the output baseline is judged on the amplifier and CSA
# outputs as well as on the pins.
set nodes {
    out  {v(outp) - v(outn)}
    amp  {v(xdut.xback.amp_out)}
    csa  {v(xdut.csa_out)}
}

# ---------------------------------------------------------------------------
# Circuit
# ---------------------------------------------------------------------------

# Each supply carries its final level as its DC value, which the operating
# point takes, and the ramp as its transient.
set circuit {}
lappend circuit "* supplies and bias, ramped together"
lappend circuit "vvdd     vdd    0      dc \{vdd\}  pwl(0 0 $ramp \{vdd\})"
lappend circuit "vdvdd    dvdd   0      dc \{dvdd\} pwl(0 0 $ramp \{dvdd\})"
lappend circuit "iibias   0      ibias  dc 10u     pwl(0 0 $ramp 10u)"
lappend circuit "ribias   ibias  0      100meg"
lappend circuit "vtph     vtph   0      dc 1.2     pwl(0 0 $ramp 1.2)"

lappend circuit "* channel"
lappend circuit "xsensor  in  0  sensor"
lappend circuit "xdut     in vtph vtph ibias clk2 clk16 rst start test auto ph0 ph1 ph2"
lappend circuit "+        busy slot0 slot1 outp outn vdd 0 dvdd 0 channel"
lappend circuit "coutp    outp  0  1p"
lappend circuit "coutn    outn  0  1p"
lappend circuit ".option rshunt=1e12"

# ---------------------------------------------------------------------------
# Power-up
# ---------------------------------------------------------------------------

# No clock edge reaches the channel. RST_N is held low over the ramp and
# released at its end. The node voltages of the last point guide the
# operating point below.
set lines $circuit
lappend lines "* controls"
lappend lines "vlow     low    0      dc 0"
lappend lines [format "vrst     rst_a  0      pwl(0 0 %g 0 %g \{dvdd\})" $ramp [expr {$ramp + 1e-9}]]
lappend lines "alow     \[low low low low low low low low rst_a\]"
lappend lines "+        \[clk2 clk16 start test auto ph0 ph1 ph2 rst\]  to_logic"
lappend lines ".model to_logic adc_bridge(in_low=\{dvdd/2\} in_high=\{dvdd/2\})"

lappend lines ".control"
lappend lines "save outp outn xdut.xback.amp_out xdut.csa_out"
lappend lines [format "tran 20n %g" $stop]
lappend lines "wrnodev powerup.ic"
foreach {name expression} $nodes {
    lappend lines "let $name = $expression"
}
lappend lines "set wr_singlescale"
lappend lines "set wr_vecnames"
lappend lines "wrdata $waves [dict keys $nodes]"
lappend lines ".endc"

set text [lull::sim::deck "power-up of the channel" [join $lines \n]]
lull::sim::run powerup $text
set names [dict keys $nodes]
set data [lull::settle::read_waves [file join [lull::sim::folder] $waves] $names]
set last [lull::sim::node_levels [file join [lull::sim::folder] powerup.ic]]

# ---------------------------------------------------------------------------
# Final levels
# ---------------------------------------------------------------------------

# The operating point of the same netlist at the final supply with RST_N
# high, in a run of its own. ngspice found no operating point of the whole
# channel at fast_hot unaided, so the last point of the power-up guides it
# (.nodeset), and the point found is still the circuit's own. The controls
# come from a digital source here, because through the analog bridge of the
# power-up the operating point failed at fast_hot even so guided.
set handle [open [file join [lull::sim::folder] controls_final.txt] w]
puts $handle "0.000n 0s 0s 1s 0s 0s 0s 0s 0s 0s"
close $handle
set lines $circuit
lappend lines "* controls"
lappend lines "asource  \[clk2 clk16 rst start test auto ph2 ph1 ph0\]  controls"
lappend lines {.model controls d_source(input_file="controls_final.txt")}
dict for {node level} $last {
    lappend lines [format ".nodeset v(%s)=%.6g" $node $level]
}

# The hold cells and both buses float at this point, with only 1 TOhm
# (rshunt) and open switches to hold them, and the operating point failed
# on them at fast_hot even so guided. Each gets 1 GOhm to ground here. Only
# open switches join them to the amplifier and the CSA.
foreach node {h0 h1 h2 h3 hr} {
    lappend lines "rfloat_$node  xdut.xback.xread.xbank.$node  0  1g"
}
lappend lines "rfloat_bus    xdut.xback.xread.bus  0  1g"
lappend lines "rfloat_ref    xdut.xback.xread.refbus  0  1g"
lappend lines ".control"
lappend lines "op"
foreach name {amp csa} {
    lappend lines "let final_$name = [dict get $nodes $name]"
    lappend lines "print final_$name"
}
lappend lines ".endc"

set text [lull::sim::deck "final levels of the channel" [join $lines \n]]
set found [lull::sim::values [lull::sim::run final $text]]

# The logic is not evaluated at the operating point, and every output of the
# sequencer stands low there, the bus reset included, so both buses float.
# The final level of OUTP - OUTN is therefore its last point. It is the
# difference of two followers that read VREF through matched switches, and
# neither the Rf line nor VREF's own drift reaches it.
set finals [lull::sim::pick $found {final_amp final_csa}]
set finals [linsert $finals 0 [lindex [dict get $data out] end]]

# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

set times [dict create]
foreach name $names final $finals {
    dict set times $name [lull::settle::settling_time \
        [dict get $data time] [dict get $data $name] $final $tolerance $ramp]
}
lassign [lull::settle::latest $times] slowest settle

foreach name $names final $finals {
    lull::sim::figure final_${name}_mv [expr {1e3 * $final}]
    lull::sim::figure ${name}_us [expr {1e6 * [dict get $times $name]}]
}
puts "slowest node: $slowest"
lull::sim::figure settle_us [expr {1e6 * $settle}]
lull::sim::summary
