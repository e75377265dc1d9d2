# ---------------------------------------------------------------------------
# cost.tcl   CPU minutes of each bench of sign-off runs
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require lull::cost

if {[llength $argv] == 0} {
    puts stderr "usage: tclsh bench/cost.tcl FOLDER ..., e.g. build/signoff/channel"
    exit 2
}

# every folder read before any table is printed
set runs {}
foreach folder $argv {
    if {[catch {lull::cost::benches $folder} found]} {
        puts stderr "cost of $folder: $found"
        exit 1
    }
    lappend runs $folder $found
}

set seconds 0.0
foreach {folder found} $runs {
    puts "--- $folder"
    puts [join [lull::cost::report $found] \n]
    set seconds [expr {$seconds + [lull::cost::total $found]}]
}
if {[llength $argv] > 1} {
    puts [format "%-23s %12.2f" "all measured" [expr {$seconds / 60.0}]]
}
