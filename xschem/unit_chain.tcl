# Resistor chains of unit segments

# Chain unit resistor segments in series
proc chain {name from to units} {
    global res_length
    set nodes [list $from]
    for {set i 1} {$i < $units} {incr i} {lappend nodes [string tolower $name]$i}
    lappend nodes $to
    for {set i 0} {$i < $units} {incr i} {
        device $name[expr {$i + 1}] sky130_fd_pr/res_high_po_1p41 \
            [list P [lindex $nodes $i] M [lindex $nodes [expr {$i + 1}]] B VSS] [list L $res_length]
    }
}
