# illquad gm/ID sweep decks

namespace eval illquad::lut::sweep {
    variable kit sky130A
    variable devices {nfet_01v8 pfet_01v8}
    variable corners {
        tt {tt 27} tt_cold {tt -40} tt_hot {tt 125}
        ss_cold {ss -40} ss_hot {ss 125} ff_cold {ff -40} ff_hot {ff 125}
    }
    variable lengths {0.15 0.5 1 1.5 2 4}
    variable widths {8 20}
    variable vgs_step 0.01
    variable vgs_points 181
    variable drain_voltages {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.9 1.2}
    variable bulk_voltages {0 0.1 0.2 0.3 0.45 0.6}
    variable frequency 1e6
    variable columns {w l vgs vds vsb id_w gm_id gds_id gmbs_gm cgg_w cjd_w vth vdsat thermal flicker_w}
    variable units {um um V V V A/um 1/V 1/V 1 F/um F/um V V 1 A^2/Hz/um}
    variable white_sources {id rd rs rg igs igd igb rbps rbpd rbpb rbsb rbdb}
    variable boltzmann 1.380649e-23

    # edges of the kit's model bins in L (um), the same for nfet_01v8 and pfet_01v8
    variable length_bins {0.15 0.18 0.25 0.5 1 2 4 8}
}

# model includes of one process and passive corner, as the kit's own section of that process lists them
proc illquad::lut::sweep::models {process celsius {res typical} {cap typical}} {
    variable kit
    set combined [file join $::env(PDK_ROOT) $kit libs.tech combined]
    set res_parameters [expr {$res eq "typical" ? "nom" : $res}]
    set cap_parameters [expr {$cap eq "typical" ? "nom" : $cap}]
    set rescap [expr {$res eq "typical" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [list \
            continuous/parameters_fet_$process.spice continuous/parameters_res_$res_parameters.spice \
            continuous/parameters_cap_$cap_parameters.spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice \
            corners/$process.spice corners/$process/specialized_cells.spice \
            rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        set path [file join $combined $file]
        if {![file exists $path]} {
            return -code error -errorcode {ILLQUAD RUN} "the kit has no $path"
        }
        lappend lines ".include $path"
    }
    lappend lines ".temp $celsius"
    return [join $lines \n]
}

# deck of one device, corner, length and finger width: every Vgs, Vds and Vsb of the grid
#
# The source is at 0 V; the pfet's voltages are the nfet's mirrored. One
# .noise run a point gives both the operating point (the instance keeps it)
# and the drain noise current, read through a 0 V sense source and a unity
# CCVS. Thermal and flicker are split by noise generator: the BSIM4 instance
# reports its 1overf generator apart from the white ones (channel, series and
# body resistors, gate current), so thermal is the sum of the white
# generators' powers and flicker the 1overf power, each at 1 MHz. Each row's
# generators must add up to the total PSD, and the lookup's test splits a
# direct run's total PSD by its fall from 1 MHz to 100 MHz and compares.
# The drain and source diffusions are those that the project's schematics
# give a one-finger device, so that the drain junction's capacitance (capbd)
# and every other column hold for the drawn device.
proc illquad::lut::sweep::deck {device corner length width} {
    variable corners
    variable vgs_step
    variable vgs_points
    variable drain_voltages
    variable bulk_voltages
    variable frequency
    variable white_sources
    lassign [dict get $corners $corner] process celsius
    set model sky130_fd_pr__$device
    set instance m.xm.m$model
    if {$device eq "pfet_01v8"} {
        lassign {- - ""} gate_sign drain_sign bulk_sign
    } else {
        lassign {"" "" -} gate_sign drain_sign bulk_sign
    }
    # print each point's figures in the order that rows reads them
    set figures [lmap name {id gm gds gmbs cgg capbd vth vdsat} {string cat "\$&@$instance\[$name\]"}]
    lappend figures "\$&onoise_spectrum" "\$&onoise.$instance.1overf"
    foreach source $white_sources {
        lappend figures "\$&onoise.$instance.$source"
    }
    set lines [list "* gm/ID sweep of $model at $corner, L $length um, W $width um" [models $process $celsius]]
    lappend lines \
        "vg gate 0 dc 0 ac 1" "vd drain 0 dc 0" "vb body 0 dc 0" "vsense drain inner 0" \
        "xm inner gate 0 body $model L=$length W=$width nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'" \
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1" \
        "hsense out 0 vsense 1" \
        ".control" \
        "* one thread a run, since make tables runs the runs side by side" \
        "set num_threads=1" \
        "foreach vds $drain_voltages" \
        "  foreach vsb $bulk_voltages" \
        "    alter vd dc = ${drain_sign}\$vds" \
        "    alter vb dc = ${bulk_sign}\$vsb" \
        "    let index = 0" \
        "    while index < $vgs_points" \
        "      let vgate = ${gate_sign}index*$vgs_step" \
        "      alter vg dc = \$&vgate" \
        "      noise v(out) vg lin 1 $frequency $frequency 1" \
        "      echo \"row \$vds \$vsb \$&index [join $figures { }]\"" \
        "      destroy all" \
        "      let index = index + 1" \
        "    end" \
        "  end" \
        "end" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# table rows of one run's log, checking that every point is there once
#
# Each row's white and flicker powers must add up to the total PSD, so that a
# generator the deck does not list shows as a failed run.
proc illquad::lut::sweep::rows {log device corner length width} {
    variable corners
    variable vgs_step
    variable vgs_points
    variable drain_voltages
    variable bulk_voltages
    variable white_sources
    variable boltzmann
    if {![file exists $log]} {
        error "lut: no log $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set kelvin [expr {[lindex [dict get $corners $corner] 1] + 273.15}]
    set rows {}
    set seen {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "lut: $log: $line"
        }
        if {![string match "row *" $line]} continue
        set fields [lrange $line 1 end]
        if {[llength $fields] != 13 + [llength $white_sources]
                || [lsearch -not -regexp $fields {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}] >= 0} {
            error "lut: $log: row not understood: '$line'"
        }
        lassign $fields vds vsb index id gm gds gmbs cgg capbd vth vdsat total flicker
        set white 0.0
        foreach amplitude [lrange $fields 13 end] {
            set white [expr {$white + $amplitude**2}]
        }
        lassign [lmap value [list $id $gm $gds $gmbs $cgg $capbd $vth $vdsat] {expr {abs($value)}}] id gm gds gmbs cgg capbd vth vdsat
        set total [expr {$total**2}]
        set flicker [expr {$flicker**2}]
        if {$vds ni $drain_voltages || $vsb ni $bulk_voltages || $index < 0 || $index >= $vgs_points} {
            error "lut: $log: row off the grid: '$line'"
        }
        if {[dict exists $seen $vds,$vsb,$index]} {
            error "lut: $log: point given twice: '$line'"
        }
        dict set seen $vds,$vsb,$index 1
        if {$id <= 0 || $gm <= 0 || $capbd <= 0 || $total <= 0} {
            error "lut: $log: no current, gm, junction capacitance or noise at vds $vds, vsb $vsb, vgs [expr {$index*$vgs_step}]"
        }
        if {abs($white + $flicker - $total) > 1e-4*$total} {
            error "lut: $log: white $white and flicker $flicker do not add up to the total $total"
        }
        lappend rows [list $width $length [format %.4g [expr {$index*$vgs_step}]] $vds $vsb \
            [format %.6g [expr {$id/$width}]] [format %.6g [expr {$gm/$id}]] \
            [format %.6g [expr {$gds/$id}]] [format %.6g [expr {$gmbs/$gm}]] \
            [format %.6g [expr {$cgg/$width}]] [format %.6g [expr {$capbd/$width}]] \
            [format %.6g $vth] [format %.6g $vdsat] \
            [format %.6g [expr {$white/(4.0*$boltzmann*$kelvin*$gm)}]] \
            [format %.6g [expr {$flicker/$width}]]]
    }
    set wanted [expr {$vgs_points*[llength $drain_voltages]*[llength $bulk_voltages]}]
    if {[llength $rows] != $wanted} {
        error "lut: $log: [llength $rows] rows of $wanted"
    }
    return $rows
}

# write one table through a temporary file beside it
proc illquad::lut::sweep::write {path device corner rows} {
    variable kit
    variable corners
    variable columns
    variable units
    variable widths
    variable frequency
    lassign [dict get $corners $corner] process celsius

    # sort by W, L, Vds, Vsb, then Vgs, each pass stable
    foreach index {2 4 3 1 0} {
        set rows [lsort -real -index $index $rows]
    }
    set lines [list \
        "# illquad gm/ID table" \
        "# kit $kit" \
        "# device sky130_fd_pr__$device" \
        "# corner $corner" \
        "# process $process" \
        "# temperature $celsius" \
        "# widths $widths" \
        "# fingers 1" \
        "# diffusion ad = as = W*0.29 um2, pd = ps = 2*(W + 0.29) um" \
        "# polarity magnitudes; the pfet's vgs, vds and vsb are Vsg, Vsd and Vbs" \
        "# noise_frequency $frequency" \
        "# columns $columns" \
        "# units $units" \
        "# rows [llength $rows]"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines "# end"
    set temporary $path.part
    set channel [open $temporary w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $temporary $path
}
