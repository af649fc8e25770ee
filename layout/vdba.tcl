# Top cell of the vdba block

if {[catch {

drc off
source layout/procs.tcl
source layout/vdba_pair.tcl

cellname create vdba
load vdba

# Describe a MOS device by its schematic size
proc device {name type width length fingers nets side} {
    set drawn [layout_fingers $width $fingers]
    return [mos_device $name $type [expr {double($width) / $drawn}] $length $drawn $nets $side]
}

# Describe the nfet row, reached from the channel above it
#
# The tail sits beside the matched mirror halves.
set lower_left [list \
    [device XMK nfet $tail_width $sink_length $tail_fingers {t BN VSS VSS} up] \
    [device XMM1 nfet $mirror_width $mirror_length $mirror_fingers {c2 c2 b1 VSS} up] \
    [device XMM2 nfet $mirror_width $mirror_length $mirror_fingers {Z c2 b2 VSS} up] \
]
set lower_right [list \
    [device XMN3 nfet $bias_diode_width $bias_diode_length 1 {BN BN VSS VSS} up] \
    [device XMB1 nfet $top_bias_sink_width $sink_length 1 {pt BN VSS VSS} up] \
    [device XMS1 nfet $start_diode_width $start_diode_length 1 {BP BP nr VSS} up] \
    [device XMR1 nfet $ref_unit_width $ref_unit_length 1 {nr nr VSS VSS} up] \
    [device XMR2 nfet $ref_ratio_width $ref_unit_length 1 {BP nr sr VSS} up] \
]

# Describe the pfet row, reached from the channel below it
set upper_left [list \
    [device XMT1 pfet $top_width $top_length $top_fingers {f1 pt a1 VDD} down] \
    [device XMC1 pfet $cascode_width $cascode_length $cascode_fingers {Z VSS f1 VDD} down] \
    [device XMC2 pfet $cascode_width $cascode_length $cascode_fingers {c2 VSS f2 VDD} down] \
    [device XMT2 pfet $top_width $top_length $top_fingers {f2 pt a2 VDD} down] \
]
set upper_right [list \
    [device XMPT pfet $top_bias_width $top_bias_length 1 {pt pt at VDD} down] \
    [device XMP3 pfet $ref_pfet_width $ref_pfet_length 1 {BN BP VDD VDD} down] \
    [device XMP1 pfet $ref_pfet_width $ref_pfet_length 1 {BP BP VDD VDD} down] \
    [device XMP2 pfet $ref_pfet_width $ref_pfet_length 1 {nr BP VDD VDD} down] \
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

# Take every other unit of a chain
proc alternate {units parity} {
    set chosen {}
    set index 0
    foreach unit $units {
        if {$index % 2 == $parity} {lappend chosen $unit}
        incr index
    }
    return $chosen
}

# Order the resistor units
#
# The degeneration halves sit in the middle, RTP/RTN and RMP/RMN mirrored
# about it, and the two bias chains split unit by unit to both sides, where
# they are interleaved. A dummy at each end has both ends on VSS.
set reference [chain RB $ref_resistor_units sr VSS down]
set top_bias [chain RTB $top_bias_units VDD at up]
set left [concat [chain RTP $top_units VDD a1 down] [chain RMP $mirror_units b1 VSS down] \
    [interleave [alternate $reference 0] [alternate $top_bias 0]]]
set right [concat [chain RTN $top_units VDD a2 down] [chain RMN $mirror_units b2 VSS down] \
    [interleave [alternate $reference 1] [alternate $top_bias 1]]]
set resistor_order [concat {{XRDUM1 VSS VSS down}} [lreverse $left] \
    [chain RDP $degeneration_half_units s1 t down] [chain RDN $degeneration_half_units s2 t down] $right {{XRDUM2 VSS VSS down}}]
puts "vdba: resistor order [lmap unit $resistor_order {lindex $unit 0}]"

# Describe the resistor array
set resistor_count [llength $resistor_order]
set resistor_def [make_gencell sky130::sky130_fd_pr__res_high_po_0p69 \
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

# Describe the middle band: decaps, pair and resistors
set pair [dict create name Xpair def vdba_pair pins $pair_pins straps {} bbox $pair_bbox]
set band_left [list \
    [device XCN nfet $decap_width $decap_length 1 {VSS BN VSS VSS} down] \
    [device XCP pfet $decap_width $decap_length 1 {VDD BP VDD VDD} up] \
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
            if {$pin_side eq $side} {lappend pins [list $net [expr {$px + $x}] [expr {$py + $y}] $side]}
        }
    }
    return $pins
}

# Place the left parts, the corridor and the right parts along x
proc place_rows {corridor_nets} {
    global lower_left lower_right band_left band_right upper_left upper_right wiring
    set gap 1.0
    set left_end 0
    foreach part [list $lower_left $band_left $upper_left] {
        lassign [row_positions $part 0 $gap] placed end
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

# Place the devices, the nfet row hanging below y = 0 and the pfet row standing on its channel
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

# Label the ports on their corridor line, or else at the left end of a track
foreach net {VP VN Z BN BP VDD VSS} {
    if {[dict exists $corridor $net]} {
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
