# Design R5 load of the z terminal

source [file join [file dirname [info script]] vdba.params]

port P inout
port M inout
port VSS inout

set nodes [list P]
for {set i 1} {$i < $r5_units} {incr i} {lappend nodes r$i}
lappend nodes M
for {set i 0} {$i < $r5_units} {incr i} {
    device R[expr {$i + 1}] sky130_fd_pr/res_high_po_1p41 \
        [list P [lindex $nodes $i] M [lindex $nodes [expr {$i + 1}]] B VSS] [list L $res_length]
}
