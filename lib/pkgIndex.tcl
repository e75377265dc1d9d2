# ---------------------------------------------------------------------------
# pkgIndex.tcl   package index of the channel's Tcl library
# ---------------------------------------------------------------------------

package ifneeded lull::reconstruct 1.0 [list source [file join $dir reconstruct.tcl]]
package ifneeded lull::noise       1.0 [list source [file join $dir noise.tcl]]
package ifneeded lull::sim         1.0 [list source [file join $dir sim.tcl]]
package ifneeded lull::channel     1.0 [list source [file join $dir channel.tcl]]
package ifneeded lull::gain        1.0 [list source [file join $dir gain.tcl]]
package ifneeded lull::shape       1.0 [list source [file join $dir shape.tcl]]
package ifneeded lull::settle      1.0 [list source [file join $dir settle.tcl]]
package ifneeded lull::model       1.0 [list source [file join $dir model.tcl]]
package ifneeded lull::flow        1.0 [list source [file join $dir flow.tcl]]
package ifneeded lull::logic       1.0 [list source [file join $dir logic.tcl]]
package ifneeded lull::cost        1.0 [list source [file join $dir cost.tcl]]
