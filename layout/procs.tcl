# Layout procedures of the vdba block

source xschem/vdba.params

# Wiring pitches in um
set wiring(riser_gap) 0.40
set wiring(track_pitch) 0.46
set wiring(track_margin) 0.45
set wiring(track_gap) 0.50
set wiring(corridor_pitch) 0.42
set wiring(channel_min) 1.50

# The kit's generators put the poly contact this far beyond the channel edge
# (their rule set, and the pfet's own drawing rules); the straps rely on it.
array set gate_contact_offset {nfet 0.275 pfet 0.32}

# Wells reach this far beyond the centre line of a generator's guard ring
set well_margin 0.265

# Round a length in um to the 5 nm grid
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc um {value} {
    return "[on_grid $value]um"
}

proc draw_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a via1 with the 0.03 um of extra metal that via.5a asks in one direction
proc draw_via1 {x y} {
    draw_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# Draw a via2 with metal2 reaching 0.045 um past it in y, as via2.4a asks
proc draw_via2 {x y} {
    draw_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    draw_rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    draw_rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc draw_via3 {x y} {
    draw_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    draw_rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    draw_rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Draw a vertical metal2 wire whose ends cover a via at both points
proc draw_riser {x y1 y2} {
    draw_rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] \
        [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

# Draw a horizontal metal1 wire whose ends cover a via at both points
proc draw_track {y x1 x2} {
    draw_rect metal1 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] \
        [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

# Draw a contacted tap along a centre line from x1 y1 to x2 y2, horizontal or vertical
#
# tap is psubdiff or nsubdiff. The contacts stop 0.4 um short of each end, as
# in the kit's guard rings, so that the contact strips of two sides of a
# ring keep their spacing.
proc draw_tap_line {tap x1 y1 x2 y2} {
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $tap]
    set horizontal [expr {abs($y2 - $y1) < 1e-6}]
    foreach {layer half end} [list $tap 0.085 0.085 locali 0.085 0.085 metal1 0.115 0.115 \
            $contact 0.085 -0.4 viali 0.085 -0.4] {
        if {$horizontal} {
            draw_rect $layer [expr {min($x1, $x2) - $end}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $end}] [expr {$y1 + $half}]
        } else {
            draw_rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $end}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $end}]
        }
    }
}

# Draw a closed contacted tap ring on the centre lines x1 y1 x2 y2
proc draw_tap_ring {tap x1 y1 x2 y2} {
    draw_tap_line $tap $x1 $y1 $x2 $y1
    draw_tap_line $tap $x1 $y2 $x2 $y2
    draw_tap_line $tap $x1 $y1 $x1 $y2
    draw_tap_line $tap $x2 $y1 $x2 $y2
}

# Label a port on a via-sized square of metal of its net
proc port_label {net layer x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    label $net c $layer
    port make
}

# Shift a pin list {net x y side ?layer?} by dx dy
proc shift_pins {pins dx dy} {
    set shifted {}
    foreach pin $pins {
        lassign $pin net x y
        lappend shifted [lreplace $pin 1 2 [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    return $shifted
}

# Make a generator cell, or find the one made before, and return its name
#
# Magic names the cell by a 30-bit hash of its parameters and draws into a
# cell of that name even if another set of parameters made it, so the name
# is worked out first, as magic::gencell_makecell does, and a collision is
# retried with an extra parameter that the generator ignores.
set gencell_parameters [dict create]
proc make_gencell {generator args} {
    global gencell_parameters
    set base [namespace tail $generator]
    set library [namespace qualifiers $generator]
    set salt 0
    set parameters $args
    while 1 {
        set full [magic::gencell_defaults $base $library [dict create {*}$parameters]]
        set def ${base}_[magic::get_gencell_hash $full]
        if {![dict exists $gencell_parameters $def]} break
        if {[dict get $gencell_parameters $def] eq $full} {return $def}
        puts "vdba: Magic's hash names two parameter sets $def, so the second is drawn under a salted name"
        incr salt
        set parameters [concat $args [list salt $salt]]
    }
    dict set gencell_parameters $def $full
    set made [magic::gencell_makecell $generator {*}$parameters]
    if {$made ne $def} {
        error "generator made $made, not $def"
    }
    return $def
}

# Describe a MOS gencell: bbox, pins and gate strap, relative to its centre
#
# nets is {drain gate source body}. Side up puts the gate strap and the ring's
# metal on top, so that every pin is reached from the channel above; side down
# mirrors that. Contact columns alternate drain, source, drain from the left.
# A mirrored device has its gate pin on the right and its ring pin on the
# left; the generator's cell is symmetric, so only the pins and straps move.
proc mos_device {name type w l nf nets side {guard 1} {mirror 0}} {
    global gate_contact_offset well_margin
    lassign $nets drain gate source body

    # Round the finger's width and length to 10 nm: the generator grows them
    # by half each way from the centre, and a half off the 5 nm grid would
    # move the device against its pins
    set w [expr {round($w * 100.0) / 100.0}]
    set l [expr {round($l * 100.0) / 100.0}]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set parameters [list w $w l $l nf $nf guard $guard topc 1 botc 1 full_metal 1]
    if {$guard} {
        lappend parameters [expr {$side eq "up" ? "viagt" : "viagb"}] 100
    }
    set def [make_gencell sky130::sky130_fd_pr__${type}_01v8 {*}$parameters]

    # Find the contact columns and the gate contacts
    set pitch [expr {$l + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set first_column [expr {-$nf / 2.0 * $pitch}]
    set last_finger [expr {($nf - 1) / 2.0 * $pitch}]
    set gate_y [expr {$sign * ($w / 2.0 + $gate_contact_offset($type))}]
    set gate_x [expr {$first_column - 0.45}]

    # Find the bbox
    if {$guard} {
        set ring [lmap value [cellname list property $def FIXED_BBOX] {expr {$value / 200.0}}]
        set bbox [list [expr {[lindex $ring 0] - $well_margin}] [expr {[lindex $ring 1] - $well_margin}] \
            [expr {[lindex $ring 2] + $well_margin}] [expr {[lindex $ring 3] + $well_margin}]]
    } else {
        set half_width [expr {-$first_column + 0.145}]
        set half_height [expr {$w / 2.0 + $gate_contact_offset($type) + 0.165}]
        set bbox [list [expr {-$half_width}] [expr {-$half_height}] $half_width $half_height]
    }

    # List the pins
    set pins {}
    for {set column 0} {$column <= $nf} {incr column} {
        set net [expr {$column % 2 == 0 ? $drain : $source}]
        lappend pins [list $net [expr {$first_column + $column * $pitch}] 0 $side]
    }
    lappend pins [list $gate $gate_x $gate_y $side]
    if {$guard} {
        set ring_y [expr {$side eq "up" ? [lindex $ring 3] : [lindex $ring 1]}]
        lappend pins [list $body [expr {[lindex $ring 2] - 0.15}] $ring_y $side]
    }

    # Join the gate contacts of all fingers, on both sides
    #
    # The far side carries no pin, but a short gate's lone contact pads there
    # would be under met1's minimum area.
    set straps {}
    foreach y [list $gate_y [expr {-$gate_y}]] {
        lappend straps [list metal1 [expr {$gate_x - 0.16}] [expr {$y - 0.13}] \
            [expr {$last_finger + 0.13}] [expr {$y + 0.13}]]
    }

    # Mirror the pins and straps about the centre
    if {$mirror} {
        set pins [lmap pin $pins {lreplace $pin 1 1 [expr {-[lindex $pin 1]}]}]
        set straps [lmap strap $straps {
            lassign $strap layer x1 y1 x2 y2
            list $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
        }]
    }

    # Name the well of a pfet by its body net
    set well [expr {$type eq "pfet" && $guard ? $body : ""}]
    return [dict create name $name def $def bbox $bbox pins $pins straps $straps well $well]
}

# Draw one device over another, centred on it
#
# Only a device on metals above the other's, such as a MiM cap over a MOS
# cap, may be stacked.
proc stack {base overlay} {
    lassign [dict get $base bbox] x1 y1 x2 y2
    lassign [dict get $overlay bbox] u1 v1 u2 v2
    set overlays [expr {[dict exists $base overlays] ? [dict get $base overlays] : {}}]
    lappend overlays [dict get $overlay name] [dict get $overlay def]
    return [dict merge $base [dict create \
        pins [concat [dict get $base pins] [dict get $overlay pins]] \
        straps [concat [dict get $base straps] [dict get $overlay straps]] \
        bbox [list [expr {min($x1, $u1)}] [expr {min($y1, $v1)}] [expr {max($x2, $u2)}] [expr {max($y2, $v2)}]] \
        overlays $overlays]]
}

# Fingers to draw a device in: the schematic's, or more where a finger would
# exceed the widest finger; netgen merges the parallel fingers again
proc layout_fingers {width fingers {widest 10.0}} {
    return [expr {max($fingers, int(ceil($width / $widest - 1e-9)))}]
}

# Place a described device with its centre at x y; return its pins there
#
# A strap is a rectangle {layer x1 y1 x2 y2}, or a via {via2 x y} or {via3 x y}.
proc place_device {device x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values [um $x] [um $y] [um $x] [um $y]
    set instance [getcell [dict get $device def] child 0 0]
    select cell $instance
    identify [dict get $device name]
    select clear
    if {[dict exists $device overlays]} {
        foreach {name def} [dict get $device overlays] {
            box values [um $x] [um $y] [um $x] [um $y]
            select cell [getcell $def child 0 0]
            identify $name
            select clear
        }
    }
    foreach strap [dict get $device straps] {
        lassign $strap layer x1 y1 x2 y2
        if {$layer in {via2 via3}} {
            draw_$layer [expr {$x1 + $x}] [expr {$y1 + $y}]
        } else {
            draw_rect $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
        }
    }
    return [shift_pins [dict get $device pins] $x $y]
}

# Lay devices left to right from x with a gap; return {device x} pairs and the end
#
# Two pfets whose wells carry different nets keep the n-well spacing between
# their wells, which reach the edges of their bboxes.
set well_gap 1.30
proc row_positions {devices x gap} {
    global well_gap
    set placed {}
    set last_well ""
    set end $x
    foreach device $devices {
        set well [expr {[dict exists $device well] ? [dict get $device well] : ""}]
        if {[llength $placed]} {
            set space $gap
            if {$well ne "" && $last_well ne "" && $well ne $last_well} {set space [expr {max($gap, $well_gap)}]}
            set x [expr {$end + $space}]
        }
        lassign [dict get $device bbox] x1 y1 x2 y2
        set centre [expr {$x - $x1}]
        lappend placed [list $device $centre]
        set end [expr {$centre + $x2}]
        set last_well $well
    }
    return [list $placed $end]
}

# Assign the nets of a channel to tracks, bottom up
#
# A pin is {net x y side}: side up means its riser comes from below, down
# from above. Risers of different nets closer than riser_gap from the same
# side can never pass, which is an error of placement; from opposite sides
# the net coming from below needs the lower track. Nets are packed by their
# left ends under those constraints (constrained left-edge algorithm). A
# net in the corridor also reaches its corridor x. Where the constraints
# form a cycle, a net of the cycle is split into its pins from below and
# its pins from above, each on a track of its own, and the corridor joins
# the two; such a net must then have a corridor x, so the call returns the
# nets it split and the caller places the corridor again.
proc route_channel {name pins corridor} {
    set split {}
    while 1 {
        set result [pack_channel $name $pins $corridor $split]
        if {[lindex $result 0] eq "cycle"} {
            lappend split [lindex $result 1]
            continue
        }
        return [list {*}$result $split]
    }
}

# Name of the track that a pin uses: its net, or half of a split net
proc track_net {net side split} {
    return [expr {$net in $split ? "$net/$side" : $net}]
}

proc pack_channel {name pins corridor split} {
    global wiring
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x y side
        dict lappend spans [track_net $net $side $split] $x
    }
    foreach track_name [dict keys $spans] {
        set net [lindex [split $track_name /] 0]
        if {[dict exists $corridor $net]} {dict lappend spans $track_name [dict get $corridor $net]}
    }

    # Find the vertical constraints
    set below [dict create]
    foreach track_name [dict keys $spans] {dict set below $track_name {}}
    set sorted [lsort -real -index 1 $pins]
    set count [llength $sorted]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $sorted $i] net1 x1 y1 side1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $sorted $j] net2 x2 y2 side2
            if {$x2 - $x1 >= $wiring(riser_gap) - 1e-6} break
            if {$net1 eq $net2} continue
            if {$side1 eq $side2} {
                error "channel $name: risers of $net1 and $net2 at x $x1 and $x2 collide"
            }
            set name1 [track_net $net1 $side1 $split]
            set name2 [track_net $net2 $side2 $split]
            if {$side1 eq "up"} {
                dict lappend below $name2 $name1
            } else {
                dict lappend below $name1 $name2
            }
        }
    }

    # Pack the tracks
    set order [lsort -real -index 1 [lmap track_name [dict keys $spans] {
        set xs [dict get $spans $track_name]
        list $track_name [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }]]
    set tracks [dict create]
    set track 0
    while {[dict size $tracks] < [dict size $spans]} {
        set end -1e9
        set placed 0
        foreach entry $order {
            lassign $entry track_name low high
            if {[dict exists $tracks $track_name] || $low < $end + $wiring(track_gap)} continue
            set ready 1
            foreach lower [dict get $below $track_name] {
                if {![dict exists $tracks $lower] || [dict get $tracks $lower] >= $track} {set ready 0}
            }
            if {!$ready} continue
            dict set tracks $track_name $track
            set end $high
            incr placed
        }
        if {$placed == 0} {
            return [list cycle [cycle_net $order $tracks $below [two_sided $pins]]]
        }
        incr track
    }
    return [list $tracks $track]
}

# Nets with pins on both sides of a channel
proc two_sided {pins} {
    set sides [dict create]
    foreach pin $pins {
        dict set sides [lindex $pin 0] [lindex $pin 3] 1
    }
    set nets {}
    dict for {net seen} $sides {
        if {[dict size $seen] == 2} {lappend nets $net}
    }
    return $nets
}

# Choose the net to split: of the unplaced nets with pins on both sides, the
# one that waits on the most others. Only such nets can close a cycle.
proc cycle_net {order tracks below candidates} {
    set best ""
    set most -1
    foreach entry $order {
        set track_name [lindex $entry 0]
        if {[dict exists $tracks $track_name] || $track_name ni $candidates} continue
        set waiting [llength [lsort -unique [dict get $below $track_name]]]
        if {$waiting > $most} {
            set best $track_name
            set most $waiting
        }
    }
    if {$best eq ""} {
        error "channel: cyclic constraints between split nets"
    }
    return $best
}

# Height of a channel of this many tracks
proc channel_height {count} {
    global wiring
    set height [expr {2 * $wiring(track_margin) + ($count - 1) * $wiring(track_pitch)}]
    return [expr {max($height, $wiring(channel_min))}]
}

proc track_y {y0 track} {
    global wiring
    return [expr {$y0 + $wiring(track_margin) + $track * $wiring(track_pitch)}]
}

# Draw the tracks of a channel and the risers from its pins; return the
# track centres of each net
#
# A pin on metal1 gets a via1; a pin whose fifth entry is metal2 already
# lies on the riser's metal.
proc draw_channel {y0 pins tracks split corridor} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x y side
        dict lappend spans [track_net $net $side $split] $x
    }
    set centres [dict create]
    dict for {track_name xs} $spans {
        set net [lindex [split $track_name /] 0]
        if {[dict exists $corridor $net]} {lappend xs [dict get $corridor $net]}
        set y [track_y $y0 [dict get $tracks $track_name]]
        draw_track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        dict lappend centres $net $y
    }
    set risers {}
    foreach pin $pins {
        lassign $pin net x y side layer
        set y_track [track_y $y0 [dict get $tracks [track_net $net $side $split]]]
        if {$layer ne "metal2"} {draw_via1 $x $y}
        draw_riser $x $y $y_track
        draw_via1 $x $y_track
        lappend risers [list $net $x [expr {min($y, $y_track)}] [expr {max($y, $y_track)}] $y $y_track]
    }
    join_close_risers $risers
    return $centres
}

# Fill the gap between risers of one net that run closer than met2 spacing
#
# Such risers, from a ring and a column say, would leave a notch; their vias
# at one height would be closer than via spacing, so one via1 covers both.
proc join_close_risers {risers} {
    global wiring
    set count [llength $risers]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $risers $i] net1 x1 low1 high1 ends1_a ends1_b
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $risers $j] net2 x2 low2 high2 ends2_a ends2_b
            if {$net1 ne $net2 || abs($x1 - $x2) < 1e-6 || abs($x1 - $x2) >= $wiring(riser_gap)} continue
            set low [expr {max($low1, $low2) - 0.16}]
            set high [expr {min($high1, $high2) + 0.16}]
            if {$high <= $low} continue
            draw_rect metal2 [expr {min($x1, $x2)}] $low [expr {max($x1, $x2)}] $high
            foreach y1 [list $ends1_a $ends1_b] {
                foreach y2 [list $ends2_a $ends2_b] {
                    if {abs($y1 - $y2) < 0.32} {
                        draw_rect via1 [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
                            [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
                    }
                }
            }
        }
    }
}
