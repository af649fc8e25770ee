# Input pair of the vdba block

cellname create vdba_pair
load vdba_pair

set pair_finger_width [expr {double($pair_width) / $pair_fingers}]
set pair_row_gap 0.6
set pair_device_gap 0.8

# Describe the cross-quad, a dummy at both ends of each row
proc pair_device {name side} {
    global pair_finger_width pair_length pair_fingers
    set nets [dict get {
        XM1A {f1 VP s1 VSS} XM1B {f1 VP s1 VSS}
        XM2A {f2 VN s2 VSS} XM2B {f2 VN s2 VSS}
        XMD1 {VSS VSS VSS VSS} XMD2 {VSS VSS VSS VSS}
        XMD3 {VSS VSS VSS VSS} XMD4 {VSS VSS VSS VSS}
    } $name]
    return [mos_device $name nfet $pair_finger_width $pair_length $pair_fingers $nets $side 0]
}

# Order the rows: p side and n side cross between them
set pair_rows {
    up {XMD1 XM1A XM2A XMD2}
    down {XMD3 XM2B XM1B XMD4}
}

# Place the rows about the origin, the upper one reached from above, the lower one from below
#
# pair_pins collects the pins that the top cell routes, {net x y side}.
set pair_pins {}
set pair_extent {1e9 1e9 -1e9 -1e9}
foreach {side names} $pair_rows {
    set devices [lmap name $names {pair_device $name $side}]
    lassign [row_positions $devices 0 $pair_device_gap] placed row_end
    set half_height [lindex [dict get [lindex $devices 0] bbox] 3]
    set y [expr {($side eq "up" ? 1 : -1) * ($half_height + $pair_row_gap / 2.0)}]
    foreach entry $placed {
        lassign $entry device x
        set x [on_grid [expr {$x - $row_end / 2.0}]]
        lappend pair_pins {*}[place_device $device $x $y]
        lassign [dict get $device bbox] x1 y1 x2 y2
        set pair_extent [list [expr {min([lindex $pair_extent 0], $x + $x1)}] \
            [expr {min([lindex $pair_extent 1], $y + $y1)}] \
            [expr {max([lindex $pair_extent 2], $x + $x2)}] \
            [expr {max([lindex $pair_extent 3], $y + $y2)}]]
    }
}

# Find the centre lines of the guard ring
#
# The ring keeps 0.9 um from the devices at the sides, where each device's
# gate strap and via reach 0.6 um left of its first contact column.
lassign $pair_extent ring_x1 ring_y1 ring_x2 ring_y2
set ring_x1 [expr {$ring_x1 - 0.9}]
set ring_x2 [expr {$ring_x2 + 0.9}]
set ring_y1 [expr {$ring_y1 - 0.5}]
set ring_y2 [expr {$ring_y2 + 0.5}]
set pair_bbox [list [expr {$ring_x1 - 0.3}] [expr {$ring_y1 - 0.3}] \
    [expr {$ring_x2 + 0.3}] [expr {$ring_y2 + 0.3}]]

# Draw the guard ring: p+ tap, licon, li1, mcon and met1, closed all round
#
# Contacts stop 0.4 um short of each corner, as in the kit's guard rings, so
# that the contact strips of two sides keep their spacing.
foreach {layer half corner} {psubdiff 0.085 0.085 locali 0.085 0.085 metal1 0.115 0.115} {
    draw_rect $layer [expr {$ring_x1 - $corner}] [expr {$ring_y1 - $half}] [expr {$ring_x2 + $corner}] [expr {$ring_y1 + $half}]
    draw_rect $layer [expr {$ring_x1 - $corner}] [expr {$ring_y2 - $half}] [expr {$ring_x2 + $corner}] [expr {$ring_y2 + $half}]
    draw_rect $layer [expr {$ring_x1 - $half}] [expr {$ring_y1 - $corner}] [expr {$ring_x1 + $half}] [expr {$ring_y2 + $corner}]
    draw_rect $layer [expr {$ring_x2 - $half}] [expr {$ring_y1 - $corner}] [expr {$ring_x2 + $half}] [expr {$ring_y2 + $corner}]
}
foreach layer {psubdiffcont viali} {
    draw_rect $layer [expr {$ring_x1 + 0.4}] [expr {$ring_y1 - 0.085}] [expr {$ring_x2 - 0.4}] [expr {$ring_y1 + 0.085}]
    draw_rect $layer [expr {$ring_x1 + 0.4}] [expr {$ring_y2 - 0.085}] [expr {$ring_x2 - 0.4}] [expr {$ring_y2 + 0.085}]
    draw_rect $layer [expr {$ring_x1 - 0.085}] [expr {$ring_y1 + 0.4}] [expr {$ring_x1 + 0.085}] [expr {$ring_y2 - 0.4}]
    draw_rect $layer [expr {$ring_x2 - 0.085}] [expr {$ring_y1 + 0.4}] [expr {$ring_x2 + 0.085}] [expr {$ring_y2 - 0.4}]
}
lappend pair_pins [list VSS [expr {$ring_x2 - 0.5}] $ring_y2 up]
lappend pair_pins [list VSS [expr {$ring_x2 - 0.5}] $ring_y1 down]

# Report the cell
puts "vdba_pair: [llength $pair_pins] pins, bbox [lmap value $pair_bbox {format %.3f $value}] um"
