# ---------------------------------------------------------------------------
# logic.tcl   sequencer bench and reset test in Icarus
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::sim
package require lull::logic

set folder [lull::sim::folder]

set bench [lull::logic::bench [lull::logic::simulate $folder logic_tb \
    {bench/logic_tb.sv model/channel.sv rtl/sequencer.sv}]]
set reset [lull::logic::reset [lull::logic::simulate $folder reset_tb \
    {bench/reset_tb.sv rtl/sequencer.sv}]]

lull::sim::figure failures        [dict get $bench failures]
lull::sim::figure bench_checks    [dict get $bench checks]
lull::sim::figure unknown_outputs [dict get $reset unknown_outputs]
lull::sim::figure reset_checks    [dict get $reset checks]
lull::sim::figure cpu_s           [lull::sim::cpu_time]
