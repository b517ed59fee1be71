# ============================================================================
# pkgIndex.tcl         package index of adasize
# ============================================================================

package ifneeded adasize 0.1 [list apply {{dir} {
    foreach part {util spec ngspice tables equations sizing multiplier search netlist parasitics wiring benches layout areas datasheet compare study flow} {
        set path [file join $dir $part.tcl]
        if {[file exists $path]} {
            uplevel #0 [list source $path]
        }
    }
    package provide adasize 0.1
}} $dir]
