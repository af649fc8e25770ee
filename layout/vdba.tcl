# Top cell of the vdba block

if {[catch {

drc off
source layout/procs.tcl
source layout/vdba_pair.tcl

cellname create vdba
load vdba

# Describe a MOS device by its schematic size
#
# Options are widest, the widest finger drawn (10 um unless given), and
# mirror.
proc device {name type width length fingers nets side args} {
    set options [dict merge {widest 10.0 mirror 0} $args]
    set drawn [layout_fingers $width $fingers [dict get $options widest]]
    return [mos_device $name $type [expr {double($width) / $drawn}] $length $drawn $nets $side 1 \
        [dict get $options mirror]]
}

# Describe a device as two cells of half its fingers each, NAME_LEFT and NAME_RIGHT
proc halves {name type width length fingers nets side} {
    set drawn [layout_fingers $width $fingers]
    set finger_width [expr {double($width) / $drawn}]
    set left [expr {($drawn + 1) / 2}]
    set right [expr {$drawn - $left}]
    if {$right < 1} {error "$name has one finger and cannot be halved"}
    return [list [mos_device ${name}_LEFT $type $finger_width $length $left $nets $side] \
        [mos_device ${name}_RIGHT $type $finger_width $length $right $nets $side]]
}

# Describe the lower row, the tail in two halves, reached from the channel above it
lassign [halves XMK nfet $tail_width $sink_length $tail_fingers {t bt VSS VSS} up] tail_left tail_right
set lower_left [list $tail_left]
set lower_right [list $tail_right]

# Describe the upper row, reached from the channel below it
#
# The mirror's halves stand side by side, XMP2 mirrored, each in its own
# well tied to its own source. The follower and the reference's nfets share
# the row with the pfets of their stage.
set upper_left [list \
    [device XCN nfet $decap_width $decap_length 1 {VSS BN VSS VSS} down] \
    [device XMFS nfet $follower_sink_width $sink_length 1 {g BN VSS VSS} down] \
    [device XMF nfet $follower_width $follower_length $follower_fingers {VDD a g VSS} down] \
    [device XMP1 pfet $mirror_width $mirror_length $mirror_fingers {a g m1 m1} down] \
    [device XMP2 pfet $mirror_width $mirror_length $mirror_fingers {Z g m2 m2} down mirror 1] \
]
set upper_right [list \
    [device XMP3_REF pfet $ref_pfet_width $ref_pfet_length 1 {BN BP VDD VDD} down] \
    [device XMP1_REF pfet $ref_pfet_width $ref_pfet_length 1 {BP BP VDD VDD} down] \
    [device XMP2_REF pfet $ref_pfet_width $ref_pfet_length 1 {nr BP VDD VDD} down] \
    [device XCP pfet $decap_width $decap_length 1 {VDD BP VDD VDD} down] \
    [device XMN3 nfet $bias_diode_width $bias_diode_length 1 {BN BN VSS VSS} down] \
    [device XMS1 nfet $start_diode_width $start_diode_length 1 {BP BP nr VSS} down] \
    [device XMR1 nfet $ref_unit_width $ref_unit_length 1 {nr nr VSS VSS} down] \
    [device XMR2 nfet $ref_ratio_width $ref_unit_length 1 {BP nr sr VSS} down] \
]

# List the units of a resistor chain as {name first_net second_net first_side}
#
# The first net of the chain's first unit goes to the side named; along the
# chain the sides alternate, which keeps every inner node on one side.
proc chain {name count first last side} {
    set units {}
    set net $first
    for {set unit 1} {$unit <= $count} {incr unit} {
        set next [expr {$unit == $count ? $last : "[string tolower $name]$unit"}]
        lappend units [list X$name$unit $net $next $side]
        set net $next
        set side [expr {$side eq "up" ? "down" : "up"}]
    }
    return $units
}

# Merge two lists evenly, so that neither is lumped
proc interleave {first second} {
    set merged {}
    set i 0
    set j 0
    set m [llength $first]
    set n [llength $second]
    while {$i < $m || $j < $n} {
        if {$j >= $n || ($i < $m && ($i + 0.5) * $n <= ($j + 0.5) * $m)} {
            lappend merged [lindex $first $i]
            incr i
        } else {
            lappend merged [lindex $second $j]
            incr j
        }
    }
    return $merged
}

# Take the first or the second half of a chain's units
proc half {units which} {
    set count [expr {([llength $units] + 1) / 2}]
    return [expr {$which == 0 ? [lrange $units 0 [expr {$count - 1}]] : [lrange $units $count end]}]
}

# Order the resistor units
#
# The degeneration halves sit in the middle and RMP/RMN are mirrored about
# them. The filter chain RF and the reference's RB each put their first half
# on the left and their second half on the right, interleaved there, so that
# a chain's neighbouring units stay close. A dummy at each end has both ends
# on VSS.
set reference [chain RB $ref_resistor_units sr VSS up]
set filter [chain RF $tail_filter_units BN bt down]
set left [concat [chain RMP $mirror_units VDD m1 up] \
    [interleave [lreverse [half $filter 0]] [lreverse [half $reference 0]]]]
set right [concat [chain RMN $mirror_units VDD m2 up] \
    [interleave [half $filter 1] [half $reference 1]]]
set resistor_order [concat {{XRDUM1 VSS VSS down}} [lreverse $left] \
    [chain RDP $degeneration_half_units s1 t up] [chain RDN $degeneration_half_units s2 t up] $right {{XRDUM2 VSS VSS down}}]
puts "vdba: resistor order [lmap unit $resistor_order {lindex $unit 0}]"

# Describe the resistor array
set resistor_count [llength $resistor_order]
set resistor_generator sky130::sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $res_width]]
set resistor_def [make_gencell $resistor_generator \
    w $res_width l $res_length nx $resistor_count guard 1 viagt 100]
set resistor_ring [lmap value [cellname list property $resistor_def FIXED_BBOX] {expr {$value / 200.0}}]
set resistor_pitch [expr {$res_width + 0.48}]
set resistor_end [expr {($res_length - 0.16) / 2.0 + 1.1}]
set resistor_pins {}
set position 0
foreach unit $resistor_order {
    lassign $unit name first second side
    set x [expr {($position - ($resistor_count - 1) / 2.0) * $resistor_pitch}]
    if {$side eq "down"} {
        lappend resistor_pins [list $first $x -$resistor_end down] [list $second $x $resistor_end up]
    } else {
        lappend resistor_pins [list $first $x $resistor_end up] [list $second $x -$resistor_end down]
    }
    incr position
}
lappend resistor_pins [list VSS [expr {[lindex $resistor_ring 2] - 0.15}] [lindex $resistor_ring 3] up]
lassign $resistor_ring x1 y1 x2 y2
set resistors [dict create name XR def $resistor_def pins $resistor_pins straps {} \
    bbox [list [expr {$x1 - $well_margin}] [expr {$y1 - $well_margin}] \
        [expr {$x2 + $well_margin}] [expr {$y2 + $well_margin}]]]

# Describe the MiM capacitor, with the pins of both plates on metal2 above it
#
# The cap lies 0.2 um inside the FIXED_BBOX of the generator's cell, and the
# cell's metal3 plate ends 1.46 um past it on the right, under the via3
# column of the bottom plate. The top plate reaches a metal3 island through
# a metal4 tab, and the island keeps 1.34 um from the cap (capm.11). The
# bottom plate drops a via2 beside the cap, 0.34 um from it (capm.8 asks
# 0.1 um). Both pins are on metal2 and need no via1.
proc mim_device {name width length top bottom} {
    set def [make_gencell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
    lassign [lmap value [cellname list property $def FIXED_BBOX] {expr {$value / 200.0}}] x1 y1 x2 y2
    set cap_x1 [expr {$x1 + 0.2}]
    set cap_x2 [expr {$x2 - 0.2}]
    set cap_y2 [expr {$y2 - 0.2}]

    # Find the top plate's tab, island and vias
    set top_x [expr {$cap_x1 + 1.0}]
    set island_bottom [expr {$cap_y2 + 1.39}]
    set top_via3 [expr {$island_bottom + 0.22}]
    set top_via2 [expr {$top_via3 + 0.5}]
    set island_top [expr {$top_via2 + 0.25}]

    # Find the bottom plate's via
    set bottom_x [expr {$cap_x2 + 0.48}]
    set bottom_via2 [expr {$cap_y2 - 0.3}]

    set straps [list \
        [list metal4 [expr {$top_x - 0.3}] [expr {$cap_y2 - 0.4}] [expr {$top_x + 0.3}] [expr {$top_via3 + 0.2}]] \
        [list metal3 [expr {$top_x - 0.3}] $island_bottom [expr {$top_x + 0.3}] $island_top] \
        [list via3 $top_x $top_via3] [list via2 $top_x $top_via2] [list via2 $bottom_x $bottom_via2] \
    ]
    set pins [list [list $top $top_x $top_via2 up metal2] [list $bottom $bottom_x $bottom_via2 up metal2]]
    set bbox [list $x1 $y1 [expr {$x2 + 1.46}] [expr {$island_top + 0.3}]]
    return [dict create name $name def $def bbox $bbox pins $pins straps $straps]
}

# Describe the band: filter cap under the compensation cap, pair and resistors
#
# Stack the MiM cap over the MOS cap XCF to save its area. XCF's top is its
# gate on bt, which XCF itself holds still, so the coupling to the MiM's
# bottom plate does no harm. The MiM's pins go up and XCF's down.
set pair [dict create name Xpair def vdba_pair pins $pair_pins straps {} bbox $pair_bbox]
set band_left [list \
    [stack [device XCF nfet $tail_cap_width $tail_cap_length $tail_cap_fingers {VSS bt VSS VSS} down widest 20.0] \
        [mim_device XCC $compensation_width $compensation_length a g]] \
    $pair \
]
set band_right [list $resistors]

# Collect the pins of a row that reach a channel from one side
proc side_pins {placed side} {
    set pins {}
    foreach entry $placed {
        lassign $entry device x y
        foreach pin [dict get $device pins] {
            lassign $pin net px py pin_side
            if {$pin_side eq $side} {lappend pins [lreplace $pin 1 2 [expr {$px + $x}] [expr {$py + $y}]]}
        }
    }
    return $pins
}

# Place the left parts, the corridor and the right parts along x
proc place_rows {corridor_nets} {
    global lower_left lower_right band_left band_right upper_left upper_right wiring
    set gap 1.0
    set left_end 0
    foreach part [list $lower_left $band_left $upper_left] row_gap [list 0 $gap 0] {
        lassign [row_positions $part 0 $row_gap] placed end
        set left_end [expr {max($left_end, $end)}]
    }
    set corridor [dict create]
    set index 0
    foreach net $corridor_nets {
        dict set corridor $net [expr {$left_end + $gap + ($index + 0.5) * $wiring(corridor_pitch)}]
        incr index
    }
    set right_start [expr {$left_end + 2 * $gap + $index * $wiring(corridor_pitch)}]
    set rows [dict create]
    foreach {row left right row_gap} [list lower $lower_left $lower_right 0 \
            band $band_left $band_right $gap upper $upper_left $upper_right 0] {
        lassign [row_positions $left 0 $row_gap] placed_left
        lassign [row_positions $right $right_start $row_gap] placed_right
        dict set rows $row [lmap entry [concat $placed_left $placed_right] {list {*}$entry 0}]
    }
    return [list $rows $corridor]
}

# Route both channels, widening the corridor until it holds every net split
#
# A net in both channels has a corridor line from the start; a channel may
# split more nets, which need lines too.
proc row_nets {devices side} {
    set nets {}
    foreach device $devices {
        foreach pin [dict get $device pins] {
            if {[lindex $pin 3] eq $side} {lappend nets [lindex $pin 0]}
        }
    }
    return [lsort -unique $nets]
}
set band [concat $band_left $band_right]
set lower_nets [concat [row_nets [concat $lower_left $lower_right] up] [row_nets $band down]]
set upper_nets [concat [row_nets $band up] [row_nets [concat $upper_left $upper_right] down]]
set corridor_nets [lsort -unique [lmap net $lower_nets {
    if {$net ni $upper_nets} continue
    set net
}]]

# Give the pair's sources s1 and s2 a corridor line each
#
# Their lines go on down to the bottom edge as the ports SP and SN, so they
# get one even where only one channel carries them, as with the pair's sides
# in one row each.
set edge_ports {s1 SP s2 SN}
set corridor_nets [lsort -unique [concat $corridor_nets [dict keys $edge_ports]]]
while 1 {
    lassign [place_rows $corridor_nets] rows corridor
    set lower_pins [concat [side_pins [dict get $rows lower] up] [side_pins [dict get $rows band] down]]
    set upper_pins [concat [side_pins [dict get $rows band] up] [side_pins [dict get $rows upper] down]]
    lassign [route_channel lower $lower_pins $corridor] lower_tracks lower_count lower_split
    lassign [route_channel upper $upper_pins $corridor] upper_tracks upper_count upper_split
    set missing {}
    foreach net [concat $lower_split $upper_split] {
        if {$net ni $corridor_nets && $net ni $missing} {lappend missing $net}
    }
    if {$missing eq {}} break
    lappend corridor_nets {*}$missing
}
puts "vdba: corridor lines for $corridor_nets"
proc split_note {nets} {
    return [expr {[llength $nets] ? "split [join $nets {, }]" : "no net split"}]
}
puts "vdba: $lower_count tracks below the band ([split_note $lower_split]), $upper_count above ([split_note $upper_split])"

# Stack rows and channels from y = 0 up
proc extreme {placed index function} {
    set values [lmap entry $placed {lindex [dict get [lindex $entry 0] bbox] $index}]
    return [tcl::mathfunc::$function {*}$values]
}
set lower_channel 0.0
set band_y [expr {$lower_channel + [channel_height $lower_count] - [extreme [dict get $rows band] 1 min]}]
set upper_channel [expr {$band_y + [extreme [dict get $rows band] 3 max]}]
set upper_row_y [expr {$upper_channel + [channel_height $upper_count]}]

# Place the devices, the lower row hanging below y = 0 and the upper row standing on its channel
foreach row {lower band upper} {
    set placed {}
    foreach entry [dict get $rows $row] {
        lassign $entry device x
        lassign [dict get $device bbox] x1 y1 x2 y2
        set y [dict get [dict create lower [expr {-$y2}] band $band_y upper [expr {$upper_row_y - $y1}]] $row]
        set x [on_grid $x]
        set y [on_grid $y]
        place_device $device $x $y
        lappend placed [list $device $x $y]
    }
    dict set rows $row $placed
}

# Route the channels
set lower_pins [concat [side_pins [dict get $rows lower] up] [side_pins [dict get $rows band] down]]
set upper_pins [concat [side_pins [dict get $rows band] up] [side_pins [dict get $rows upper] down]]
set net_tracks [draw_channel $lower_channel $lower_pins $lower_tracks $lower_split $corridor]
dict for {net ys} [draw_channel $upper_channel $upper_pins $upper_tracks $upper_split $corridor] {
    dict lappend net_tracks $net {*}$ys
}

# Draw the corridor lines
dict for {net x} $corridor {
    set ys [dict get $net_tracks $net]
    draw_riser $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {draw_via1 $x $y}
}

# Extend the corridor lines of s1 and s2 down to the bottom edge, between the tail halves
set bottom [tcl::mathfunc::min {*}[lmap entry [dict get $rows lower] {
    lassign $entry device x y
    expr {$y + [lindex [dict get $device bbox] 1]}
}]]
set edge_pins [dict create]
dict for {net port} $edge_ports {
    set x [dict get $corridor $net]
    set y [expr {$bottom + 0.16}]
    draw_riser $x $y [tcl::mathfunc::min {*}[dict get $net_tracks $net]]
    dict set edge_pins $port [list $x $y]
}

# Label the ports at the edge, on their corridor line, or else at the left end of a track
foreach net {VP VN Z BN BP SP SN VDD VSS} {
    if {[dict exists $edge_pins $net]} {
        port_label $net metal2 {*}[dict get $edge_pins $net]
    } elseif {[dict exists $corridor $net]} {
        set ys [dict get $net_tracks $net]
        port_label $net metal2 [dict get $corridor $net] [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    } elseif {[dict exists $net_tracks $net]} {
        set xs [lmap pin [concat $lower_pins $upper_pins] {
            if {[lindex $pin 0] ne $net} continue
            lindex $pin 1
        }]
        port_label $net metal1 [tcl::mathfunc::min {*}$xs] [lindex [dict get $net_tracks $net] 0]
    } else {
        error "port $net has no pin"
    }
}

# Write the cells
select top cell
lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
puts [format "vdba: bbox (%.3f, %.3f) to (%.3f, %.3f) um, %.1f x %.1f um, %.0f um2" \
    $x1 $y1 $x2 $y2 [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
file mkdir build/mag build/gds
set cells [lsearch -all -inline -not [cellname list allcells] "(UNNAMED)"]
cd build/mag
writeall force {*}$cells
cd ../..
gds write build/gds/vdba.gds
puts "vdba: wrote build/gds/vdba.gds"

} message]} {
    puts stderr "vdba: layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
