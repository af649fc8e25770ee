# Noise model of the vdba transconductor

namespace eval noise_model {
    variable boltzmann 1.380649e-23
    variable groups {
        pair {xgm_xm1a xgm_xm1b xgm_xm2a xgm_xm2b}
        degeneration {xgm_xrdp* xgm_xrdn*}
        mirror_resistors {xgm_xrmp* xgm_xrmn*}
        mirror_devices {xgm_xmp1 xgm_xmp2}
    }
    variable checked {pair mirror_resistors}
}

# read 'name = number' lines, refusing anything else that looks like a figure
proc noise_model::read_figures {path} {
    if {![file exists $path]} {
        error "noise model: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(Error|ERROR|Fatal)} $line]} {
            error "noise model: $path: $line"
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} continue
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "noise model: $path: $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc noise_model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "noise model: no figure $name"
    }
    return [dict get $figures $name]
}

# sum the shares of a group's devices, in percent
proc noise_model::group_share {shares patterns} {
    set sum 0.0
    set found 0
    dict for {name value} $shares {
        if {![string match share_* $name] || $name eq "share_sum"} continue
        foreach pattern $patterns {
            if {[string match share_$pattern $name]} {
                set sum [expr {$sum + $value}]
                incr found
                break
            }
        }
    }
    if {!$found} {
        error "noise model: no share of [join $patterns {, }]"
    }
    return $sum
}

# input-referred power of each group, V^2/Hz
#
# Pair: four devices of drain noise gamma*4kT*gm, referred through the
# side's gm. Degeneration: each half 4kT*R in series with a source, raised
# by (1 + gmbs/gm). Mirror resistors: each 4kT/R at the pfet's source,
# passed to z by x/(1 + x) with x = gm*R, referred through Gm. Mirror
# devices: each gamma*4kT*gm at the drain, divided by (1 + x)^2.
proc noise_model::powers {op gamma_pair gamma_mirror kelvin} {
    variable boltzmann
    set four_kt [expr {4.0*$boltzmann*$kelvin}]
    set side_current [expr {[figure $op id_side_ua]*1e-6}]
    set gm_side [expr {[figure $op gm_side_us]*1e-6}]
    set gmbs_side [expr {[figure $op gmbs_side_us]*1e-6}]
    set half [expr {[figure $op degeneration_drop_v]/$side_current}]
    set gm [expr {[figure $op gm_us]*1e-6}]
    set mirror_resistance [expr {[figure $op mirror_drop_v]/([figure $op id_mirror_ua]*1e-6)}]
    set gm_mirror [expr {[figure $op gm_mirror_us]*1e-6}]
    set x [expr {$gm_mirror*$mirror_resistance}]
    foreach {name value} [list id_side_ua $side_current gm_side_us $gm_side \
            gm_us $gm mirror_resistance $mirror_resistance gm_mirror_us $gm_mirror] {
        if {$value <= 0.0} {error "noise model: $name is not positive"}
    }
    return [dict create \
        pair [expr {2.0*$gamma_pair*$four_kt/$gm_side}] \
        degeneration [expr {2.0*$four_kt*$half*(1.0 + $gmbs_side/$gm_side)**2}] \
        mirror_resistors [expr {2.0*$four_kt/$mirror_resistance*($x/(1.0 + $x))**2/$gm**2}] \
        mirror_devices [expr {2.0*$gamma_mirror*$four_kt*$gm_mirror/(1.0 + $x)**2/$gm**2}]]
}

# predicted and measured share of each group, and the groups out of tolerance
proc noise_model::compare {op shares gamma_pair gamma_mirror kelvin tolerance} {
    variable groups
    variable checked
    set total [expr {([figure $op noise_nv]*1e-9)**2}]
    if {$total <= 0.0} {error "noise model: noise_nv is not positive"}
    set powers [powers $op $gamma_pair $gamma_mirror $kelvin]
    set rows {}
    set misses {}
    foreach {group patterns} $groups {
        set measured [group_share $shares $patterns]
        set predicted [expr {100.0*[dict get $powers $group]/$total}]
        set difference [expr {$measured > 0 ? ($predicted - $measured)/$measured : Inf}]
        lappend rows [list $group $predicted $measured $difference]
        if {$group in $checked && !(abs($difference) <= $tolerance)} {
            lappend misses $group
        }
    }
    return [list $rows $misses]
}

# drain noise of one pair device at its own bias, over 4kT*gm at 1 MHz
#
# The device is a copy of the netlist's XM1A line, with its gate, drain and
# body held at the voltages that the shares bench printed, source at 0 V.
proc noise_model::device_gamma {folder header netlist instance op kelvin} {
    variable boltzmann
    if {![file exists $netlist]} {error "noise model: no netlist $netlist"}
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]
    if {![regexp -nocase -line "^${instance}\\s+\\S+\\s+\\S+\\s+\\S+\\s+\\S+\\s+(sky130_fd_pr__nfet_01v8\\s.*)\$" $text -> device]} {
        error "noise model: no nfet $instance in $netlist"
    }
    file mkdir $folder
    set deck [file join $folder device.sp]
    set channel [open $deck w]
    puts $channel "* Noise of one pair device"
    puts $channel $header
    puts $channel "vg gate 0 dc [figure $op pair_vgs_v] ac 1"
    puts $channel "vd drain 0 dc [figure $op pair_vds_v]"
    puts $channel "vb body 0 dc [figure $op pair_vbs_v]"
    puts $channel "vsense drain inner 0"
    puts $channel "xprobe inner gate 0 body $device"
    puts $channel "hsense out 0 vsense 1"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "let gm_device = @m.xprobe.msky130_fd_pr__nfet_01v8\[gm\]"
    puts $channel "echo \"gm_device = \$&gm_device\""
    puts $channel "noise v(out) vg lin 1 1e6 1e6"
    puts $channel "let drain_noise = onoise_spectrum"
    puts $channel "echo \"drain_noise = \$&drain_noise\""
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    if {[catch {exec sh -c "cd '$folder' && ngspice -b device.sp > device.log 2>&1"} problem]} {
        error "noise model: ngspice failed on $deck: $problem"
    }
    set figures [read_figures [file join $folder device.log]]
    set gm [figure $figures gm_device]
    set noise [figure $figures drain_noise]
    if {$gm <= 0.0 || $noise <= 0.0} {error "noise model: the probe device gave gm $gm and noise $noise"}
    return [expr {$noise**2/(4.0*$boltzmann*$kelvin*$gm)}]
}

# tt header of the kit's combined models
proc noise_model::tt_header {celsius} {
    set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file {
        continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice
        continuous/models_resistors.spice continuous/models_capacitors.spice
        corners/tt.spice corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice
    } {
        lappend lines ".include $kit/$file"
    }
    lappend lines ".temp $celsius"
    return [join $lines \n]
}

# print the model against a shares run at tt
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/noise_model.tcl RUN_LOG POST_LOG NETLIST"
        exit 2
    }
    lassign $argv run_log post_log netlist
    if {[catch {
        set op [noise_model::read_figures $run_log]
        set shares [noise_model::read_figures $post_log]
        set kelvin 300.15
        set folder [file join [file dirname $run_log] noise_model]
        set gamma [noise_model::device_gamma $folder [noise_model::tt_header 27] $netlist XM1A $op $kelvin]
        lassign [noise_model::compare $op $shares $gamma 1.0 $kelvin 0.25] rows misses
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "noise model: pair device drain noise over 4kT*gm at 1 MHz = %.3f" $gamma]
    puts [format "%-18s %10s %10s %10s" group predicted .noise difference]
    foreach row $rows {
        lassign $row group predicted measured difference
        puts [format "%-18s %9.2f%% %9.2f%% %+9.1f%%" $group $predicted $measured [expr {100*$difference}]]
    }
    if {[llength $misses]} {
        puts "noise model: FAIL, out of 25 %: [join $misses {, }]"
        exit 1
    }
    puts "noise model: PASS, pair and mirror resistors within 25 %"
}
