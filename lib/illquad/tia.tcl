# illquad TIA sizing

namespace eval illquad::tia {
    variable boltzmann 1.380649e-23
    variable pi 3.141592653589793
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable vdba_params [file join $root xschem vdba.params]
    variable nfet sky130_fd_pr__nfet_01v8
    variable pfet sky130_fd_pr__pfet_01v8

    # devices of the first stage whose margin over Vdsat is predicted
    variable margin_devices {
        m1 "M1, the pair's input side" m2 "M2, the pair's output side" mt "MT, the tail" mp2 "MP2, the load's output side"
    }

    # corners where the noise share binds: thermal noise power grows by 1.33 from 27 C to 125 C
    variable hot_corners {tt_hot ss_hot ff_hot}

    # the design's own targets, at 1.8 V
    #
    # The filter's noise row is 200 uVrms, and the design gives the TIA 85 uVrms
    # of it at 125 C: 8 nV/rtHz would need about four times the first stage's
    # current, which the supply row does not leave. On a stand-in of the filter
    # at ss_hot, each nV/rtHz at the TIA's input at 1 MHz gave 4.15 to 4.38
    # uVrms at VOUT from 1 kHz to 10 MHz over the designs tried; the larger is
    # taken. The supply budget is the whole-filter probe's TIA at ff_hot,
    # because the filter's supply row is already missed by about 20 uA. The
    # phase margin is asked of the bench's loop, which the model predicts up
    # to 20 deg high at ff_hot; 66 deg keeps the filter's own loop above 60.
    variable targets {
        noise_share 85e-6
        noise_transfer 4.38e3
        pair_gm_id 23
        pair_length 1
        load_gm_id 13
        load_length 0.5
        load_drop 0.11
        out_n_gm_id 18.5
        out_p_gm_id 14.5
        out_n_length 0.15
        out_p_length 0.15
        swing 0.32
        swing_frequency 100e3
        load_capacitance 2e-12
        node_capacitance 10e-12
        node_resistance 5e3
        feedback_pole 50e6
        phase_margin 66
        supply_budget 61.5e-6
        vdd 1.8
    }

    # parts that the sizing keeps as drawn
    #
    # The control device, its source and the stack's source are the probe's:
    # the control current stays near 0.2 uA. The stack's upper device is a
    # single finger of the control device's, so the quiescent current is set
    # by the control device's fingers and the replica of the output nfet.
    variable fixed {
        control_width 8
        control_length 0.5
        control_source_width 2
        control_source_length 16
        control_sink_width 0.5
        control_sink_length 8
        stack_source_width 2
        stack_source_length 4
        stack_upper_fingers 1
        gate_cap_side 20
    }

    # options of the command line and the keys they set
    variable options {
        noise-share noise_share pair-gm-id pair_gm_id pair-length pair_length load-drop load_drop
        out-n-gm-id out_n_gm_id out-p-gm-id out_p_gm_id phase-margin phase_margin supply-budget supply_budget
    }

    # bias devices narrower than the tables' 8 um, which a cache reads from ngspice
    variable narrow_devices {
        stack_source {pfet stack_source_width stack_source_length}
        control_source {pfet control_source_width control_source_length}
        control_sink {nfet control_sink_width control_sink_length}
    }
}

# sizes of the signed-off vdba block, read from its params file
proc illquad::tia::read_vdba {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {ILLQUAD RUN} "no vdba params file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sizes {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        if {![regexp {^set ([a-z_0-9]+) (\S+)$} $line -> name value] || ![illquad::vdba::finite $value]} {
            return -code error -errorcode {ILLQUAD RUN} "$path: not a 'set name number' line: $line"
        }
        dict set sizes $name $value
    }
    foreach name {ref_resistor_units bias_diode_width bias_diode_length r5_units res_length} {
        if {![dict exists $sizes $name]} {
            return -code error -errorcode {ILLQUAD RUN} "$path has no $name"
        }
    }
    return $sizes
}

# capacitance of a square MiM capacitor at a corner, from the kit's parameters
#
# The kit's model is Ca (W + dW) (L + dW), with Ca and dW set per capacitor corner.
proc illquad::tia::mim {side corner} {
    variable mim_parameters
    set level [dict get $illquad::vdba::corners $corner cap]
    if {![info exists mim_parameters($level)]} {
        set name [expr {$level eq "typical" ? "nom" : $level}]
        set path [file join $::env(PDK_ROOT) $illquad::lut::sweep::kit libs.tech combined continuous parameters_cap_$name.spice]
        if {![file isfile $path]} {
            return -code error -errorcode {ILLQUAD RUN} "the kit has no $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set values {}
        foreach key {ca dw} {
            if {![regexp -line "^\\.param sw_cap_mim_$key = \\{(\\S+?)\\+corner_factor\\*(\\S+?)\\}" $text -> base step]
                    || ![illquad::vdba::finite $base] || ![illquad::vdba::finite $step]} {
                return -code error -errorcode {ILLQUAD RUN} "$path: no sw_cap_mim_$key that illquad reads"
            }
            dict set values $key [expr {$base + $step}]
        }
        set mim_parameters($level) $values
    }
    dict with mim_parameters($level) {}
    set width [expr {$side + $dw*1e6}]
    return [expr {$ca*$width*$width}]
}

# currents of the bias devices narrower than the tables, from ngspice, cached under build/tables
#
# Each copy runs at the reference current of the corner, its gate on a diode
# of the reference's geometry and its drain 0.6 V from its source, as in the
# cell. The cache names the reference current it was run at, and a run at
# another current rebuilds it.
proc illquad::tia::narrow_currents {corner reference vdba} {
    variable root
    variable fixed
    variable narrow_devices
    variable narrow
    set key [format "%s %.6e" $corner $reference]
    if {[info exists narrow($key)]} {
        return $narrow($key)
    }
    set folder [file join $root build tables narrow $corner]
    set log [file join $folder run.log]
    set asked [format %.6e $reference]
    set rebuild "delete its folder (rm -r $folder) and run again to rebuild it"
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {![regexp -line {^reference = (\S+)\s*$} $text -> cached]} {
            illquad::refuse "the narrow device cache $log has no line 'reference = VALUE': $rebuild"
        }
        if {$cached ne $asked} {
            file delete -force $folder
        }
    }
    if {![file exists $log]} {
        file mkdir $folder
        set channel [open [file join $folder run.sp] w]
        puts $channel "* Bias devices narrower than the tables at $corner"
        puts $channel [illquad::vdba::header $corner]
        puts $channel "vdd vdd 0 1.8"
        puts $channel "ip bp 0 dc $asked"
        puts $channel "xpd bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1"
        puts $channel "in vdd bn dc $asked"
        puts $channel "xnd bn bn 0 0 sky130_fd_pr__nfet_01v8 w=[dict get $vdba bias_diode_width] l=[dict get $vdba bias_diode_length] nf=1"
        dict for {name entry} $narrow_devices {
            lassign $entry type width length
            set width [dict get $fixed $width]
            set length [dict get $fixed $length]
            if {$type eq "pfet"} {
                puts $channel "v$name d$name 0 1.2"
                puts $channel "x$name d$name bp vdd vdd sky130_fd_pr__pfet_01v8 w=$width l=$length nf=1"
            } else {
                puts $channel "v$name d$name 0 0.6"
                puts $channel "x$name d$name bn 0 0 sky130_fd_pr__nfet_01v8 w=$width l=$length nf=1"
            }
        }
        puts $channel ".control"
        puts $channel "set num_threads=1"
        puts $channel "op"
        puts $channel "echo \"reference = $asked\""
        dict for {name entry} $narrow_devices {
            set sign [expr {[lindex $entry 0] eq "pfet" ? "" : "-"}]
            puts $channel "let $name = ${sign}i(v$name)"
            puts $channel "echo \"$name = \$&$name\""
        }
        puts $channel ".endc"
        puts $channel ".end"
        close $channel
        if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log.part 2>&1 && mv run.log.part run.log"}]} {
            return -code error -errorcode {ILLQUAD RUN} "ngspice failed on the narrow bias devices at $corner, see [file join $folder run.log.part]"
        }
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set currents {}
    foreach name [dict keys $narrow_devices] {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
            illquad::refuse "the narrow device cache $log has no line '$name = VALUE': $rebuild"
        }
        if {![illquad::vdba::finite $value] || $value <= 0} {
            illquad::refuse "the narrow device cache $log gives $name = $value, not a current above zero: $rebuild"
        }
        dict set currents $name $value
    }
    set narrow($key) $currents
    return $currents
}

# gate-drain capacitance per um of width of each device and table length at a corner, from ngspice, cached under build/tables
#
# The tables hold the gate's whole capacitance only. The input device's
# gate-drain part sees the gain to the mirror's node and lowers the phase
# margin by several degrees, so it is read apart, in saturation at |Vgs|
# 0.7 V and |Vds| 0.6 V, as the gate's current for a volt on the drain.
# The kit's shortest pfet gives a small negative value at some corners,
# which is kept, as ngspice simulates it so.
proc illquad::tia::overlap {type length corner} {
    variable root
    variable overlaps
    if {![info exists overlaps($corner)]} {
        set folder [file join $root build tables overlap $corner]
        set log [file join $folder run.log]
        set rebuild "delete its folder (rm -r $folder) and run again to rebuild it"
        if {![file exists $log]} {
            file mkdir $folder
            set channel [open [file join $folder run.sp] w]
            puts $channel "* Gate-drain capacitance per um at $corner"
            puts $channel [illquad::vdba::header $corner]
            puts $channel "vdd vdd 0 1.8"
            set index 0
            set names {}
            foreach device {nfet pfet} {
                foreach size $illquad::lut::sweep::lengths {
                    set name ${device}_[string map {. p} $size]
                    lappend names $name
                    if {$device eq "nfet"} {
                        puts $channel "vd$name d$name 0 dc 0.6 ac 1"
                        puts $channel "vg$name g$name 0 dc 0.7"
                        puts $channel "x$name d$name g$name 0 0 sky130_fd_pr__nfet_01v8 w=8 l=$size nf=1"
                    } else {
                        puts $channel "vd$name d$name 0 dc 1.2 ac 1"
                        puts $channel "vg$name g$name 0 dc 1.1"
                        puts $channel "x$name d$name g$name vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=$size nf=1"
                    }
                }
            }
            puts $channel ".control"
            puts $channel "set num_threads=1"
            puts $channel "ac lin 1 1e6 1e6"
            foreach name $names {
                puts $channel "let $name = imag(i(vg$name))/(2*pi*1e6)/8"
                puts $channel "echo \"$name = \$&$name\""
            }
            puts $channel ".endc"
            puts $channel ".end"
            close $channel
            if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log.part 2>&1 && mv run.log.part run.log"}]} {
                return -code error -errorcode {ILLQUAD RUN} "ngspice failed on the gate-drain capacitance at $corner, see [file join $folder run.log.part]"
            }
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set values {}
        foreach device {nfet pfet} {
            foreach size $illquad::lut::sweep::lengths {
                set name ${device}_[string map {. p} $size]
                if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
                    illquad::refuse "the gate-drain capacitance cache $log has no line '$name = VALUE': $rebuild"
                }
                if {![illquad::vdba::finite $value] || abs($value) > 1e-14} {
                    illquad::refuse "the gate-drain capacitance cache $log gives $name = $value, not a capacitance per um: $rebuild"
                }
                dict set values $device $size $value
            }
        }
        set overlaps($corner) $values
    }
    set match [lsearch -real -exact $illquad::lut::sweep::lengths $length]
    if {$match < 0} {
        illquad::refuse "L $length um is not a length of the tables ([join $illquad::lut::sweep::lengths {, }] um)"
    }
    return [dict get $overlaps($corner) $type [lindex $illquad::lut::sweep::lengths $match]]
}

# reference current and the nfet bias line of the vdba block at a corner
proc illquad::tia::bias {corner vdba} {
    variable nfet
    variable bias_cache
    if {![info exists bias_cache($corner)]} {
        set unit [illquad::vdba::unit_resistance $corner]
        set reference [illquad::vdba::reference_current $corner [expr {[dict get $vdba ref_resistor_units]*$unit}]]
        set width [dict get $vdba bias_diode_width]
        set vbn [illquad::vdba::vgs_for $nfet $corner [dict get $vdba bias_diode_length] [expr {$reference/$width}] 0.6 0 $width]
        set bias_cache($corner) [dict create unit $unit reference $reference vbn $vbn]
    }
    return $bias_cache($corner)
}

# drain stripes of a device of nf fingers, in um of width
proc illquad::tia::drains {width fingers} {
    return [expr {int(($fingers + 1)/2)*double($width)/$fingers}]
}

# operating point of the first stage: tail, pair and mirror load
#
# Both sides carry half the tail. The pair's drains sit at node a, one load
# Vsg and its degeneration drop below VDD, and its sources at the tail node,
# one pair Vgs below VCM.
proc illquad::tia::first_stage {sizes corner vdd vdba} {
    variable nfet
    variable pfet
    dict with sizes {}
    set bias [bias $corner $vdba]
    set unit [dict get $bias unit]
    set vbn [dict get $bias vbn]
    set vcm [expr {$vdd/2.0}]
    set tail_finger [illquad::vdba::finger $tail_width $tail_fingers]
    set pair_finger [illquad::vdba::finger $pair_width $pair_fingers]
    set load_finger [illquad::vdba::finger $load_width $load_fingers]
    set load_resistance [expr {$load_units*$unit}]
    set vt 0.3
    set va [expr {$vdd - 0.9}]
    for {set pass 0} {$pass < 8} {incr pass} {
        set tail [expr {$tail_width*[illquad::vdba::column $nfet $corner $tail_length $vbn [illquad::vdba::grid $vt 0.1 1.2] 0 id_w $tail_finger]}]
        set side [expr {$tail/2.0}]
        set load [illquad::vdba::point $pfet $corner $load_length [expr {$side/$load_width}] 0.7 0 $load_finger]
        set vm [expr {$vdd - $side*$load_resistance}]
        set va [expr {$vm - [dict get $load vgs]}]
        set load [illquad::vdba::point $pfet $corner $load_length [expr {$side/$load_width}] \
            [illquad::vdba::grid [dict get $load vgs] 0.1 1.2] 0 $load_finger]
        set pair [illquad::vdba::point $nfet $corner $pair_length [expr {$side/$pair_width}] \
            [illquad::vdba::grid [expr {$va - $vt}] 0.1 1.2] [illquad::vdba::grid $vt 0 0.6] $pair_finger]
        set vt [expr {$vcm - [dict get $pair vgs]}]
    }
    set tail_gds [expr {$tail*[illquad::vdba::column $nfet $corner $tail_length $vbn [illquad::vdba::grid $vt 0.1 1.2] 0 gds_id $tail_finger]}]
    return [dict create tail $tail side $side vt $vt va $va vm $vm pair $pair load $load \
        load_resistance $load_resistance tail_gds $tail_gds \
        tail_cjd [expr {[drains $tail_width $tail_fingers]*[illquad::vdba::column $nfet $corner $tail_length $vbn [illquad::vdba::grid $vt 0.1 1.2] 0 cjd_w $tail_finger]}]]
}

# input-referred noise of the first stage at 1 MHz, V^2/Hz
#
# Each pair device gives its drain noise, gamma 4kT gm plus its flicker at
# 1 MHz, referred through its own gm. Each load device's drain noise reaches
# the output divided by (1 + gm R)^2, and each degeneration resistor's 4kT/R
# by (gm R/(1 + gm R))^2, both referred through the pair's gm.
proc illquad::tia::noise_power {sizes stage corner} {
    variable boltzmann
    dict with sizes {}
    set kelvin [expr {[dict get $illquad::vdba::corners $corner temp] + 273.15}]
    set four_kt [expr {4.0*$boltzmann*$kelvin}]
    set side [dict get $stage side]
    set pair [dict get $stage pair]
    set load [dict get $stage load]
    set resistance [dict get $stage load_resistance]
    set gm_pair [expr {$side*[dict get $pair gm_id]}]
    set gm_load [expr {$side*[dict get $load gm_id]}]
    set degeneration [expr {1.0 + $gm_load*$resistance}]
    set pair_power [expr {$four_kt*[dict get $pair thermal]*$gm_pair + [dict get $pair flicker_w]*$pair_width}]
    set load_power [expr {($four_kt*[dict get $load thermal]*$gm_load + [dict get $load flicker_w]*$load_width)/($degeneration*$degeneration)}]
    set resistor_power [expr {$four_kt/$resistance*(($degeneration - 1.0)/$degeneration)**2}]
    return [expr {2.0*($pair_power + $load_power + $resistor_power)/($gm_pair*$gm_pair)}]
}

# Vgs of the control device, whose source g may sit above the tables' Vsb grid
#
# At ss_cold g sits near 0.64 V, and the body effect past 0.6 V moves the
# quiescent current by about 15 %, so Vgs is carried on linearly from the
# grid's last two Vsb points. The quiescent current's solution is refused
# where g lies past 0.75 V.
proc illquad::tia::control_vgs {corner length density vds vsb width} {
    variable nfet
    set top [lindex $illquad::lut::sweep::bulk_voltages end]
    set below [lindex $illquad::lut::sweep::bulk_voltages end-1]
    if {$vsb <= $top} {
        return [illquad::vdba::vgs_for $nfet $corner $length $density $vds [expr {max(0.0, $vsb)}] $width]
    }
    set at_top [illquad::vdba::vgs_for $nfet $corner $length $density $vds $top $width]
    set at_below [illquad::vdba::vgs_for $nfet $corner $length $density $vds $below $width]
    return [expr {$at_top + ($at_top - $at_below)*($vsb - $top)/($top - $below)}]
}

# quiescent current of the output stage, from its translinear loop
#
# The output nfet's Vgs and the control device's Vgs add up to the stack's
# two diodes: Vgs(MN) + Vgs(MAB) = Vgs(MSL) + Vgs(MSU). The control device's
# source is g, the output nfet's gate; the stack's upper source is the lower
# diode's gate.
proc illquad::tia::quiescent {sizes corner vdd narrow} {
    variable nfet
    variable pfet
    dict with sizes {}
    set source [dict get $narrow stack_source]
    set control [dict get $narrow control_source]
    set upper_width [expr {$control_width*$stack_upper_fingers}]
    set lower 0.5
    set upper 0.5
    for {set pass 0} {$pass < 4} {incr pass} {
        set lower [illquad::vdba::vgs_for $nfet $corner $out_n_length [expr {$source/$stack_lower_width}] \
            [illquad::vdba::grid $lower 0.1 1.2] 0 [illquad::vdba::finger $stack_lower_width 1]]
        set upper [illquad::vdba::vgs_for $nfet $corner $control_length [expr {$source/$upper_width}] \
            [illquad::vdba::grid $upper 0.1 1.2] [illquad::vdba::grid $lower 0 0.6] [illquad::vdba::finger $upper_width $stack_upper_fingers]]
    }
    set stack [expr {$lower + $upper}]

    # solve the output nfet's current by bisection on its log
    set vcm [expr {$vdd/2.0}]
    set n_finger [illquad::vdba::finger $out_n_width $out_n_fingers]
    set p_finger [illquad::vdba::finger $out_p_width $out_p_fingers]
    set low 1e-8
    set high 1e-3
    for {set step 0} {$step < 40} {incr step} {
        set current [expr {sqrt($low*$high)}]
        set vg [illquad::vdba::vgs_for $nfet $corner $out_n_length [expr {$current/$out_n_width}] $vcm 0 $n_finger]
        set vsg [illquad::vdba::vgs_for $pfet $corner $out_p_length [expr {$current/$out_p_width}] [expr {$vdd - $vcm}] 0 $p_finger]
        set vgp [expr {$vdd - $vsg}]
        set vab [control_vgs $corner $control_length [expr {$control/($control_width*$control_fingers)}] \
            [illquad::vdba::grid [expr {$vgp - $vg}] 0.1 1.2] $vg $control_width]
        if {$vg + $vab < $stack} {set low $current} else {set high $current}
    }
    if {$vg > 0.75} {
        illquad::refuse [format "the control device's source g sits at %.3f V at %s, past 0.75 V, where the tables' Vsb grid cannot be carried on" $vg $corner]
    }
    return [dict create current $current vg $vg vgp $vgp vb $stack vr $lower vab $vab]
}

# complex solve of Y v = J by Gaussian elimination with partial pivoting
#
# Y is a list of rows, each a list of {re im} entries, and J a list of {re im}.
proc illquad::tia::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        set rows($row) [concat [lindex $matrix $row] [list [lindex $vector $row]]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        set largest -1.0
        for {set row $column} {$row < $size} {incr row} {
            lassign [lindex $rows($row) $column] re im
            set magnitude [expr {$re*$re + $im*$im}]
            if {$magnitude > $largest} {set largest $magnitude; set best $row}
        }
        if {$largest <= 0.0} {
            error "illquad tia: the small-signal matrix is singular"
        }
        if {$best != $column} {
            set swap $rows($best)
            set rows($best) $rows($column)
            set rows($column) $swap
        }
        lassign [lindex $rows($column) $column] pr pi_
        set scale [expr {$pr*$pr + $pi_*$pi_}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            lassign [lindex $rows($row) $column] ar ai
            if {$ar == 0.0 && $ai == 0.0} continue
            set fr [expr {($ar*$pr + $ai*$pi_)/$scale}]
            set fi [expr {($ai*$pr - $ar*$pi_)/$scale}]
            set updated [lrange $rows($row) 0 $column]
            foreach entry [lrange $rows($row) [expr {$column + 1}] end] pivot [lrange $rows($column) [expr {$column + 1}] end] {
                lassign $entry er ei
                lassign $pivot qr qi
                lappend updated [list [expr {$er - $fr*$qr + $fi*$qi}] [expr {$ei - $fr*$qi - $fi*$qr}]]
            }
            set rows($row) $updated
        }
    }
    set solution [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        lassign [lindex $rows($row) end] sr si
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            lassign [lindex $rows($row) $column] ar ai
            lassign [lindex $solution $column] xr xi
            set sr [expr {$sr - ($ar*$xr - $ai*$xi)}]
            set si [expr {$si - ($ar*$xi + $ai*$xr)}]
        }
        lassign [lindex $rows($row) $row] dr di
        set scale [expr {$dr*$dr + $di*$di}]
        lset solution $row [list [expr {($sr*$dr + $si*$di)/$scale}] [expr {($si*$dr - $sr*$di)/$scale}]]
    }
    return $solution
}

# Vds over Vdsat of the first stage's devices at the quiescent point, in mV
#
# The pair's sources sit at the tail node, M1's drain at node a and M2's at
# g, the output nfet's gate; MP2's source sits one degeneration drop below VDD.
proc illquad::tia::margins {sizes corner stage output vdd} {
    variable nfet
    variable pfet
    dict with sizes {}
    set vt [dict get $stage vt]
    set va [dict get $stage va]
    set vm [dict get $stage vm]
    set vg [dict get $output vg]
    set side [dict get $stage side]
    set vbn [dict get [bias $corner [vdba]] vbn]
    set pair_finger [illquad::vdba::finger $pair_width $pair_fingers]
    set load_finger [illquad::vdba::finger $load_width $load_fingers]
    set vgs_pair [dict get $stage pair vgs]
    set vsg_load [dict get $stage load vgs]
    set margins {}
    foreach {device type length vgs vds vsb finger} [list \
            m1 $nfet $pair_length $vgs_pair [expr {$va - $vt}] $vt $pair_finger \
            m2 $nfet $pair_length $vgs_pair [expr {$vg - $vt}] $vt $pair_finger \
            mt $nfet $tail_length $vbn $vt 0 [illquad::vdba::finger $tail_width $tail_fingers] \
            mp2 $pfet $load_length $vsg_load [expr {$vm - $vg}] 0 $load_finger] {
        set vdsat [illquad::vdba::column $type $corner $length $vgs [illquad::vdba::grid $vds 0.1 1.2] \
            [illquad::vdba::grid $vsb 0 0.6] vdsat $finger]
        dict set margins margin_${device}_mv [expr {1e3*($vds - $vdsat)}]
    }
    return $margins
}

# small-signal elements of the stage at a corner's operating point
proc illquad::tia::elements {sizes corner vdd vdba environment} {
    variable nfet
    variable pfet
    set stage [first_stage $sizes $corner $vdd $vdba]
    set bias [bias $corner $vdba]
    set narrow [narrow_currents $corner [dict get $bias reference] $vdba]
    set output [quiescent $sizes $corner $vdd $narrow]
    dict with sizes {}
    set unit [dict get $bias unit]
    set side [dict get $stage side]
    set pair [dict get $stage pair]
    set load [dict get $stage load]
    set current [dict get $output current]
    set vg [dict get $output vg]
    set vgp [dict get $output vgp]
    set vcm [expr {$vdd/2.0}]
    set control [dict get $narrow control_source]

    # output devices at the quiescent current, W at VCM
    set out_n [illquad::vdba::point $nfet $corner $out_n_length [expr {$current/$out_n_width}] $vcm 0 \
        [illquad::vdba::finger $out_n_width $out_n_fingers]]
    set out_p [illquad::vdba::point $pfet $corner $out_p_length [expr {$current/$out_p_width}] [expr {$vdd - $vcm}] 0 \
        [illquad::vdba::finger $out_p_width $out_p_fingers]]
    set ab [illquad::vdba::point $nfet $corner $control_length [expr {$control/($control_width*$control_fingers)}] \
        [illquad::vdba::grid [expr {$vgp - $vg}] 0.1 1.2] [illquad::vdba::grid $vg 0 0.6] $control_width]

    # the pair's output side at its own Vds, from the tail node up to g
    set vt [dict get $stage vt]
    set pair_output [illquad::vdba::point $nfet $corner $pair_length [expr {$side/$pair_width}] \
        [illquad::vdba::grid [expr {$vg - $vt}] 0.1 1.2] [illquad::vdba::grid $vt 0 0.6] \
        [illquad::vdba::finger $pair_width $pair_fingers]]

    # drain and source stripes carry the junctions, one finger wide each
    set pair_drains [drains $pair_width $pair_fingers]
    set pair_sources [expr {int(($pair_fingers + 2)/2)*double($pair_width)/$pair_fingers}]
    set gm_pair [expr {$side*[dict get $pair gm_id]}]
    set gm_load [expr {$side*[dict get $load gm_id]}]
    return [dict create \
        gm_pair $gm_pair gmbs_pair [expr {$gm_pair*[dict get $pair gmbs_gm]}] gds_pair [expr {$side*[dict get $pair gds_id]}] \
        cgs_pair [expr {$pair_width*[dict get $pair cgg_w]}] cjd_pair [expr {$pair_drains*[dict get $pair cjd_w]}] \
        cjs_pair [expr {$pair_sources*[dict get $pair cjd_w]}] \
        gm_load $gm_load gds_load [expr {$side*[dict get $load gds_id]}] cgg_load [expr {$load_width*[dict get $load cgg_w]}] \
        cjd_load [expr {[drains $load_width $load_fingers]*[dict get $load cjd_w]}] g_load [expr {1.0/[dict get $stage load_resistance]}] \
        gds_tail [dict get $stage tail_gds] cjd_tail [dict get $stage tail_cjd] \
        gm_n [expr {$current*[dict get $out_n gm_id]}] gds_n [expr {$current*[dict get $out_n gds_id]}] \
        cgg_n [expr {$out_n_width*[dict get $out_n cgg_w]}] cjd_n [expr {[drains $out_n_width $out_n_fingers]*[dict get $out_n cjd_w]}] \
        gm_p [expr {$current*[dict get $out_p gm_id]}] gds_p [expr {$current*[dict get $out_p gds_id]}] \
        cgg_p [expr {$out_p_width*[dict get $out_p cgg_w]}] cjd_p [expr {[drains $out_p_width $out_p_fingers]*[dict get $out_p cjd_w]}] \
        gm_ab [expr {$control*[dict get $ab gm_id]}] gmbs_ab [expr {$control*[dict get $ab gm_id]*[dict get $ab gmbs_gm]}] \
        gds_ab [expr {$control*[dict get $ab gds_id]}] cgg_ab [expr {$control_width*$control_fingers*[dict get $ab cgg_w]}] \
        cgd_pair [expr {$pair_width*[overlap nfet $pair_length $corner]}] \
        cgd_load [expr {$load_width*[overlap pfet $load_length $corner]}] \
        cgd_n [expr {$out_n_width*[overlap nfet $out_n_length $corner]}] \
        cgd_p [expr {$out_p_width*[overlap pfet $out_p_length $corner]}] \
        c_miller [mim $miller_side $corner] c_gate [mim $gate_cap_side $corner] c_feedback [mim $feedback_side $corner] \
        g_zero [expr {1.0/($zero_units*$unit)}] g_feedback [expr {1.0/([dict get $vdba r5_units]*$unit)}] \
        c_load [dict get $environment load_capacitance] c_node [dict get $environment node_capacitance] \
        g_node [expr {1.0/[dict get $environment node_resistance]}] \
        gds_output [expr {$side*[dict get $pair_output gds_id]}] margins [margins $sizes $corner $stage $output $vdd] \
        supply [expr {[dict get $stage tail] + [dict get $narrow stack_source] + [dict get $narrow control_sink] + $current}] \
        quiescent $current tail [dict get $stage tail] stage $stage output $output narrow $narrow]
}

# add an admittance to one entry of the matrix y of the caller's caller
proc illquad::tia::stamp {row column re im} {
    upvar 2 y y
    if {$row < 0 || $column < 0} return
    lassign $y($row,$column) r i
    set y($row,$column) [list [expr {$r + $re}] [expr {$i + $im}]]
}

# an admittance between nodes p and q
proc illquad::tia::branch {p q re im} {
    foreach {row column sign} [list $p $p 1 $q $q 1 $p $q -1 $q $p -1] {
        stamp $row $column [expr {$sign*$re}] [expr {$sign*$im}]
    }
}

# a current gain*(v(control) - v(reference)) out of node p into node q
proc illquad::tia::transconductance {p q control reference gain} {
    foreach {row column sign} [list $p $control 1 $p $reference -1 $q $control -1 $q $reference 1] {
        stamp $row $column [expr {$sign*$gain}] 0.0
    }
}

# node voltages of the small-signal circuit at a frequency
#
# Nodes: the tail t, the mirror's diode a, the first stage's output g, the
# zero resistor's end cn, the output pfet's gate gp, W, Z, the node A of the
# load, and the load sources m1 and m2. With mode loop, the input device's
# gate is driven with 1 V and Z carries the gate's capacitance, as Tian's
# probe breaks it; with mode closed, the gate is Z and 1 A flows into Z.
# The control source's output conductance is left out, as it is far below
# the control device's.
proc illquad::tia::nodes {elements frequency mode} {
    variable pi
    dict with elements {}
    set omega [expr {2.0*$pi*$frequency}]
    set names {t a g cn gp W Z A m1 m2}
    set size [llength $names]
    set index 0
    foreach name $names {set at($name) $index; incr index}
    set ground -1
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {set y($row,$column) {0.0 0.0}}
        set j($row) {0.0 0.0}
    }

    # drive the input device's gate, or close it on Z
    if {$mode eq "loop"} {
        set j($at(a)) [list [expr {-$gm_pair}] 0.0]
        set j($at(t)) [list $gm_pair [expr {$omega*$cgs_pair}]]
        transconductance $at(a) $at(t) $ground $at(t) $gm_pair
        branch $at(Z) $ground 0.0 [expr {$omega*$cgs_pair}]
        branch $at(t) $ground 0.0 [expr {$omega*$cgs_pair}]
    } else {
        transconductance $at(a) $at(t) $at(Z) $at(t) $gm_pair
        branch $at(Z) $at(t) 0.0 [expr {$omega*$cgs_pair}]
        set j($at(Z)) {1.0 0.0}
    }

    # gate-drain capacitance of the input device, from the drive or from Z
    if {$mode eq "loop"} {
        set j($at(a)) [list [lindex $j($at(a)) 0] [expr {$omega*$cgd_pair}]]
        branch $at(a) $ground 0.0 [expr {$omega*$cgd_pair}]
        branch $at(Z) $ground 0.0 [expr {$omega*$cgd_pair}]
    } else {
        branch $at(Z) $at(a) 0.0 [expr {$omega*$cgd_pair}]
    }

    # rest of the first stage
    transconductance $at(a) $at(t) $ground $at(t) $gmbs_pair
    branch $at(a) $at(t) $gds_pair 0.0
    transconductance $at(g) $at(t) $ground $at(t) [expr {$gm_pair + $gmbs_pair}]
    branch $at(g) $at(t) $gds_output 0.0
    branch $at(t) $ground $gds_tail [expr {$omega*($cjd_tail + 2.0*$cjs_pair + $cgs_pair)}]

    # mirror load, each pfet from its degenerated source
    branch $at(m1) $ground $g_load 0.0
    branch $at(m2) $ground $g_load 0.0
    transconductance $at(m1) $at(a) $at(m1) $at(a) $gm_load
    branch $at(m1) $at(a) $gds_load 0.0
    transconductance $at(m2) $at(g) $at(m2) $at(a) $gm_load
    branch $at(m2) $at(g) $gds_load 0.0
    branch $at(a) $ground 0.0 [expr {$omega*(2.0*$cgg_load + $cjd_pair + $cjd_load)}]

    # control device from g to gp, its gate on the stack, and the output pfet's gate capacitors
    transconductance $at(gp) $at(g) $ground $at(g) [expr {$gm_ab + $gmbs_ab}]
    branch $at(gp) $at(g) $gds_ab 0.0
    branch $at(gp) $ground 0.0 [expr {$omega*($c_gate + $cgg_p)}]
    branch $at(g) $ground 0.0 [expr {$omega*($cjd_pair + $cjd_load + $cgg_n + $cgg_ab + $cgd_pair)}]
    branch $at(a) $at(g) 0.0 [expr {$omega*$cgd_load}]
    branch $at(g) $at(W) 0.0 [expr {$omega*$cgd_n}]
    branch $at(gp) $at(W) 0.0 [expr {$omega*$cgd_p}]

    # output devices, compensation, feedback and the load
    transconductance $at(W) $ground $at(g) $ground $gm_n
    transconductance $ground $at(W) $ground $at(gp) $gm_p
    branch $at(W) $ground [expr {$gds_n + $gds_p}] [expr {$omega*($cjd_n + $cjd_p + $c_load)}]
    branch $at(g) $at(cn) $g_zero 0.0
    branch $at(cn) $at(W) 0.0 [expr {$omega*$c_miller}]
    branch $at(W) $at(Z) $g_feedback [expr {$omega*$c_feedback}]
    branch $at(W) $at(A) 0.0 [expr {$omega*$c_node}]
    branch $at(A) $ground $g_node 0.0

    set matrix {}
    set vector {}
    for {set row 0} {$row < $size} {incr row} {
        set entries {}
        for {set column 0} {$column < $size} {incr column} {lappend entries $y($row,$column)}
        lappend matrix $entries
        lappend vector $j($row)
    }
    set solution [solve $matrix $vector]
    set result {}
    foreach name $names {dict set result $name [lindex $solution $at($name)]}
    return $result
}

source [file join $illquad::tia::root benches loop.tcl]

# the vdba block's sizes, read once
proc illquad::tia::vdba {} {
    variable vdba_params
    variable vdba_sizes
    if {![info exists vdba_sizes]} {
        set vdba_sizes [read_vdba $vdba_params]
    }
    return $vdba_sizes
}

# loop gain T at a corner, as points {frequency re im} from 1 kHz to 10 GHz, 20 a decade
proc illquad::tia::loop_points {elements} {
    set points {}
    for {set step 0} {$step <= 140} {incr step} {
        set frequency [expr {1e3*10**($step/20.0)}]
        lassign [dict get [nodes $elements $frequency loop] Z] re im
        lappend points [list $frequency [expr {-$re}] [expr {-$im}]]
    }
    return $points
}

# lag of Vw/Iz at a frequency, in degrees: the phase of -Vw for 1 A into Z
proc illquad::tia::lag {elements frequency} {
    variable pi
    lassign [dict get [nodes $elements $frequency closed] W] re im
    return [expr {atan2(-$im, -$re)*180.0/$pi}]
}

# figures of a sized stage at a corner, in the bench's environment unless another is given
proc illquad::tia::predict {sizes corner {environment {}}} {
    variable targets
    set vdd [dict get $targets vdd]
    if {$environment eq ""} {
        set environment [dict filter $targets key load_capacitance node_capacitance node_resistance]
    }
    set vdba [vdba]
    set elements [elements $sizes $corner $vdd $vdba $environment]
    physical $corner [dict create "tail current" [dict get $elements tail] \
        "quiescent current" [dict get $elements quiescent] "supply current" [dict get $elements supply]]
    set noise [noise_power $sizes [dict get $elements stage] $corner]
    if {[catch {loop::margin [loop_points $elements]} loop]} {
        illquad::refuse "the loop at $corner has no phase margin: [string map {"loop: " ""} $loop]"
    }
    return [dict create corner $corner idd_ua [expr {[dict get $elements supply]*1e6}] \
        noise_nv [expr {sqrt($noise)*1e9}] unity_mhz [expr {[dict get $loop unity_hz]/1e6}] \
        margin_deg [dict get $loop margin_deg] loop_dc_db [dict get $loop dc_db] \
        lag_deg [lag $elements 1.59e6] quiescent_ua [expr {[dict get $elements quiescent]*1e6}] \
        tail_ua [expr {[dict get $elements tail]*1e6}] gm_pair_us [expr {[dict get $elements gm_pair]*1e6}] \
        {*}[dict get $elements margins]]
}

# refuse a corner where a current is not a finite number above zero
proc illquad::tia::physical {corner currents} {
    dict for {name value} $currents {
        if {![illquad::vdba::finite $value] || $value <= 0} {
            illquad::refuse "the $name at $corner is [illquad::vdba::shown {%.4g A} $value]: the operating point is not physical"
        }
    }
}

# supply current at a corner: tail, the stack's source, the control sink and the output stage
proc illquad::tia::supply {sizes corner vdd vdba} {
    set stage [first_stage $sizes $corner $vdd $vdba]
    set narrow [narrow_currents $corner [dict get [bias $corner $vdba] reference] $vdba]
    set output [quiescent $sizes $corner $vdd $narrow]
    return [expr {[dict get $stage tail] + [dict get $narrow stack_source] + [dict get $narrow control_sink] + [dict get $output current]}]
}

# corner that draws the most supply current, and that current (uA)
proc illquad::tia::worst_supply {predictions} {
    if {[dict size $predictions] == 0} {
        error "illquad tia: no predictions to take the worst supply of"
    }
    set worst {}
    dict for {corner figures} $predictions {
        set current [dict get $figures idd_ua]
        if {![string is double -strict $current]} {
            error "illquad tia: supply at $corner is not a number: '$current'"
        }
        if {$worst eq "" || $current > [lindex $worst 1]} {
            set worst [list $corner $current]
        }
    }
    return $worst
}

# corner with the least phase margin, and that margin (deg)
proc illquad::tia::least_margin {predictions} {
    if {[dict size $predictions] == 0} {
        error "illquad tia: no predictions to take the least margin of"
    }
    set least {}
    dict for {corner figures} $predictions {
        set margin [dict get $figures margin_deg]
        if {![string is double -strict $margin]} {
            error "illquad tia: phase margin at $corner is not a number: '$margin'"
        }
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $corner $margin]
        }
    }
    return $least
}

# first stage for a count of tail units: the pair and the load sized at tt
proc illquad::tia::first_sizes {asked units vdba} {
    variable nfet
    variable pfet
    dict with asked {}
    set sizes [dict create tail_width [expr {$units*[dict get $vdba bias_diode_width]}] \
        tail_length [dict get $vdba bias_diode_length] tail_fingers $units \
        pair_width 100 pair_length $pair_length pair_fingers 5 \
        load_width 20 load_length $load_length load_fingers 1 load_units 1]
    set unit [dict get [bias tt $vdba] unit]
    set ntable [illquad::lut::table $nfet tt]
    set ptable [illquad::lut::table $pfet tt]
    for {set pass 0} {$pass < 4} {incr pass} {
        set stage [first_stage $sizes tt $vdd $vdba]
        set side [dict get $stage side]
        set vt [dict get $stage vt]
        set va [dict get $stage va]

        # pair from its gm/ID at its own Vds and Vsb, fingers of at most 20 um
        set density [illquad::lut::at_gm_id $ntable $pair_length $pair_gm_id \
            [illquad::vdba::grid [expr {$va - $vt}] 0.1 1.2] [illquad::vdba::grid $vt 0 0.6] id_w 20]
        set width [expr {max(8.0, round($side/$density))}]
        set fingers [expr {max(1, int(ceil($width/20.0)))}]
        dict set sizes pair_width [expr {int($width)}]
        dict set sizes pair_fingers $fingers

        # load from its gm/ID, its degeneration from the drop
        set vsg [dict get $stage load vgs]
        set density [illquad::lut::at_gm_id $ptable $load_length $load_gm_id [illquad::vdba::grid $vsg 0.1 1.2] 0 id_w 8]
        set width [expr {max(8.0, round($side/$density))}]
        set fingers [expr {max(1, int($width/8.0))}]
        dict set sizes load_width [expr {int($width)}]
        dict set sizes load_fingers $fingers
        dict set sizes load_units [expr {max(1, int(round($load_drop/($side*$unit))))}]
    }
    return $sizes
}

# size the stage for the asked targets
#
# The tail takes the fewest units whose noise meets the noise share at every
# 125 C corner. The output devices carry the peak current at their asked
# gm/ID, the replica sets the quiescent current that the supply budget leaves,
# Cf is the largest whose pole with R5 stays above its frequency, and the
# Miller capacitor the smallest that holds the phase margin at every corner,
# with the zero resistor that lets it be smallest.
proc illquad::tia::size {asked} {
    variable fixed
    variable hot_corners
    variable nfet
    variable pfet
    variable pi
    set vdba [vdba]
    dict with asked {}
    set corners [dict keys $illquad::vdba::corners]
    set started [clock milliseconds]

    # tail units from the noise share
    set budget [expr {$noise_share/$noise_transfer}]
    set sizes {}
    for {set units 2} {$units <= 40} {incr units} {
        set trial [first_sizes $asked $units $vdba]
        set worst 0.0
        foreach corner $hot_corners {
            set stage [first_stage $trial $corner $vdd $vdba]
            set worst [expr {max($worst, sqrt([noise_power $trial $stage $corner]))}]
        }
        if {$worst <= $budget} {
            set sizes $trial
            break
        }
    }
    if {$sizes eq ""} {
        illquad::refuse [format "no tail of up to 40 units meets the noise share of %.4g uVrms (%.3g nV/rtHz at 1 MHz) at 125 C: the noise comes to %.3g nV/rtHz with 40 units" \
            [expr {$noise_share*1e6}] [expr {$budget*1e9}] [expr {$worst*1e9}]]
    }

    progress $started "tail of [dict get $sizes tail_fingers] units"

    # output devices from the peak current into R5 of the lowest corner, the load and C4
    set least Inf
    foreach corner $corners {
        set least [expr {min($least, [dict get [bias $corner $vdba] unit])}]
    }
    set peak [expr {$swing*(1.0/([dict get $vdba r5_units]*$least) + 2.0*$pi*$swing_frequency*($load_capacitance + $node_capacitance))}]
    set vcm [expr {$vdd/2.0}]
    set ntable [illquad::lut::table $nfet tt]
    set ptable [illquad::lut::table $pfet tt]
    set density [illquad::lut::at_gm_id $ntable $out_n_length $out_n_gm_id [expr {$vcm - $swing}] 0 id_w 8]
    set fingers [expr {max(1, int(round($peak/$density/8.0)))}]
    dict set sizes out_n_width [expr {8*$fingers}]
    dict set sizes out_n_fingers $fingers
    dict set sizes out_n_length $out_n_length
    dict set sizes out_p_length $out_p_length
    set density [illquad::lut::at_gm_id $ptable $out_p_length $out_p_gm_id [expr {$vcm - $swing}] 0 id_w 20]
    set width [expr {max(8, round($peak/$density))}]
    dict set sizes out_p_width [expr {int($width)}]
    dict set sizes out_p_fingers [expr {max(1, int(ceil($width/20.0)))}]
    set sizes [dict merge $fixed $sizes]

    # control device and replica of the output nfet from the supply budget
    #
    # The quiescent current grows with the control device's fingers and falls
    # with the replica's width, so the fewest fingers are taken whose
    # narrowest replica, in steps of 0.1 um from 8 um up, is within the
    # budget at every corner.
    dict set sizes stack_lower_width 8
    for {set fingers 1} {$fingers <= 4} {incr fingers} {
        dict set sizes control_fingers $fingers
        if {[supply_over $sizes $corners $vdd $vdba $supply_budget] ne ""} break
    }
    if {$fingers > 4} {
        dict set sizes control_fingers 4
    }
    set over [supply_over $sizes $corners $vdd $vdba $supply_budget]
    if {$over ne ""} {
        set low 8.0
        set high 400.0
        dict set sizes stack_lower_width $high
        set over [supply_over $sizes $corners $vdd $vdba $supply_budget]
        if {$over ne ""} {
            lassign $over corner current
            illquad::refuse [format "the first stage and the output stage draw %.1f uA at %s even with the least quiescent current, over the supply budget of %.1f uA" \
                [expr {$current*1e6}] $corner [expr {$supply_budget*1e6}]]
        }
        while {$high - $low > 0.1} {
            set middle [expr {($low + $high)/2.0}]
            dict set sizes stack_lower_width $middle
            if {[supply_over $sizes $corners $vdd $vdba $supply_budget] eq ""} {set high $middle} else {set low $middle}
        }
        dict set sizes stack_lower_width [expr {ceil($high*10.0 - 1e-9)/10.0}]
    }

    progress $started "quiescent current from [dict get $sizes control_fingers] control fingers and a replica of [dict get $sizes stack_lower_width] um"

    # feedback capacitor from the pole of R5 and Cf at the corner where it is lowest
    set side 1
    for {set trial 1} {$trial <= 60} {incr trial} {
        set lowest Inf
        foreach corner $corners {
            set r5 [expr {[dict get $vdba r5_units]*[dict get [bias $corner $vdba] unit]}]
            set lowest [expr {min($lowest, 1.0/(2.0*$pi*$r5*[mim $trial $corner]))}]
        }
        if {$lowest < $feedback_pole} break
        set side $trial
    }
    dict set sizes feedback_side $side

    # Miller capacitor and zero resistor from the phase margin
    set environment [dict create load_capacitance $load_capacitance node_capacitance $node_capacitance node_resistance $node_resistance]
    foreach corner $corners {
        dict set sizes miller_side 20
        dict set sizes zero_units 1
        set base($corner) [elements $sizes $corner $vdd $vdba $environment]
    }
    set best {}
    for {set units 1} {$units <= 12} {incr units} {
        set low 3
        set high 60
        if {[margin_at base $corners $sizes $high $units] < $phase_margin} continue
        while {$high - $low > 1} {
            set middle [expr {($low + $high)/2}]
            if {[margin_at base $corners $sizes $middle $units] >= $phase_margin} {set high $middle} else {set low $middle}
        }
        if {$best eq "" || $high < [lindex $best 0]} {
            set best [list $high $units]
        }
    }
    if {$best eq ""} {
        illquad::refuse [format "no Miller capacitor up to 60 um a side and zero resistor up to 12 units holds a phase margin of %g deg at every corner" $phase_margin]
    }
    lassign $best side units
    dict set sizes miller_side $side
    dict set sizes zero_units $units
    progress $started "Miller capacitor of $side um a side, zero resistor of $units units"
    return $sizes
}

# print a line of progress with the time since a start
proc illquad::tia::progress {started text} {
    puts [format "tia: %s, %.1f s" $text [expr {([clock milliseconds] - $started)/1000.0}]]
    flush stdout
}

# corner and current where the supply is over a budget, or nothing
proc illquad::tia::supply_over {sizes corners vdd vdba budget} {
    foreach corner $corners {
        set current [supply $sizes $corner $vdd $vdba]
        if {![illquad::vdba::finite $current] || $current > $budget} {
            return [list $corner $current]
        }
    }
    return {}
}

# least phase margin over the corners for a Miller side and zero units, from elements held by the caller
proc illquad::tia::margin_at {name corners sizes side units} {
    upvar 1 $name base
    set least Inf
    foreach corner $corners {
        set unit [dict get [bias $corner [vdba]] unit]
        set elements [dict replace $base($corner) c_miller [mim $side $corner] g_zero [expr {1.0/($units*$unit)}]]
        if {[catch {loop::margin [loop_points $elements]} loop]} {
            return -Inf
        }
        set least [expr {min($least, [dict get $loop margin_deg])}]
    }
    return $least
}

# refuse a corner whose figures leave the design's own targets
proc illquad::tia::judge {corner figures asked} {
    variable hot_corners
    variable margin_devices
    dict for {device name} $margin_devices {
        set margin [dict get $figures margin_${device}_mv]
        if {![illquad::vdba::finite $margin] || $margin < 0} {
            illquad::refuse "$name, leaves saturation at $corner: Vds - Vdsat comes to [illquad::vdba::shown {%.1f mV} $margin]"
        }
    }
    set margin [dict get $figures margin_deg]
    if {![illquad::vdba::finite $margin] || $margin < [dict get $asked phase_margin]} {
        illquad::refuse "the loop's phase margin at $corner is [illquad::vdba::shown {%.1f deg} $margin], under the [dict get $asked phase_margin] deg asked"
    }
    set budget [expr {[dict get $asked noise_share]/[dict get $asked noise_transfer]*1e9}]
    set noise [dict get $figures noise_nv]
    if {$corner in $hot_corners && (![illquad::vdba::finite $noise] || $noise > $budget)} {
        illquad::refuse [format "the noise at %s is %s, over the %.3g nV/rtHz of the noise share" $corner [illquad::vdba::shown {%.3g nV/rtHz} $noise] $budget]
    }
}

# size and predict at every corner, with a line of progress each
proc illquad::tia::design {asked} {
    set started [clock milliseconds]
    set sizes [size $asked]
    set environment [dict filter $asked key load_capacitance node_capacitance node_resistance]
    set predictions {}
    set count 0
    set corners [dict keys $illquad::vdba::corners]
    foreach corner $corners {
        set figures [predict $sizes $corner $environment]
        judge $corner $figures $asked
        dict set predictions $corner $figures
        puts [format "tia: %s done, %d of %d, %.1f s" $corner [incr count] [llength $corners] \
            [expr {([clock milliseconds] - $started)/1000.0}]]
        flush stdout
    }
    lassign [worst_supply $predictions] corner current
    if {$current*1e-6 > [dict get $asked supply_budget]} {
        illquad::refuse [format "the stage draws %.1f uA at %s, over the supply budget of %.1f uA" \
            $current $corner [expr {[dict get $asked supply_budget]*1e6}]]
    }
    return [list $sizes $predictions]
}

# params file of a sized stage, in the order the cell reads
proc illquad::tia::params_text {sizes command} {
    set groups {
        "first stage" {tail_width tail_length tail_fingers pair_width pair_length pair_fingers
            load_width load_length load_fingers load_units}
        "class AB control and its bias" {control_width control_fingers control_length control_source_width
            control_source_length control_sink_width control_sink_length stack_source_width
            stack_source_length stack_upper_fingers stack_lower_width}
        "output stage" {out_n_width out_n_length out_n_fingers out_p_width out_p_length out_p_fingers}
        "compensation and feedback" {miller_side zero_units gate_cap_side feedback_side}
    }
    set lines [list "# generated by illquad from its gm/ID tables: $command" "# TIA device sizes (um)"]
    foreach {title names} $groups {
        lappend lines "" "# $title"
        foreach name $names {
            if {![dict exists $sizes $name]} {
                error "illquad tia: the sizing gave no $name"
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
proc illquad::tia::read_targets {arguments extra} {
    variable targets
    variable options
    set given [illquad::read_options $arguments [concat [lmap {option key} $options {set _ $option.arg}] $extra] {}]
    set asked $targets
    foreach {option key} $options {
        if {![dict exists $given $option]} continue
        set value [illquad::units::value [dict get $given $option] --$option]
        if {$value <= 0} {
            illquad::refuse "--$option must be above zero, got [dict get $given $option]"
        }
        dict set asked $key $value
    }
    if {[dict get $asked phase_margin] >= 90} {
        illquad::refuse "--phase-margin must be under 90 deg, got [dict get $given phase-margin]"
    }
    set length [dict get $asked pair_length]
    if {$length < 0.15} {
        illquad::refuse "pair_length $length um is below the kit's least length of 0.15 um"
    }
    set match [lsearch -real -exact $illquad::lut::sweep::lengths $length]
    if {$match < 0} {
        illquad::refuse "pair_length $length um is not a length of the tables ([join $illquad::lut::sweep::lengths {, }] um)"
    }
    dict set asked pair_length [lindex $illquad::lut::sweep::lengths $match]
    return [list $asked $given]
}

# report of sizes and predictions
proc illquad::tia::report {asked sizes predictions} {
    set tt [dict get $predictions tt]
    set lines [list [format "illquad tia: at tt %.1f uA, %.3g nV/rtHz, phase margin %.1f deg, lag %.2f deg at 1.59 MHz; noise share %.4g uVrms at 125 C" \
        [dict get $tt idd_ua] [dict get $tt noise_nv] [dict get $tt margin_deg] [dict get $tt lag_deg] \
        [expr {[dict get $asked noise_share]*1e6}]] ""]
    foreach name {tail_fingers pair_width pair_length pair_fingers load_width load_fingers load_units
            out_n_width out_n_length out_n_fingers out_p_width out_p_length out_p_fingers control_fingers stack_lower_width
            miller_side zero_units feedback_side} {
        lappend lines [format "%-24s %s" $name [dict get $sizes $name]]
    }
    lappend lines "" [format "| %-8s | %8s | %9s | %9s | %8s | %8s | %8s |" corner "IDD uA" "noise nV" "unity MHz" "PM deg" "lag deg" "Iq uA"]
    lappend lines "|----------|----------|-----------|-----------|----------|----------|----------|"
    dict for {corner figures} $predictions {
        dict with figures {}
        lappend lines [format "| %-8s | %8.2f | %9.2f | %9.2f | %8.2f | %8.3f | %8.2f |" \
            $corner $idd_ua $noise_nv $unity_mhz $margin_deg $lag_deg $quiescent_ua]
    }
    return [join $lines \n]
}

# illquad tia: size the stage, write its params file and print the predictions
proc illquad::tia::run {arguments} {
    variable root
    lassign [read_targets $arguments {out.arg}] asked given
    set out [expr {[dict exists $given out] ? [dict get $given out] : [file join $root xschem tia.params]}]
    if {![file isdirectory [file dirname $out]]} {
        illquad::refuse "--out folder [file dirname $out] does not exist"
    }
    lassign [design $asked] sizes predictions
    set command [join [concat bin/illquad tia [lmap {option value} $given {
        if {$option eq "out"} continue
        list --$option $value
    }]]]
    illquad::write_whole $out [params_text $sizes $command]
    puts [report $asked $sizes $predictions]
    puts "\nwrote $out"
}
