# Supply and noise shares of the low-pass block

source [file join [file dirname [file normalize [info script]]] compare.tcl]

namespace eval lp_shares {
    # parts of the deck, each split into groups of instance paths
    #
    # A group named like its part is the whole part. The copy of the top level
    # is a part of the deck too, so that each of its devices is accounted for.
    variable parts {
        vdba {
            pair {xdut.xdut.xgm.xm1a xdut.xdut.xgm.xm1b xdut.xdut.xgm.xm2a xdut.xdut.xgm.xm2b xdut.xdut.xgm.xmd*}
            degeneration {xdut.xdut.xgm.xrdp* xdut.xdut.xgm.xrdn*}
            mirror {xdut.xdut.xgm.xmp* xdut.xdut.xgm.xrmp* xdut.xdut.xgm.xrmn*}
            tail_filter {xdut.xdut.xgm.xrf* xdut.xdut.xgm.xcf}
            rest {xdut.xdut.xgm.xmk xdut.xdut.xgm.xmf xdut.xdut.xgm.xmfs}
            reference {xdut.xdut.xref.*}
        }
        tia {
            r5 {xdut.xtia.xr5*}
            rest {xdut.xtia.xm* xdut.xtia.xrla* xdut.xtia.xrlb* xdut.xtia.xrz*}
        }
        r1 {
            r1 {xdut.xr1_*}
        }
        r2 {
            r2 {xdut.xr2_*}
        }
        level_shift {
            source {xdut.xls.xms xdut.xls.xrs*}
            sink {xdut.xls.xmk xdut.xls.xrk*}
            generator {xdut.xls.xrdt* xdut.xls.xrdb* xdut.xls.xmt xdut.xls.xm[1-4] xdut.xls.xcc
                xdut.xls.xmp xdut.xls.xrp* xdut.xls.xmn xdut.xls.xrx*}
            gate_filter {xdut.xls.xrf* xdut.xls.xcf}
        }
        vn_ref {
            replica {xdut.xrep.xmr xdut.xrep.xrd* xdut.xrep.xrr*}
            filter {xdut.xrep.xrf* xdut.xrep.xcn}
        }
        copy {
            copy {xparts.*}
        }
    }

    # parts that must add nothing at VOUT, in percent of the noise power
    #
    # The copy shares only ideal sources with the block, so noise of it at VOUT
    # means that it is wired into the block.
    variable silent_parts {copy}
    variable silent_limit_pct 0.001

    # supplies of the copy's parts, whose sum must match the block's own
    variable supply_parts {vdba tia level_shift vn_ref}
    variable supply_tolerance_pct 0.1

    # root sum of squares of the groups against onoise_total
    variable noise_tolerance_pct 0.5
}

# figures of a file of 'name = number' lines, each once
proc lp_shares::read_figures {path} {
    if {![file exists $path]} {error "lp_shares: no file $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([A-Za-z0-9_.]+) = (\S+)\s*$} $line -> name value]} {
            error "lp_shares: unreadable line in $path: '$line'"
        }
        if {[dict exists $figures $name]} {error "lp_shares: $name is written twice in $path"}
        dict set figures $name [compare::number $value "$name in $path"]
    }
    if {![dict size $figures]} {error "lp_shares: $path holds no figure"}
    return $figures
}

# supply of each part, their sum, and its difference from the block's own
proc lp_shares::supply {path} {
    variable supply_parts
    variable supply_tolerance_pct
    set figures [lp_shares::read_figures $path]
    set names [concat idd_ua [lmap part $supply_parts {set part idd_${part}_ua}]]
    foreach name $names {
        if {![dict exists $figures $name]} {error "lp_shares: no $name in $path"}
        if {[dict get $figures $name] <= 0.0} {error "lp_shares: $name in $path is not positive"}
    }
    set block [dict get $figures idd_ua]
    set result [dict create idd_ua $block]
    set total 0.0
    foreach part $supply_parts {
        set current [dict get $figures idd_${part}_ua]
        dict set result idd_${part}_ua $current
        set total [expr {$total + $current}]
    }
    dict set result idd_total_ua $total
    set error_pct [expr {100.0*($total - $block)/$block}]
    dict set result idd_copy_error_pct $error_pct
    if {abs($error_pct) > $supply_tolerance_pct} {
        dict set result problem [format "lp_shares: the parts draw %.3f uA, %+.3f%% from the block's %.3f uA,\
            more than %g%%, so the copy in the deck no longer matches biquad_lp" \
            $total $error_pct $block $supply_tolerance_pct]
    }
    return $result
}

# output noise power of each device and onoise_total, from noise2's 'print all'
#
# A MOS device's total and each resistor's body and head are read. Their own
# parts (thermal, 1/f, id, ...) are already in those, and the input-referred
# vectors are skipped. Any other line fails.
proc lp_shares::device_noise {path} {
    if {![file exists $path]} {error "lp_shares: no file $path"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    set total ""
    set devices [dict create]
    set pieces [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            error "lp_shares: unreadable line in $path: '$line'"
        }
        compare::number $value "$name in $path"
        if {$value < 0.0} {error "lp_shares: $name in $path is negative"}
        if {[string match inoise_total* $name]} continue
        if {$name eq "onoise_total"} {
            if {$total ne ""} {error "lp_shares: onoise_total is written twice in $path"}
            set total $value
        } elseif {[regexp {^onoise_total\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> device]} {
            if {[dict exists $devices $device]} {error "lp_shares: $device is written twice in $path"}
            dict set devices $device [expr {$value*$value}]
        } elseif {[regexp {^onoise_total\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+\.[a-z0-9]+$} $name]} {
            continue
        } elseif {[regexp {^onoise_total_r\.(.+)\.x0\.(rbody|rhead)$} $name -> device piece]} {
            if {[dict exists $pieces $device $piece]} {error "lp_shares: $name is written twice in $path"}
            dict set pieces $device $piece [expr {$value*$value}]
        } elseif {[regexp {^onoise_total_r\.(.+)\.x0\.(rbody|rhead)_(thermal|1overf)$} $name]} {
            continue
        } else {
            error "lp_shares: unknown noise source in $path: '$line'"
        }
    }
    dict for {device both} $pieces {
        if {[dict exists $devices $device]} {error "lp_shares: $device is both a MOS device and a resistor in $path"}
        if {[dict size $both] != 2} {error "lp_shares: resistor $device in $path lacks its body or its head"}
        dict set devices $device [expr {[dict get $both rbody] + [dict get $both rhead]}]
    }
    if {$total eq ""} {error "lp_shares: no onoise_total in $path"}
    if {$total <= 0.0} {error "lp_shares: onoise_total in $path is not positive"}
    if {![dict size $devices]} {error "lp_shares: $path names no device"}
    return [list $total $devices]
}

# noise power of each group, every device in exactly one group
#
# A pattern that matches no device fails too, so that a renamed device is
# never read as a group of 0 V.
proc lp_shares::group_noise {devices parts} {
    set owner [dict create]
    set groups [dict create]
    dict for {part split} $parts {
        dict for {group patterns} $split {
            set key [list $part $group]
            dict set groups $key 0.0
            foreach pattern $patterns {
                set found 0
                dict for {device power} $devices {
                    if {![string match -nocase $pattern $device]} continue
                    incr found
                    if {[dict exists $owner $device]} {
                        if {[dict get $owner $device] eq $key} continue
                        error "lp_shares: $device is in both [join [dict get $owner $device] /] and [join $key /]"
                    }
                    dict set owner $device $key
                    dict set groups $key [expr {[dict get $groups $key] + $power}]
                }
                if {!$found} {error "lp_shares: no device $pattern of group [join $key /]"}
            }
        }
    }
    dict for {device power} $devices {
        if {![dict exists $owner $device]} {error "lp_shares: device $device is in no group"}
    }
    return $groups
}

# names and values, greatest value first
proc lp_shares::ranked {values} {
    set rows {}
    dict for {name value} $values {lappend rows [list $name $value]}
    return [lsort -real -decreasing -index 1 $rows]
}

# noise of each part and group in uVrms, with its share of the power
proc lp_shares::noise {path parts} {
    variable silent_parts
    variable silent_limit_pct
    variable noise_tolerance_pct
    lassign [lp_shares::device_noise $path] total devices
    set groups [lp_shares::group_noise $devices $parts]

    # add up each part and the whole
    set part_power [dict create]
    set sum 0.0
    dict for {key power} $groups {
        lassign $key part group
        if {![dict exists $part_power $part]} {dict set part_power $part 0.0}
        dict set part_power $part [expr {[dict get $part_power $part] + $power}]
        set sum [expr {$sum + $power}]
    }
    set rss [expr {sqrt($sum)}]
    set difference_pct [expr {100.0*($rss - $total)/$total}]
    if {abs($difference_pct) > $noise_tolerance_pct} {
        error [format "lp_shares: the groups add up to %.4g V, %+.3f%% from onoise_total %.4g V, more than %g%%" \
            $rss $difference_pct $total $noise_tolerance_pct]
    }

    # refuse noise from a part that is not connected to VOUT
    set power_total [expr {$total*$total}]
    foreach part $silent_parts {
        if {![dict exists $part_power $part]} continue
        set share [expr {100.0*[dict get $part_power $part]/$power_total}]
        if {$share > $silent_limit_pct} {
            error [format "lp_shares: part %s adds %.4g%% of the noise power at VOUT, more than %g%%" \
                $part $share $silent_limit_pct]
        }
    }

    # rank the parts, and the groups of each part that is split
    set part_rows [lmap row [lp_shares::ranked $part_power] {
        lassign $row part power
        list $part [expr {1e6*sqrt($power)}] [expr {100.0*$power/$power_total}]
    }]
    set split_groups [dict create]
    dict for {key power} $groups {
        lassign $key part group
        if {$group ne $part} {dict set split_groups ${part}_$group $power}
    }
    set group_rows [lmap row [lp_shares::ranked $split_groups] {
        lassign $row name power
        list $name [expr {1e6*sqrt($power)}] [expr {100.0*$power/$power_total}]
    }]
    return [dict create noise_uvrms [expr {1e6*$total}] groups_uvrms [expr {1e6*$rss}] \
        parts $part_rows groups $group_rows]
}

# print the supply, then the noise, greatest part and group first
proc lp_shares::main {arguments} {
    variable parts
    variable supply_parts
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/lp_shares.tcl SUPPLY_FILE NOISE_FILE"
    }
    lassign $arguments supply_path noise_path
    set supply [lp_shares::supply $supply_path]
    foreach name [concat idd_ua [lmap part $supply_parts {set part idd_${part}_ua}] idd_total_ua] {
        puts [format "%s = %.4f" $name [dict get $supply $name]]
    }
    puts [format "idd_copy_error_pct = %.4f" [dict get $supply idd_copy_error_pct]]
    if {[dict exists $supply problem]} {error [dict get $supply problem]}

    set noise [lp_shares::noise $noise_path $parts]
    puts [format "noise_uvrms = %.3f" [dict get $noise noise_uvrms]]
    puts [format "noise_groups_uvrms = %.3f" [dict get $noise groups_uvrms]]
    foreach row [concat [dict get $noise parts] [dict get $noise groups]] {
        lassign $row name uvrms share
        puts [format "noise_%s_uvrms = %.3f" $name $uvrms]
        puts [format "share_%s_pct = %.3f" $name $share]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {lp_shares::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
