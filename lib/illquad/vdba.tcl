# illquad vdba sizing

package require json::write

namespace eval illquad::vdba {
    variable boltzmann 1.380649e-23
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable limits [file join $root signoff vdba.limits.toml]

    # an asked x is met where the design's x at tt lies within 2 % of it
    #
    # One degeneration unit more or less moves x by far more than that, and
    # the predicted x at tt lies within 0.4 % of the check bench.
    variable x_tolerance 0.02

    # devices whose margin over Vdsat is predicted, as the check bench names them
    variable swing_devices {
        xm1a "the pair's VP side" xm2a "the pair's VN side" xmk "the tail"
        xmp1 "the mirror's input" xmp2 "the mirror's output" xmf "the follower" xmfs "the follower's sink"
    }

    # corners of the vdba specification: process, temperature, passives
    variable corners {
        tt      {process tt temp 27  res typical cap typical}
        tt_cold {process tt temp -40 res typical cap typical}
        tt_hot  {process tt temp 125 res typical cap typical}
        ss_cold {process ss temp -40 res high cap high}
        ss_hot  {process ss temp 125 res high cap high}
        ff_cold {process ff temp -40 res low cap low}
        ff_hot  {process ff temp 125 res low cap low}
    }

    # the design's own targets, at tt and 1.8 V
    variable targets {
        gm 260.6e-6
        k 1.5858
        pair_gm_id 11.28
        pair_length 2
        pair_fingers 2
        degeneration_x 1.85
        x_asked 0
        mirror_drop 0.28
        mirror_gm_id 15.5
        mirror_length 0.5
        mirror_finger_width 20
        follower_gm_id 23
        follower_length 0.5
        tail_ratio 60
        follower_sink_ratio 2
        vdd 1.8
        supply_budget 220e-6
    }

    # parts that the sizing keeps as drawn
    variable fixed {
        res_width 1.41
        res_length 7.6
        ref_unit_width 8
        ref_unit_length 2
        ref_ratio 4
        ref_pfet_width 8
        ref_pfet_length 4
        bias_diode_width 8
        bias_diode_length 1
        start_diode_width 1
        start_diode_length 1
        decap_width 10
        decap_length 10
        sink_length 1
        tail_filter_units 24
        tail_cap_width 20
        tail_cap_length 20
        tail_cap_fingers 1
        follower_fingers 1
        compensation_width 20
        compensation_length 20
    }
}

source [file join $illquad::vdba::root benches noise_model.tcl]

# kit header of one corner, with its passives
proc illquad::vdba::header {corner} {
    variable corners
    dict with corners $corner {}
    return [illquad::lut::sweep::models $process $temp $res $cap]
}

# resistance of one resistor unit at a corner, from ngspice, cached under build/tables
proc illquad::vdba::unit_resistance {corner} {
    variable root
    variable fixed
    variable resistance
    if {[info exists resistance($corner)]} {
        return $resistance($corner)
    }
    set folder [file join $root build tables resistor $corner]
    set log [file join $folder run.log]
    if {![file exists $log]} {
        file mkdir $folder
        set channel [open [file join $folder run.sp] w]
        puts $channel "* One resistor unit at $corner"
        puts $channel [header $corner]
        puts $channel "vp p 0 dc 0.1"
        puts $channel "xr p 0 0 sky130_fd_pr__res_high_po_1p41 l=[dict get $fixed res_length] mult=1 m=1"
        puts $channel ".control"
        puts $channel "set num_threads=1"
        puts $channel "op"
        puts $channel "let unit_ohm = -0.1/i(vp)"
        puts $channel "echo \"unit_ohm = \$&unit_ohm\""
        puts $channel ".endc"
        puts $channel ".end"
        close $channel
        if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log.part 2>&1 && mv run.log.part run.log"} problem]} {
            return -code error -errorcode {ILLQUAD RUN} "ngspice failed on the resistor unit at $corner, see [file join $folder run.log.part]"
        }
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    # refuse a cache that gives no resistance, and say how to rebuild it
    #
    # The cache is only written after ngspice ends well, so a bad value is a
    # damaged file or a broken model, and a new run is the cure for both.
    set rebuild "delete its folder (rm -r $folder) and run again to rebuild it"
    if {![regexp -line {^unit_ohm = (\S+)\s*$} $text -> value]} {
        illquad::refuse "the resistor unit cache $log has no line 'unit_ohm = VALUE': $rebuild"
    }
    if {![finite $value] || $value <= 0} {
        illquad::refuse "the resistor unit cache $log gives unit_ohm = $value, not a resistance above zero: $rebuild"
    }
    set resistance($corner) $value
    return $value
}

# whether a value is a finite number
proc illquad::vdba::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

# a value as a format shows it, or as given where it is not a finite number
proc illquad::vdba::shown {pattern value} {
    if {![finite $value]} {return $value}
    return [format $pattern $value]
}

# finger width of a device as the tables take it
#
# The tables hold fingers of 8 um and 20 um. A wider single finger, such as
# the reference's 32 um unit, is read at 20 um: its narrow-width terms go as
# 1/W and differ from those at 20 um by under a third of the 8-to-20 um step.
proc illquad::vdba::finger {width fingers} {
    return [expr {min(20.0, double($width)/$fingers)}]
}

# one device: a column at a gate voltage and finger width
proc illquad::vdba::column {device corner length vgs vds vsb name {width 8}} {
    variable looked
    set key [list $device $corner $length $vgs $vds $vsb $name $width]
    if {![info exists looked($key)]} {
        set table [illquad::lut::table $device $corner]
        set looked($key) [illquad::lut::at_vgs $table $length $vgs $vds $vsb $name $width]
    }
    return $looked($key)
}

# gate voltage that gives a current density, by bisection
proc illquad::vdba::vgs_for {device corner length density vds vsb {width 8}} {
    set low 0.0
    set high 1.8
    if {[column $device $corner $length $high $vds $vsb id_w $width] < $density} {
        illquad::refuse [format "no gate voltage up to 1.8 V gives %.4g A/um in %s at L = %s um" $density $device $length]
    }
    for {set step 0} {$step < 32} {incr step} {
        set middle [expr {($low + $high)/2.0}]
        if {[column $device $corner $length $middle $vds $vsb id_w $width] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high)/2.0}]
}

# every column of a device at a current density
proc illquad::vdba::point {device corner length density vds vsb {width 8}} {
    set vgs [vgs_for $device $corner $length $density $vds $vsb $width]
    set point [dict create vgs $vgs]
    foreach name {id_w gm_id gds_id gmbs_gm cgg_w cjd_w thermal flicker_w} {
        dict set point $name [column $device $corner $length $vgs $vds $vsb $name $width]
    }
    return $point
}

# clamp a bias voltage into the table's grid
proc illquad::vdba::grid {value low high} {
    return [expr {max($low, min($high, $value))}]
}

# size the block for its targets at tt
proc illquad::vdba::size {targets} {
    variable fixed
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    dict with targets {}
    foreach {name value} [list gm $gm pair_gm_id $pair_gm_id degeneration_x $degeneration_x \
            mirror_drop $mirror_drop mirror_gm_id $mirror_gm_id follower_gm_id $follower_gm_id] {
        if {![string is double -strict $value] || $value <= 0} {
            illquad::refuse "$name must be a number above zero, got '$value'"
        }
    }
    foreach name {pair_length mirror_length follower_length} {
        if {[dict get $targets $name] ni $illquad::lut::sweep::lengths} {
            illquad::refuse "$name [dict get $targets $name] um is not a length of the tables ($illquad::lut::sweep::lengths)"
        }
    }
    set unit [unit_resistance tt]
    set vcore [expr {$vdd/2.0 + 0.3}]
    set table [illquad::lut::table $nfet tt]

    # degeneration from x, with gmbs at the pair's own source-bulk voltage
    #
    # The pair's body is the tail node, so its Vsb is the degeneration drop,
    # and its drain at z sits at VCM, about 0.45 V above its source.
    set vsb 0.14
    set pair_finger 8
    for {set pass 0} {$pass < 4} {incr pass} {
        set eta [illquad::lut::at_gm_id $table $pair_length $pair_gm_id 0.45 [grid $vsb 0 0.6] gmbs_gm $pair_finger]
        set half [expr {$degeneration_x/((1.0 + $eta)*$gm*(1.0 + $degeneration_x))}]
        set units [expr {max(1, int(round($half/$unit)))}]
        set rs [expr {$units*$unit}]
        set reach [expr {1.0 - (1.0 + $eta)*$gm*$rs}]
        if {$reach <= 0.05} {
            illquad::refuse [format "Gm %.4g uS is out of reach with %d degeneration unit%s a side: the degenerated pair tops out near %.4g uS" \
                [expr {$gm*1e6}] $units [expr {$units == 1 ? "" : "s"}] [expr {1e6/((1.0 + $eta)*$rs)}]]
        }
        set gm_side [expr {$gm/$reach}]
        set side [expr {$gm_side/$pair_gm_id}]
        set vsb [expr {$side*$rs}]

        # pair width from its current density, two devices a side
        set density [illquad::lut::at_gm_id $table $pair_length $pair_gm_id 0.45 [grid $vsb 0 0.6] id_w $pair_finger]
        set pair_width [expr {round($side/2.0/$density)}]
        set pair_finger [finger $pair_width $pair_fingers]
        if {$pair_finger < 8} {
            illquad::refuse [format "pair gm/ID %g gives fingers of %.3g um at Gm %.4g uS, narrower than the tables' 8 um: raise the pair's gm/ID" \
                $pair_gm_id $pair_finger [expr {$gm*1e6}]]
        }
    }

    # tail and reference, the tail at the pair's tail voltage and the bias diode at its own
    set tail_current [expr {2.0*$side}]
    set vgs_pair [illquad::lut::at_gm_id $table $pair_length $pair_gm_id 0.45 [grid $vsb 0 0.6] vgs $pair_finger]
    set vt [expr {$vcore - $vgs_pair - $vsb}]
    set diode_length [dict get $fixed bias_diode_length]
    set diode_width [dict get $fixed bias_diode_width]
    set reference [expr {$tail_current/$tail_ratio}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set vbn [vgs_for $nfet tt $diode_length [expr {$reference/$diode_width}] 0.6 0]
        set sink [column $nfet tt [dict get $fixed sink_length] $vbn [grid $vt 0.2 0.9] 0 id_w]
        set reference [expr {$tail_current*$reference/($tail_ratio*$diode_width*$sink)}]
    }
    set rb [reference_resistance tt $reference]
    set rb_units [expr {int(round($rb/$unit))}]

    # mirror: degeneration from its drop, width from its gm/ID
    set mirror_units [expr {max(1, int(round($mirror_drop/($side*$unit))))}]
    set ptable [illquad::lut::table $pfet tt]
    set pdensity [illquad::lut::at_gm_id $ptable $mirror_length $mirror_gm_id 0.5 0 id_w $mirror_finger_width]
    set mirror_fingers [expr {max(1, int(round($side/$pdensity/$mirror_finger_width)))}]

    # follower at the sink's current, its source half a volt up and its drain at VDD
    set follower_sink_width [expr {$follower_sink_ratio*$diode_width}]
    set follower_current [expr {$follower_sink_width*[column $nfet tt [dict get $fixed sink_length] $vbn 0.5 0 id_w [finger $follower_sink_width 1]]}]
    set fdensity [illquad::lut::at_gm_id $table $follower_length $follower_gm_id 1.2 0.5 id_w 20]
    set follower_width [expr {max(1, round($follower_current/$fdensity))}]

    # R5 from K
    set r5_units [expr {int(round($k/($gm*$unit)))}]

    set sizes [dict merge $fixed [dict create \
        ref_unit_width [dict get $fixed ref_unit_width] \
        ref_ratio_width [expr {[dict get $fixed ref_ratio]*[dict get $fixed ref_unit_width]}] \
        ref_resistor_units $rb_units \
        pair_width $pair_width pair_length $pair_length pair_fingers $pair_fingers \
        degeneration_half_units $units \
        tail_width [expr {$tail_ratio*[dict get $fixed bias_diode_width]}] tail_fingers $tail_ratio \
        mirror_width [expr {$mirror_fingers*$mirror_finger_width}] mirror_length $mirror_length \
        mirror_fingers $mirror_fingers mirror_units $mirror_units \
        follower_width $follower_width follower_length $follower_length \
        follower_sink_width $follower_sink_width \
        r5_units $r5_units]]
    dict unset sizes ref_ratio

    # R_B units whose predicted Gm at tt lies nearest the target, among those that are physical
    set trials {}
    set refusals {}
    foreach candidate [list [expr {$rb_units - 1}] $rb_units [expr {$rb_units + 1}]] {
        if {$candidate < 1} continue
        dict set sizes ref_resistor_units $candidate
        if {[catch {predict $sizes tt $vdd} predicted options]} {
            if {[dict get $options -errorcode] ne {ILLQUAD INPUT}} {
                return -options $options $predicted
            }
            dict set refusals $candidate $predicted
            continue
        }
        lappend trials [list $candidate [expr {abs([dict get $predicted gm_us]*1e-6 - $gm)}] $predicted]
    }
    if {![llength $trials]} {
        illquad::refuse [expr {[dict exists $refusals $rb_units] ? [dict get $refusals $rb_units] : [lindex $refusals end]}]
    }
    lassign [lindex [lsort -real -index 1 $trials] 0] chosen distance at_tt
    dict set sizes ref_resistor_units $chosen

    # refuse an asked x that the whole degeneration units do not give
    #
    # With Gm and the unit fixed, each count of units gives one x, so the
    # sizing's rounding would otherwise return another x than the one asked.
    # Without --x, x is the design's own and the report prints it.
    variable x_tolerance
    set design_x [dict get $at_tt x]
    if {$x_asked && abs($design_x/$degeneration_x - 1.0) > $x_tolerance} {
        set reached {}
        for {set count 1} {$count <= 64} {incr count} {
            set share [expr {(1.0 + $eta)*$gm*$count*$unit}]
            if {1.0 - $share <= 0.05} break
            if {$count == $units} {
                lappend reached [format "%.3g with %d unit%s a side" $design_x $count [expr {$count == 1 ? "" : "s"}]]
            } else {
                lappend reached [format "about %.3g with %d units a side" [expr {$share/(1.0 - $share)}] $count]
            }
        }
        illquad::refuse [format "x %g is not in reach at Gm %.4g uS: whole degeneration units give x %s" \
            $degeneration_x [expr {$gm*1e6}] [join $reached {, or }]]
    }
    return $sizes
}

# gate voltages of the reference's unit and its wide device at a current and R_B drop
proc illquad::vdba::reference_gates {corner current drop} {
    variable fixed
    set nfet sky130_fd_pr__nfet_01v8
    set length [dict get $fixed ref_unit_length]
    set width [dict get $fixed ref_unit_width]
    set ratio [dict get $fixed ref_ratio]
    set vgs1 [vgs_for $nfet $corner $length [expr {$current/$width}] 0.6 0 [finger $width 1]]
    set vgs2 [vgs_for $nfet $corner $length [expr {$current/($ratio*$width)}] 0.5 [grid $drop 0 0.6] [finger [expr {$ratio*$width}] 1]]
    return [list $vgs1 $vgs2]
}

# R_B that sets a reference current, from the two units' gate voltages
proc illquad::vdba::reference_resistance {corner current} {
    set rb 1e4
    for {set pass 0} {$pass < 20} {incr pass} {
        lassign [reference_gates $corner $current [expr {$current*$rb}]] vgs1 vgs2
        set rb [expr {($vgs1 - $vgs2)/$current}]
        if {$rb <= 0} {
            illquad::refuse "the reference has no positive R_B at [format %.3g $current] A"
        }
    }
    return $rb
}

# reference current of a drawn R_B at a corner, by bisection on log current
proc illquad::vdba::reference_current {corner rb} {
    set low 1e-8
    set high 1e-4
    for {set step 0} {$step < 36} {incr step} {
        set current [expr {sqrt($low*$high)}]
        set drop [expr {$current*$rb}]
        lassign [reference_gates $corner $current $drop] vgs1 vgs2
        if {$vgs1 - $vgs2 > $drop} {set low $current} else {set high $current}
    }
    return [expr {sqrt($low*$high)}]
}

# operating point and figures of a sized block at a corner
proc illquad::vdba::predict {sizes corner {vdd 1.8}} {
    variable boltzmann
    variable corners
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    dict with sizes {}
    set unit [unit_resistance $corner]
    set kelvin [expr {[dict get $corners $corner temp] + 273.15}]
    set vcore [expr {$vdd/2.0 + 0.3}]
    set rs [expr {$degeneration_half_units*$unit}]

    # reference and the nfet bias line, the diode's drain at its gate
    set reference [reference_current $corner [expr {$ref_resistor_units*$unit}]]
    set vbn [vgs_for $nfet $corner $bias_diode_length [expr {$reference/$bias_diode_width}] 0.6 0 [finger $bias_diode_width 1]]

    # tail and pair, iterated on the tail node; the pair's drain at z sits at VCM
    set pair_finger [finger $pair_width $pair_fingers]
    set tail_finger [finger $tail_width $tail_fingers]
    set vcm [expr {$vdd/2.0}]
    set vt 0.25
    for {set pass 0} {$pass < 8} {incr pass} {
        set tail [expr {$tail_width*[column $nfet $corner $sink_length $vbn [grid $vt 0.1 1.2] 0 id_w $tail_finger]}]
        set side [expr {$tail/2.0}]
        set vsb [expr {$side*$rs}]
        set vs [expr {$vt + $vsb}]
        set pair [point $nfet $corner $pair_length [expr {$side/2.0/$pair_width}] [grid [expr {$vcm - $vs}] 0.1 1.2] [grid $vsb 0 0.6] $pair_finger]
        set vt [expr {$vcore - [dict get $pair vgs] - $vsb}]
    }
    set gm_side [expr {$side*[dict get $pair gm_id]}]
    set gmbs_side [expr {$gm_side*[dict get $pair gmbs_gm]}]
    set x [expr {($gm_side + $gmbs_side)*$rs}]

    # node voltages of the mirror path: the mirror's source, its gate g and node a
    set mirror_resistance [expr {$mirror_units*$unit}]
    set mirror_finger [finger $mirror_width $mirror_fingers]
    set follower_finger [finger $follower_width $follower_fingers]
    set follower_current [expr {$follower_sink_width*[column $nfet $corner $sink_length $vbn 0.5 0 id_w [finger $follower_sink_width 1]]}]
    set vm [expr {$vdd - $side*$mirror_resistance}]
    set va [expr {$vm - 0.35}]
    for {set pass 0} {$pass < 6} {incr pass} {
        set mirror [point $pfet $corner $mirror_length [expr {$side/$mirror_width}] [grid [expr {$vm - $va}] 0.1 1.2] 0 $mirror_finger]
        set vg [expr {$vm - [dict get $mirror vgs]}]
        set follower [point $nfet $corner $follower_length [expr {$follower_current/$follower_width}] \
            [grid [expr {$vdd - $vg}] 0.1 1.2] [grid $vg 0 0.6] $follower_finger]
        set va [expr {$vg + [dict get $follower vgs]}]
    }
    set pair_a [point $nfet $corner $pair_length [expr {$side/2.0/$pair_width}] [grid [expr {$va - $vs}] 0.1 1.2] [grid $vsb 0 0.6] $pair_finger]

    # mirror gain, short of 1 by the output conductances at node a
    set gm_mirror [expr {$side*[dict get $mirror gm_id]}]
    set degenerated [expr {$gm_mirror/(1.0 + $gm_mirror*$mirror_resistance)}]
    set loss [expr {$side*[dict get $mirror gds_id]/(1.0 + $gm_mirror*$mirror_resistance)
        + $side/2.0*[dict get $pair_a gds_id]/(1.0 + $x)}]
    set mirror_gain [expr {$degenerated/($degenerated + $loss)}]
    set gm [expr {$gm_side/(1.0 + $x)*(1.0 + $mirror_gain)/2.0}]

    # current out of z into VCM: the pair's and the mirror's output conductances at unequal drain voltages
    set pair_step [expr {$side/2.0*[dict get $pair_a gds_id]*($va - $vcm)/(1.0 + $x)}]
    set mirror_step [expr {$side*[dict get $mirror gds_id]*($va - $vcm)/(1.0 + $gm_mirror*$mirror_resistance)}]
    set z_current [expr {$pair_step + $mirror_step}]

    # supply: three reference branches, the tail, the follower and the current out of z
    set supply [expr {3.0*$reference + $tail + $follower_current + $z_current}]

    # refuse currents that no circuit of these sizes carries, before the figures that assume them
    physical $corner [dict create "reference current" $reference "tail current" $tail \
        "pair side current" $side "follower current" $follower_current "supply current" $supply]

    # noise of the four groups of the study's model, with the tables' noise columns
    set four_kt [expr {4.0*$boltzmann*$kelvin}]
    set gamma_pair [expr {[dict get $pair thermal] + [dict get $pair flicker_w]*$pair_width/($four_kt*$gm_side/2.0)}]
    set gamma_mirror [expr {[dict get $mirror thermal] + [dict get $mirror flicker_w]*$mirror_width/($four_kt*$gm_mirror)}]
    set op [dict create id_side_ua [expr {$side*1e6}] gm_side_us [expr {$gm_side*1e6}] \
        gmbs_side_us [expr {$gmbs_side*1e6}] degeneration_drop_v [expr {$side*$rs}] gm_us [expr {$gm*1e6}] \
        mirror_drop_v [expr {$side*$mirror_resistance}] id_mirror_ua [expr {$side*1e6}] \
        gm_mirror_us [expr {$gm_mirror*1e6}]]
    set powers [noise_model::powers $op $gamma_pair $gamma_mirror $kelvin]
    set noise 0.0
    dict for {group power} $powers {set noise [expr {$noise + $power}]}

    # input capacitance at VP: the VP devices' gates, their gate-source part bootstrapped by the source
    set cgg [expr {2.0*$pair_width*[dict get $pair cgg_w]}]
    set cin [expr {$cgg/(1.0 + $x)}]

    # phase of Gm at 1.59 MHz through the mirror path
    set phase [expr {[mirror_phase 1.59e6 $sizes $mirror $follower $pair_a $gm_mirror $mirror_resistance $follower_current]
        + [pair_phase 1.59e6 $sizes $pair $gm_side $rs]}]

    # least Vds over Vdsat of every device over the swing at VP
    set bias [dict create vbn $vbn rs $rs mirror_resistance $mirror_resistance \
        follower_current $follower_current gm_side $gm_side x $x vt $vt va $va]
    set margins [swing_margins $sizes $corner $vdd $bias]

    return [dict merge [dict create corner $corner gm_us [expr {$gm*1e6}] k [expr {$gm*$r5_units*$unit}] \
        idd_ua [expr {$supply*1e6}] noise_nv [expr {sqrt($noise)*1e9}] phase_deg $phase \
        cin_pf [expr {$cin*1e12}] x $x pair_gm_id [dict get $pair gm_id] \
        mirror_drop_v [expr {$side*$mirror_resistance}] reference_ua [expr {$reference*1e6}] \
        tail_ua [expr {$tail*1e6}] vt_v $vt va_v $va vg_v $vg z_ua [expr {$z_current*1e6}]] $margins]
}

# refuse a corner where a current is not a finite number above zero
proc illquad::vdba::physical {corner currents} {
    dict for {name value} $currents {
        if {![finite $value]} {
            illquad::refuse "the $name at $corner is not a number ($value): the operating point is not physical"
        }
        if {$value <= 0} {
            illquad::refuse [format "the %s at %s is %.4g uA: the operating point is not physical" $name $corner [expr {$value*1e6}]]
        }
    }
}

# least Vds over Vdsat of every device with VP at the core level and 0.2 V either side, in mV
proc illquad::vdba::swing_margins {sizes corner vdd bias} {
    variable swing_devices
    set least {}
    foreach offset {-0.2 0.0 0.2} {
        dict for {device margin} [margins_at $sizes $corner $vdd $bias $offset] {
            if {![dict exists $least $device] || $margin < [dict get $least $device]} {
                dict set least $device $margin
            }
        }
    }
    set result {}
    foreach device [dict keys $swing_devices] {
        dict set result vds_margin_${device}_mv [expr {1e3*[dict get $least $device]}]
    }
    return $result
}

# Vds over Vdsat of every device with VP moved from the core level, VN held
#
# The pair's split is solved by Newton steps on the VP side's gate loop, the
# slope being that of both degenerated sides in series, 2(1 + x)/gm. The tail
# follows its own Vds, and node a follows the VN side's current through the
# mirror and the follower. The mirror's output carries the VN side's current.
proc illquad::vdba::margins_at {sizes corner vdd bias offset} {
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8
    dict with sizes {}
    dict with bias {}
    set vcm [expr {$vdd/2.0}]
    set vcore [expr {$vdd/2.0 + 0.3}]
    set vp [expr {$vcore + $offset}]
    set pair_finger [finger $pair_width $pair_fingers]
    set tail_finger [finger $tail_width $tail_fingers]
    set mirror_finger [finger $mirror_width $mirror_fingers]
    set follower_finger [finger $follower_width $follower_fingers]
    set sink_finger [finger $follower_sink_width 1]
    set slope [expr {2.0*(1.0 + $x)/$gm_side}]

    # solve the split of the tail between both sides
    set split 0.0
    for {set pass 0} {$pass < 16} {incr pass} {
        set tail [expr {$tail_width*[column $nfet $corner $sink_length $vbn [grid $vt 0.1 1.2] 0 id_w $tail_finger]}]
        set half [expr {$tail/2.0}]
        set split [expr {max(-0.98*$half, min(0.98*$half, $split))}]
        set current_p [expr {$half + $split}]
        set current_n [expr {$half - $split}]

        # VN side sets the tail node
        set drop_n [expr {$current_n*$rs}]
        set vds_n [expr {$va - $vt - $drop_n}]
        set vgs_n [vgs_for $nfet $corner $pair_length [expr {$current_n/2.0/$pair_width}] [grid $vds_n 0.1 1.2] [grid $drop_n 0 0.6] $pair_finger]
        set vt [expr {$vcore - $vgs_n - $drop_n}]

        # VP side's gate loop, short or over VP
        set drop_p [expr {$current_p*$rs}]
        set vds_p [expr {$vcm - $vt - $drop_p}]
        set vgs_p [vgs_for $nfet $corner $pair_length [expr {$current_p/2.0/$pair_width}] [grid $vds_p 0.1 1.2] [grid $drop_p 0 0.6] $pair_finger]
        set miss [expr {$vt + $drop_p + $vgs_p - $vp}]

        # mirror input, its gate g and node a at the VN side's current
        set vm [expr {$vdd - $current_n*$mirror_resistance}]
        set vsd_in [expr {$vm - $va}]
        set vsg [vgs_for $pfet $corner $mirror_length [expr {$current_n/$mirror_width}] [grid $vsd_in 0.1 1.2] 0 $mirror_finger]
        set vg [expr {$vm - $vsg}]
        set vds_follower [expr {$vdd - $vg}]
        set vgs_follower [vgs_for $nfet $corner $follower_length [expr {$follower_current/$follower_width}] \
            [grid $vds_follower 0.1 1.2] [grid $vg 0 0.6] $follower_finger]
        set va [expr {$vg + $vgs_follower}]

        set split [expr {$split - $miss/$slope}]
        if {abs($miss) < 1e-6} break
    }
    set vds_p [expr {$vcm - $vt - $drop_p}]
    set vds_n [expr {$va - $vt - $drop_n}]
    set vsd_in [expr {$vm - $va}]
    set vsd_out [expr {$vdd - $current_n*$mirror_resistance - $vcm}]

    # Vdsat of each device at its own bias
    set margins {}
    foreach {device type length vgs vds vsb width} [list \
            xm1a $nfet $pair_length $vgs_p $vds_p $drop_p $pair_finger \
            xm2a $nfet $pair_length $vgs_n $vds_n $drop_n $pair_finger \
            xmk $nfet $sink_length $vbn $vt 0 $tail_finger \
            xmp1 $pfet $mirror_length $vsg $vsd_in 0 $mirror_finger \
            xmp2 $pfet $mirror_length $vsg $vsd_out 0 $mirror_finger \
            xmf $nfet $follower_length $vgs_follower $vds_follower $vg $follower_finger \
            xmfs $nfet $sink_length $vbn $vg 0 $sink_finger] {
        set vdsat [column $type $corner $length $vgs [grid $vds 0.1 1.2] [grid $vsb 0 0.6] vdsat $width]
        dict set margins $device [expr {$vds - $vdsat}]
    }
    return $margins
}

# phase of one degenerated side of the pair at a frequency
#
# With its body on the tail node, one side gives
# G = gm (1 + jw Rs (Csb - eta Cgs)) / (1 + x + jw Rs (Cgs + Csb)),
# so its gate-source capacitance lags the current by about
# w Rs Cgs (1/(1 + x) + eta). Cgs is read as the table's Cgg, and the source
# junction as the drain's per um of stripe.
proc illquad::vdba::pair_phase {frequency sizes pair gm_side rs} {
    dict with sizes {}
    set omega [expr {2.0*3.141592653589793*$frequency}]
    set eta [dict get $pair gmbs_gm]
    set x [expr {(1.0 + $eta)*$gm_side*$rs}]
    set cgs [expr {2.0*$pair_width*[dict get $pair cgg_w]}]
    set sources [expr {2*int(($pair_fingers + 2)/2)*[finger $pair_width $pair_fingers]}]
    set csb [expr {$sources*[dict get $pair cjd_w]}]
    set lead [expr {atan($omega*$rs*($csb - $eta*$cgs))}]
    set lag [expr {atan2($omega*$rs*($cgs + $csb), 1.0 + $x)}]
    return [expr {($lead - $lag)*180.0/3.141592653589793}]
}

# complex product and difference, as {real imaginary}
proc illquad::vdba::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc illquad::vdba::minus {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# phase of Gm at a frequency, from the mirror path's two nodes a and g
#
# Node a holds the follower's gate and the compensation capacitor to g; node g
# holds both mirror gates. Half of Gm passes through the mirror, so the phase
# is that of (1 + H)/2, H being the mirror's current gain.
proc illquad::vdba::mirror_phase {frequency sizes mirror follower pair_a gm_mirror mirror_resistance follower_current} {
    dict with sizes {}
    set omega [expr {2.0*3.141592653589793*$frequency}]
    set gm_follower [expr {$follower_current*[dict get $follower gm_id]}]
    set gmbs_follower [expr {$gm_follower*[dict get $follower gmbs_gm]}]
    set degenerated [expr {$gm_mirror/(1.0 + $gm_mirror*$mirror_resistance)}]
    set follower_gain [expr {$gm_follower/($gm_follower + $gmbs_follower)}]

    # node a: the follower's gate, bootstrapped by its source, and the drains of the pair's VN side and the mirror's input
    #
    # A device of nf fingers has int((nf+1)/2) drain stripes, each one finger wide.
    set pair_drains [expr {2*int(($pair_fingers + 1)/2)*[finger $pair_width $pair_fingers]}]
    set mirror_drains [expr {int(($mirror_fingers + 1)/2)*[finger $mirror_width $mirror_fingers]}]
    set cap_a [expr {$follower_width*[dict get $follower cgg_w]*(1.0 - $follower_gain)
        + $pair_drains*[dict get $pair_a cjd_w] + $mirror_drains*[dict get $mirror cjd_w]}]
    set cap_g [expr {2.0*$mirror_width*[dict get $mirror cgg_w]}]
    set cap_c [expr {2.0e-15*$compensation_width*$compensation_length}]

    # two-node admittance matrix, driven by a unit current out of a
    set a11 [list 0.0 [expr {$omega*($cap_a + $cap_c)}]]
    set a12 [list $degenerated [expr {-$omega*$cap_c}]]
    set a21 [list [expr {-$gm_follower}] [expr {-$omega*$cap_c}]]
    set a22 [list [expr {$gm_follower + $gmbs_follower}] [expr {$omega*($cap_g + $cap_c)}]]
    set det [minus [times $a11 $a22] [times $a12 $a21]]
    set numerator [times [list [expr {-$degenerated}] 0.0] $a21]

    # H = numerator/det, then the phase of (1 + H)/2
    lassign $det dr di
    lassign $numerator nr ni
    set scale [expr {$dr*$dr + $di*$di}]
    set hr [expr {($nr*$dr + $ni*$di)/$scale}]
    set hi [expr {($ni*$dr - $nr*$di)/$scale}]
    return [expr {atan2($hi, 1.0 + $hr)*180.0/3.141592653589793}]
}

# params file of a sized block, in the order the schematics and the layout read
proc illquad::vdba::params_text {sizes command asked} {
    set load [format "load of the z terminal, for K = %.5g at Gm %.4g uS" [dict get $asked k] [expr {[dict get $asked gm]*1e6}]]
    set groups [list \
        "resistor unit, res_high_po 1.41 um wide" {res_width res_length} \
        "constant-gm reference" {ref_unit_width ref_unit_length ref_ratio_width ref_resistor_units
            ref_pfet_width ref_pfet_length bias_diode_width bias_diode_length start_diode_width
            start_diode_length decap_width decap_length} \
        "transconductor" {pair_width pair_length pair_fingers degeneration_half_units tail_width
            sink_length tail_fingers tail_filter_units tail_cap_width tail_cap_length tail_cap_fingers
            mirror_width mirror_length mirror_fingers mirror_units follower_width follower_length
            follower_fingers follower_sink_width compensation_width compensation_length} \
        $load {r5_units}]
    set lines [list "# generated by illquad from its gm/ID tables: $command" "# VDBA device sizes (um, ohm)"]
    foreach {title names} $groups {
        lappend lines "" "# $title"
        foreach name $names {
            if {![dict exists $sizes $name]} {
                error "illquad vdba: the sizing gave no $name"
            }
            set value [dict get $sizes $name]
            if {[string is double -strict $value] && $value == round($value)} {
                set value [expr {int(round($value))}]
            }
            lappend lines "set $name $value"
        }
    }
    return "[join $lines \n]\n"
}

# targets from the command line, over the design's own
proc illquad::vdba::read_targets {arguments extra} {
    variable targets
    set options [concat {gm.arg pair-gm-id.arg x.arg mirror-drop.arg pair-length.arg mirror-length.arg
        follower-length.arg supply-budget.arg} $extra]
    set given [illquad::read_options $arguments $options {}]
    set asked $targets
    foreach {option key} {gm gm pair-gm-id pair_gm_id x degeneration_x mirror-drop mirror_drop
            pair-length pair_length mirror-length mirror_length follower-length follower_length
            supply-budget supply_budget} {
        if {[dict exists $given $option]} {
            set value [illquad::units::value [dict get $given $option] --$option]
            if {$value <= 0} {
                illquad::refuse "--$option must be above zero, got [dict get $given $option]"
            }
            dict set asked $key $value
        }
    }
    dict set asked x_asked [dict exists $given x]

    # lengths the kit allows and the tables hold
    foreach key {pair_length mirror_length follower_length} {
        set length [dict get $asked $key]
        if {$length < 0.15} {
            illquad::refuse "$key $length um is below the kit's least length of 0.15 um"
        }
        set match [lsearch -real -exact $illquad::lut::sweep::lengths $length]
        if {$match < 0} {
            illquad::refuse "$key $length um is not a length of the tables ([join $illquad::lut::sweep::lengths {, }] um)"
        }
        dict set asked $key [lindex $illquad::lut::sweep::lengths $match]
    }
    return [list $asked $given]
}

# corner that draws the most supply current, and that current (uA)
proc illquad::vdba::worst_supply {predictions} {
    if {[dict size $predictions] == 0} {
        error "illquad vdba: no predictions to take the worst supply of"
    }
    set worst {}
    dict for {corner figures} $predictions {
        set current [dict get $figures idd_ua]
        if {![string is double -strict $current]} {
            error "illquad vdba: supply at $corner is not a number: '$current'"
        }
        if {$worst eq "" || $current > [lindex $worst 1]} {
            set worst [list $corner $current]
        }
    }
    return $worst
}

# the k row of the vdba specification, as {min max}
proc illquad::vdba::k_row {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {ILLQUAD RUN} "no specification $path to read the k row from"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # gather the keys of each [[spec]] block, a closing header ending the last one
    set blocks {}
    set keys {}
    foreach line [concat [split $text \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $keys block]} {lappend blocks $keys}
            set keys [expr {$line eq {[[spec]]} ? {block spec} : {}}]
        } elseif {[dict exists $keys block] && [regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            dict set keys $key [string trim $value \"]
        }
    }

    foreach keys $blocks {
        if {![dict exists $keys name] || [dict get $keys name] ne "k"} continue
        set row {}
        foreach key {min max} {
            if {![dict exists $keys $key] || ![finite [dict get $keys $key]]} {
                return -code error -errorcode {ILLQUAD RUN} "the k row of $path has no number for $key"
            }
            lappend row [dict get $keys $key]
        }
        return $row
    }
    return -code error -errorcode {ILLQUAD RUN} "$path has no k row"
}

# refuse a corner whose k leaves the k row or whose device leaves saturation over the swing
proc illquad::vdba::judge {corner figures row} {
    variable swing_devices
    lassign $row low high
    set k [dict get $figures k]
    if {![finite $k] || $k < $low || $k > $high} {
        illquad::refuse "k [shown %.4f $k] at $corner is outside the k row of the specification, $low to $high"
    }
    dict for {device name} $swing_devices {
        set margin [dict get $figures vds_margin_${device}_mv]
        if {![finite $margin] || $margin < 0} {
            illquad::refuse "$device, $name, leaves saturation at $corner over the 0.2 V swing at VP: Vds - Vdsat comes to [shown {%.1f mV} $margin]"
        }
    }
}

# size and predict at every corner, with a line of progress each
#
# A design is refused where it is not physical, where k leaves its row or a
# device leaves saturation at a corner, and where its supply is over the budget.
proc illquad::vdba::design {asked} {
    variable corners
    variable limits
    set row [k_row $limits]
    set started [clock milliseconds]
    set sizes [size $asked]
    set predictions {}
    set count 0
    foreach corner [dict keys $corners] {
        if {[catch {predict $sizes $corner [dict get $asked vdd]} figures options]} {
            # name the corner in a refusal of the lookup
            if {[dict get $options -errorcode] eq {ILLQUAD INPUT} && ![string match "*at $corner*" $figures]} {
                illquad::refuse "at $corner, $figures"
            }
            return -options $options $figures
        }
        judge $corner $figures $row
        dict set predictions $corner $figures
        puts [format "vdba: %s done, %d of %d, %.1f s" $corner [incr count] [dict size $corners] \
            [expr {([clock milliseconds] - $started)/1000.0}]]
        flush stdout
    }
    set worst [worst_supply $predictions]
    if {[lindex $worst 1]*1e-6 > [dict get $asked supply_budget]} {
        illquad::refuse [format "Gm %.4g uS draws %.1f uA at %s, over the supply budget of %.1f uA" \
            [expr {[dict get $asked gm]*1e6}] [lindex $worst 1] [lindex $worst 0] [expr {[dict get $asked supply_budget]*1e6}]]
    }
    return [list $sizes $predictions]
}

# report of sizes and predictions
proc illquad::vdba::report {asked sizes predictions} {
    set tt [dict get $predictions tt]
    set lines [list [format "illquad vdba: at tt Gm %.4g uS for %.4g uS asked, pair gm/ID %.4g, x %.3g, mirror drop %.3g V" \
        [dict get $tt gm_us] [expr {[dict get $asked gm]*1e6}] [dict get $tt pair_gm_id] [dict get $tt x] \
        [dict get $tt mirror_drop_v]] ""]
    foreach name {pair_width pair_length pair_fingers degeneration_half_units tail_width tail_fingers
            ref_resistor_units mirror_width mirror_length mirror_fingers mirror_units follower_width
            follower_length follower_sink_width r5_units} {
        lappend lines [format "%-24s %s" $name [dict get $sizes $name]]
    }
    lappend lines "" [format "| %-8s | %8s | %7s | %8s | %9s | %9s | %7s |" corner "Gm uS" k "IDD uA" "noise nV" "phase deg" "Cin pF"]
    lappend lines "|----------|----------|---------|----------|-----------|-----------|---------|"
    dict for {corner figures} $predictions {
        dict with figures {}
        lappend lines [format "| %-8s | %8.2f | %7.4f | %8.2f | %9.2f | %9.3f | %7.4f |" \
            $corner $gm_us $k $idd_ua $noise_nv $phase_deg $cin_pf]
    }
    return [join $lines \n]
}

# illquad vdba: print the sizes and predictions, JSON with --out
proc illquad::vdba::run {arguments} {
    lassign [read_targets $arguments {out.arg}] asked given
    set out [expr {[dict exists $given out] ? [dict get $given out] : ""}]
    if {$out ne "" && ![file isdirectory [file dirname $out]]} {
        illquad::refuse "--out folder [file dirname $out] does not exist"
    }
    lassign [design $asked] sizes predictions
    if {$out ne ""} {
        set corners {}
        dict for {corner figures} $predictions {
            set fields {}
            dict for {name value} $figures {
                if {$name ne "corner"} {lappend fields $name [format %.8g $value]}
            }
            lappend corners $corner [json::write object {*}$fields]
        }
        set fields {}
        dict for {name value} $sizes {lappend fields $name [format %.8g $value]}
        illquad::write_whole $out [json::write object illquad [json::write string vdba] \
            sizes [json::write object {*}$fields] predictions [json::write object {*}$corners]]
    }
    puts [report $asked $sizes $predictions]
}

# illquad params: write the params file of the schematics and the layout
proc illquad::vdba::run_params {arguments} {
    variable root
    lassign [read_targets $arguments {out.arg}] asked given
    set out [expr {[dict exists $given out] ? [dict get $given out] : [file join $root xschem vdba.params]}]
    if {![file isdirectory [file dirname $out]]} {
        illquad::refuse "--out folder [file dirname $out] does not exist"
    }
    lassign [design $asked] sizes predictions
    set command [join [concat bin/illquad params [lmap {option value} $given {
        if {$option eq "out"} continue
        list --$option $value
    }]]]
    illquad::write_whole $out [params_text $sizes $command $asked]
    puts [report $asked $sizes $predictions]
    puts "\nwrote $out"
}
