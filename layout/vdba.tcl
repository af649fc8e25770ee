# Top cell of the vdba block

if {[catch {

drc off
source layout/procs.tcl
source layout/vdba_pair.tcl

cellname create vdba
load vdba

# Describe the nfet row, reached from the channel above it
proc finger {width fingers} {
    return [expr {double($width) / $fingers}]
}
set lower_row [list \
    [mos_device XMN3 nfet $bias_diode_width $bias_diode_length 1 {BN BN VSS VSS} up] \
    [mos_device XMB1 nfet $top_bias_sink_width $bias_diode_length 1 {pt BN VSS VSS} up] \
    [mos_device XMK1 nfet [finger $sink_width $sink_fingers] $sink_length $sink_fingers {s1 BN VSS VSS} up] \
    [mos_device XMM1 nfet [finger $mirror_width $mirror_fingers] $mirror_length $mirror_fingers {c2 c2 b1 VSS} up] \
    [mos_device XMM2 nfet [finger $mirror_width $mirror_fingers] $mirror_length $mirror_fingers {Z c2 b2 VSS} up] \
    [mos_device XMK2 nfet [finger $sink_width $sink_fingers] $sink_length $sink_fingers {s2 BN VSS VSS} up] \
    [mos_device XMS3 nfet $start_sense_width $start_sense_length 1 {sx nr VSS VSS} up] \
    [mos_device XMS1 nfet $start_inject_width $start_inject_length 1 {BP sx VSS VSS} up] \
    [mos_device XMR1 nfet $ref_unit_width $ref_unit_length 1 {nr nr VSS VSS} up] \
    [mos_device XMR2 nfet $ref_ratio_width $ref_unit_length 1 {BP nr sr VSS} up] \
]

# Describe the pfet row, reached from the channel below it
set upper_row [list \
    [mos_device XMP3 pfet $ref_pfet_width $ref_pfet_length 1 {BN BP VDD VDD} down] \
    [mos_device XMP1 pfet $ref_pfet_width $ref_pfet_length 1 {BP BP VDD VDD} down] \
    [mos_device XMP2 pfet $ref_pfet_width $ref_pfet_length 1 {nr BP VDD VDD} down] \
    [mos_device XMS2 pfet $start_pull_width $start_pull_length 1 {sx nr VDD VDD} down] \
    [mos_device XMPT pfet $top_bias_width $top_bias_length 1 {pt pt at VDD} down] \
    [mos_device XMT1 pfet [finger $top_width $top_fingers] $top_length $top_fingers {f1 pt a1 VDD} down] \
    [mos_device XMC1 pfet [finger $cascode_width $cascode_fingers] $cascode_length $cascode_fingers {Z VSS f1 VDD} down] \
    [mos_device XMC2 pfet [finger $cascode_width $cascode_fingers] $cascode_length $cascode_fingers {c2 VSS f2 VDD} down] \
    [mos_device XMT2 pfet [finger $top_width $top_fingers] $top_length $top_fingers {f2 pt a2 VDD} down] \
]

# List the units of a resistor chain as {name first_net second_net}
proc chain {name count first last inner} {
    set units {}
    set net $first
    for {set unit 1} {$unit <= $count} {incr unit} {
        set next [expr {$unit == $count ? $last : "$inner$unit"}]
        lappend units [list ${name}_$unit $net $next]
        set net $next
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

# Order the resistor units
#
# The degeneration chain sits in the middle, RT1/RT2 and RM1/RM2 mirrored
# about it, and the two bias chains interleaved and dealt to both sides in
# turn. A dummy at each end has both ends on VSS.
set left [concat [chain XRT1 $top_units VDD a1 rt1_] [chain XRM1 $mirror_units b1 VSS rm1_]]
set right [concat [chain XRT2 $top_units VDD a2 rt2_] [chain XRM2 $mirror_units b2 VSS rm2_]]
set bias [interleave [chain XRB $ref_resistor_units sr VSS rb] [chain XRTB $top_bias_units VDD at rtb]]
set turn 0
foreach unit $bias {
    if {$turn % 2 == 0} {lappend left $unit} else {lappend right $unit}
    incr turn
}
set resistor_order [concat {{XRDUM_1 VSS VSS}} [lreverse $left] \
    [chain XRD $degeneration_units s1 s2 rd] $right {{XRDUM_2 VSS VSS}}]
puts "vdba: resistor order [lmap unit $resistor_order {lindex $unit 0}]"

# Describe the resistor array, each unit's first net alternately at the bottom and the top
#
# Alternating along each chain keeps every inner node of a chain on one side.
set resistor_count [llength $resistor_order]
set resistor_def [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 \
    w $res_width l $res_length nx $resistor_count guard 1 viagt 100]
set resistor_ring [lmap value [cellname list property $resistor_def FIXED_BBOX] {expr {$value / 200.0}}]
set resistor_pitch [expr {$res_width + 0.48}]
set resistor_end [expr {($res_length - 0.16) / 2.0 + 1.1}]
set resistor_pins {}
set position 0
foreach unit $resistor_order {
    lassign $unit name first second
    set x [expr {($position - ($resistor_count - 1) / 2.0) * $resistor_pitch}]
    set index [lindex [split $name _] end]
    if {$index % 2 == 1} {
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
set decap_n [mos_device XCN nfet $decap_width $decap_length 1 {VSS BN VSS VSS} down]
set decap_p [mos_device XCP pfet $decap_width $decap_length 1 {VDD BP VDD VDD} up]

# Find the nets that both channels carry; each gets a spine through the band
proc device_nets {devices side} {
    set nets {}
    foreach device $devices {
        foreach pin [dict get $device pins] {
            if {[lindex $pin 3] eq $side} {lappend nets [lindex $pin 0]}
        }
    }
    return [lsort -unique $nets]
}
set band_devices [list $decap_n $pair $resistors $decap_p]
set upper_nets [concat [device_nets $band_devices up] [device_nets $upper_row down]]
set spine_nets {}
foreach net [concat [device_nets $lower_row up] [device_nets $band_devices down]] {
    if {$net in $upper_nets && $net ni $spine_nets} {lappend spine_nets $net}
}
puts "vdba: spines for $spine_nets"

# Place the band left to right with the spines between pair and resistors
set gap 1.0
lassign [row_positions [list $decap_n $pair] 0 $gap] band_left left_end
set spine_x0 [expr {$left_end + $gap + $wiring(spine_pitch) / 2.0}]
set spine_x [dict create]
set index 0
foreach net $spine_nets {
    dict set spine_x $net [expr {$spine_x0 + $index * $wiring(spine_pitch)}]
    incr index
}
set spine_end [expr {$spine_x0 + ($index - 0.5) * $wiring(spine_pitch) + $gap}]
lassign [row_positions [list $resistors $decap_p] $spine_end $gap] band_right band_end
set band [concat $band_left $band_right]

lassign [row_positions $lower_row 0 0] lower_placed lower_end
lassign [row_positions $upper_row 0 0] upper_placed upper_end

# Collect the pins of each channel, with x final and y relative to their device
proc collect {placed side_wanted} {
    set pins {}
    foreach entry $placed {
        lassign $entry device x
        foreach pin [dict get $device pins] {
            lassign $pin net px py side
            if {$side eq $side_wanted} {
                lappend pins [list $net [expr {$px + $x}] $py $side [dict get $device name]]
            }
        }
    }
    return $pins
}
set lower_pins [concat [collect $lower_placed up] [collect $band down]]
set upper_pins [concat [collect $band up] [collect $upper_placed down]]
foreach net $spine_nets {
    lappend lower_pins [list $net [dict get $spine_x $net] 0 down spine]
    lappend upper_pins [list $net [dict get $spine_x $net] 0 up spine]
}

# Assign the tracks
lassign [assign_tracks lower $lower_pins] lower_tracks lower_count
lassign [assign_tracks upper $upper_pins] upper_tracks upper_count
puts "vdba: $lower_count tracks below the band, $upper_count above"

# Stack rows and channels from y = 0 up
proc extreme {placed index function} {
    set values [lmap entry $placed {lindex [dict get [lindex $entry 0] bbox] $index}]
    return [tcl::mathfunc::$function {*}$values]
}
set lower_top 0.0
set lower_channel $lower_top
set band_y [expr {$lower_channel + [channel_height $lower_count] - [extreme $band 1 min]}]
set upper_channel [expr {$band_y + [extreme $band 3 max]}]
set upper_bottom [expr {$upper_channel + [channel_height $upper_count]}]

# Place the devices and keep their pins
set lower_final {}
foreach entry $lower_placed {
    lassign $entry device x
    set y [expr {$lower_top - [lindex [dict get $device bbox] 3]}]
    lappend lower_final {*}[place_device $device $x $y]
}
set band_final {}
foreach entry $band {
    lassign $entry device x
    lappend band_final {*}[place_device $device $x $band_y]
}
set upper_final {}
foreach entry $upper_placed {
    lassign $entry device x
    set y [expr {$upper_bottom - [lindex [dict get $device bbox] 1]}]
    lappend upper_final {*}[place_device $device $x $y]
}

# Route both channels
proc pins_on {pins side} {
    set chosen {}
    foreach pin $pins {
        if {[lindex $pin 3] eq $side} {lappend chosen $pin}
    }
    return $chosen
}
set lower_route [concat [pins_on $lower_final up] [pins_on $band_final down]]
set upper_route [concat [pins_on $band_final up] [pins_on $upper_final down]]
foreach net $spine_nets {
    lappend lower_route [list $net [dict get $spine_x $net] 0 down spine]
    lappend upper_route [list $net [dict get $spine_x $net] 0 up spine]
}
draw_channel $lower_channel $lower_route $lower_tracks
draw_channel $upper_channel $upper_route $upper_tracks

# Draw the spines
foreach net $spine_nets {
    set x [dict get $spine_x $net]
    set y1 [track_y $lower_channel [dict get $lower_tracks $net]]
    set y2 [track_y $upper_channel [dict get $upper_tracks $net]]
    draw_riser $x $y1 $y2
    draw_via1 $x $y1
    draw_via1 $x $y2
}

# Label the ports on a spine, or else on a track
foreach net {VP VN Z BN BP VDD VSS} {
    if {[dict exists $spine_x $net]} {
        port_label $net metal2 [dict get $spine_x $net] [expr {($lower_channel + $upper_bottom) / 2.0}]
        continue
    }
    foreach {tracks channel route} [list $lower_tracks $lower_channel $lower_route $upper_tracks $upper_channel $upper_route] {
        if {[dict exists $tracks $net]} {
            set x [lindex [lsort -real [lmap pin $route {expr {[lindex $pin 0] eq $net ? [lindex $pin 1] : 1e9}}]] 0]
            port_label $net metal1 $x [track_y $channel [dict get $tracks $net]]
            break
        }
    }
}

# Write the cells
select top cell
set extent [box values]
puts "vdba: bbox [lmap value $extent {expr {$value / 200.0}}] um"
file mkdir build/mag build/gds
set cells [lsearch -all -inline -not [cellname list allcells] "(UNNAMED)"]
cd build/mag
writeall force {*}$cells
cd ../..
load vdba
gds write build/gds/vdba.gds
puts "vdba: wrote build/gds/vdba.gds"

} message]} {
    puts stderr "vdba: layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
