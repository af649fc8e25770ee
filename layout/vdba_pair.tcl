# Input pair of the vdba block

cellname create vdba_pair
load vdba_pair

set pair_finger_width [expr {double($pair_width) / $pair_fingers}]
set pair_row_gap 1.2
set pair_device_gap 0.8

# Describe the cross-quad, a dummy at both ends of each row
proc pair_device {name side} {
    global pair_finger_width pair_length pair_fingers
    set nets [dict get {
        XM1A {Z VP s1 t} XM1B {Z VP s1 t}
        XM2A {a VN s2 t} XM2B {a VN s2 t}
        XMD1 {t t t t} XMD2 {t t t t}
        XMD3 {t t t t} XMD4 {t t t t}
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
lassign $pair_extent extent_x1 extent_y1 extent_x2 extent_y2

# Draw the body tap on net t as one strip between the rows
#
# Keep it open, because rules/guard_ring.py judges each gate by the innermost
# closed p+ ring around it, and that must be the VSS ring outside the well. The
# strip's ends carry its pins 1 um past the rows, clear of the gate straps
# and vias that reach 0.47 um left of each device's bbox.
set strip_x1 [on_grid [expr {$extent_x1 - 1.0}]]
set strip_x2 [on_grid [expr {$extent_x2 + 1.0}]]
draw_tap_line psubdiff $strip_x1 0 $strip_x2 0
lappend pair_pins [list t $strip_x1 0 up]
lappend pair_pins [list t $strip_x2 0 down]

# Draw the deep n-well and its n-well ring, tied to VDD
#
# The ring stands on the pocket's edge, is 1.5 um wide and reaches 0.4 um
# past the deep n-well (nwell.5) and 1.1 um inside it (nwell.6 asks 1.03 um).
set pocket_x1 [expr {$strip_x1 - 0.6}]
set pocket_x2 [expr {$strip_x2 + 0.6}]
set pocket_y1 [expr {$extent_y1 - 0.4}]
set pocket_y2 [expr {$extent_y2 + 0.4}]
draw_rect dnwell [expr {$pocket_x1 - 1.1}] [expr {$pocket_y1 - 1.1}] [expr {$pocket_x2 + 1.1}] [expr {$pocket_y2 + 1.1}]
draw_rect nwell [expr {$pocket_x1 - 1.5}] [expr {$pocket_y1 - 1.5}] [expr {$pocket_x2 + 1.5}] $pocket_y1
draw_rect nwell [expr {$pocket_x1 - 1.5}] $pocket_y2 [expr {$pocket_x2 + 1.5}] [expr {$pocket_y2 + 1.5}]
draw_rect nwell [expr {$pocket_x1 - 1.5}] $pocket_y1 $pocket_x1 $pocket_y2
draw_rect nwell $pocket_x2 $pocket_y1 [expr {$pocket_x2 + 1.5}] $pocket_y2
draw_tap_ring nsubdiff [expr {$pocket_x1 - 0.75}] [expr {$pocket_y1 - 0.75}] [expr {$pocket_x2 + 0.75}] [expr {$pocket_y2 + 0.75}]
lappend pair_pins [list VDD [expr {$pocket_x2 + 0.25}] [expr {$pocket_y2 + 0.75}] up]

# Keep other n-wells 4.5 um from the deep n-well (nwell.7)
#
# Only the pfet row above the band has n-wells near the pair, so only the
# top of the bbox is set by the rule, less the least channel below that row.
set ring_x1 [expr {$pocket_x1 - 1.9}]
set ring_x2 [expr {$pocket_x2 + 1.9}]
set ring_y1 [expr {$pocket_y1 - 1.9}]
set ring_y2 [expr {$pocket_y2 + 1.9}]
set pair_bbox [list [expr {$ring_x1 - 0.3}] [expr {$ring_y1 - 0.3}] \
    [expr {$ring_x2 + 0.3}] [expr {max($ring_y2 + 0.3, $pocket_y2 + 1.1 + 4.5 - $wiring(channel_min))}]]

# Draw the guard ring of p+ tap, licon, li1, mcon and met1, closed all round the well
draw_tap_ring psubdiff $ring_x1 $ring_y1 $ring_x2 $ring_y2
lappend pair_pins [list VSS [expr {$ring_x2 - 0.5}] $ring_y2 up]
lappend pair_pins [list VSS [expr {$ring_x2 - 0.5}] $ring_y1 down]

# Report the cell
puts "vdba_pair: [llength $pair_pins] pins, bbox [lmap value $pair_bbox {format %.3f $value}] um"
