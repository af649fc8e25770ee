# illquad package index
package ifneeded illquad 0.1 [list apply {{folder} {
    foreach file {units.tcl vdba_block.tcl filter.tcl size.tcl lut_sweep.tcl lut.tcl vdba.tcl tia.tcl biquad.tcl} {
        uplevel #0 [list source [file join $folder $file]]
    }
    package provide illquad 0.1
}} $dir]
