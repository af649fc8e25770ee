# illquad size command

package require json::write

namespace eval illquad::size {
    variable options {response.arg f0.arg q.arg gain-db.arg r.arg c.arg gm.arg out.arg}
    variable required {response f0 q gain-db}
}

# check every value and fill in the defaults
proc illquad::size::check {given} {
    set response [string tolower [dict get $given response]]
    if {$response ni {lp hp bp}} {
        illquad::refuse "unknown response '[dict get $given response]' (use lp, hp or bp)"
    }
    set f0 [illquad::units::value [dict get $given f0] --f0]
    set q [illquad::units::value [dict get $given q] --q]
    set gain_db [illquad::units::value [dict get $given gain-db] --gain-db]
    if {[dict exists $given r] && [dict exists $given c]} {
        illquad::refuse "give --r or --c, not both"
    }
    if {[dict exists $given r]} {
        set base_kind r
        set base [illquad::units::value [dict get $given r] --r]
    } else {
        set base_kind c
        set base [illquad::units::value [expr {[dict exists $given c] ? [dict get $given c] : "10p"}] --c]
    }
    if {[dict exists $given gm]} {
        set gm [illquad::units::value [dict get $given gm] --gm]
    } else {
        set gm $illquad::vdba_block::gm
    }
    foreach {name value} [list --f0 $f0 --q $q --$base_kind $base --gm $gm] {
        if {$value <= 0} {
            illquad::refuse "$name must be above zero, got [dict get $given [string range $name 2 end]]"
        }
    }
    if {abs($gain_db) > 200} {
        illquad::refuse "--gain-db is out of range: [dict get $given gain-db]"
    }

    # keep the asked values inside the supported range
    set block [expr {![dict exists $given gm]}]
    set range [illquad::filter::range $block]
    check_range $range $f0 $base_kind $base $block

    # out folder may not exist yet, but nothing may stand in its way
    set out ""
    if {[dict exists $given out]} {
        set out [dict get $given out]
        if {$out eq "" || [file isdirectory $out]} {
            illquad::refuse "--out must name a file, got '$out'"
        }
        if {[file exists $out] && [file type $out] ne "file"} {
            illquad::refuse "--out must name a regular file, and $out is a [file type $out]"
        }
        set folder [file dirname $out]
        while {![file exists $folder] && $folder ne [file dirname $folder]} {
            set folder [file dirname $folder]
        }
        if {![file isdirectory $folder]} {
            illquad::refuse "--out folder [file dirname $out] cannot be made, because $folder is not a folder"
        }
    }
    return [dict create response $response f0 $f0 q $q gain_db $gain_db \
        base_kind $base_kind base $base gm $gm block $block range $range out $out]
}

# range of resistors, capacitors and f0, for messages
proc illquad::size::range_text {range} {
    dict with range {}
    return [format "R %s to %s, C %s to %s, f0 %s to %s" \
        [illquad::units::show $r_min Ohm 4] [illquad::units::show $r_max Ohm 4] \
        [illquad::units::show $c_min F 4] [illquad::units::show $c_max F 4] \
        [illquad::units::show $f0_min Hz 4] [illquad::units::show $f0_max Hz 4]]
}

# refuse an asked f0, R or C outside the range
proc illquad::size::check_range {range f0 base_kind base block} {
    dict with range {}
    # compare with a part in 1e9 of slack, so that a value typed at the end is inside
    set slack 1e-9
    if {$f0 < $f0_min*(1 - $slack) || $f0 > $f0_max*(1 + $slack)} {
        set why [expr {$block && $f0 > $f0_max
            ? [format ", because the vdba block's lag of %.3f deg at %s (%s) reaches its phase row of %.1f deg there" \
                $illquad::vdba_block::phase_deg [illquad::units::show $illquad::vdba_block::phase_frequency Hz 3] \
                $illquad::vdba_block::phase_corner $illquad::vdba_block::phase_row_deg]
            : ""}]
        illquad::refuse [format "--f0 %s is outside the supported range (%s)%s" \
            [illquad::units::show $f0 Hz] [range_text $range] $why]
    }
    set low [dict get $range ${base_kind}_min]
    set high [dict get $range ${base_kind}_max]
    if {$base < $low*(1 - $slack) || $base > $high*(1 + $slack)} {
        set unit [expr {$base_kind eq "r" ? "Ohm" : "F"}]
        illquad::refuse [format "--%s %s is outside the supported range (%s)" \
            $base_kind [illquad::units::show $base $unit] [range_text $range]]
    }
}

# refuse a design with a component outside the range
proc illquad::size::check_components {asked design} {
    set range [dict get $asked range]
    dict for {name value} [dict get $design components] {
        set kind [string tolower [string index $name 0]]
        if {![string is double -strict $value] || $value != $value
                || $value < [dict get $range ${kind}_min]*(1 - 1e-9) || $value > [dict get $range ${kind}_max]*(1 + 1e-9)} {
            set unit [expr {$kind eq "r" ? "Ohm" : "F"}]
            illquad::refuse [format "%s = %s is outside the supported range (%s)" \
                $name [illquad::units::show $value $unit] [range_text $range]]
        }
    }
}

# refuse a design whose K, ideal or as built, reaches its stability limit over the corners and mismatch
proc illquad::size::check_stability {asked design} {
    set response [dict get $asked response]
    set k [dict get $design k]
    set second [expr {[dict exists $design second] ? [dict get $design second value] : 1.0}]
    set limit [illquad::filter::stability_limit $response [dict get $design ratio value] $second]
    set rise [illquad::vdba_block::k_rise]
    if {$k <= 0} {
        illquad::refuse [format "Q %.6g and the asked gain need K = %.4g, and K must be above zero" \
            [dict get $asked q] $k]
    }
    set what [dict get {ratio "this ratio" "two ratios" "these ratios" "equal components" "equal components"} \
        [dict get $design design]]
    foreach {kind value} [list "" $k " as built" [dict get $design built k]] {
        if {$value*$rise >= $limit} {
            illquad::refuse [format "K%s = %.4g rises to %.4g (k of the vdba block +%.2f %% from tt to %s, and +%.2f %% in the greatest of %d mismatch samples at tt), which reaches the stability limit %.4g of %s" \
                $kind $value [expr {$value*$rise}] [expr {100*([illquad::vdba_block::corner_rise] - 1)}] \
                $illquad::vdba_block::k_greatest_corner [expr {100*([illquad::vdba_block::mismatch_rise] - 1)}] \
                $illquad::vdba_block::mismatch_samples $limit $what]
        }
    }
}

# R5 of whole resistor units, and the K, f0, Q and gain that it gives
proc illquad::size::as_built {asked design} {
    set unit [illquad::vdba_block::unit_ohm]
    set ideal [dict get $design components R5]
    set units [expr {max(1, int(round($ideal/$unit)))}]
    set r5 [expr {$units*$unit}]
    return [dict create r5_units $units R5 $r5 k [expr {[dict get $asked gm]*$r5}]]
}

# size a filter from the options
proc illquad::size::run {arguments} {
    set asked [check [illquad::read_options $arguments $illquad::size::options $illquad::size::required]]
    dict with asked {}
    set design [illquad::filter::solve $response $f0 $q $gain_db $base_kind $base]
    set components [dict get $design components]
    dict set components R5 [expr {[dict get $design k]/$gm}]
    dict set design components $components
    check_components $asked $design
    dict set design built [as_built $asked $design]
    check_stability $asked $design
    dict set design built predicted [illquad::filter::predict $response $components [dict get $design built k]]
    dict set design predicted [illquad::filter::predict $response $components [dict get $design k]]
    dict set design sensitivity [illquad::filter::q_sensitivity $response $components [dict get $design k]]

    # print first, so that a failed write of standard output leaves no file behind
    puts [table $asked $design]
    flush stdout
    if {$out ne ""} {
        if {[catch {file mkdir [file dirname $out]} problem]} {
            illquad::refuse "cannot make the --out folder: $problem"
        }
        write_json $out $asked $design
    }
    return $design
}

# report table
proc illquad::size::table {asked design} {
    dict with asked {}
    set ratio [dict get $design ratio]
    set equal_gain [illquad::filter::equal_gain $response [dict get $design equal_k]]
    set lines [list [format "illquad size: %s, f0 %s, Q %.6g, gain %.6g dB" \
        $response [illquad::units::show $f0 Hz] $q $gain_db]]
    if {$equal_gain > 0} {
        set equal [format "the equal-component gain of Q %.6g is %.4f dB" $q [expr {20*log10($equal_gain)}]]
    } else {
        set equal [format "Q %.6g has no equal-component gain" $q]
    }
    switch -- [dict get $design design] {
        ratio {
            lappend lines [format "design: ratio %s = %.5g with %s, because %s" \
                [dict get $ratio name] [dict get $ratio value] [dict get $ratio kept] $equal]
        }
        "two ratios" {
            set second [dict get $design second]
            lappend lines [format "design: ratios %s = %.5g and %s = %.5g, because %s, and %s with %s reaches Q %.4g at most at K = %.5g" \
                [dict get $ratio name] [dict get $ratio value] [dict get $second name] [dict get $second value] \
                $equal [dict get $ratio name] [dict get $ratio kept] \
                [lindex [illquad::filter::lp_q_limits [dict get $design k]] 0] [dict get $design k]]
        }
        default {
            lappend lines "design: equal components, because $equal"
        }
    }

    # ideal values, and the design as built with R5 of whole resistor units
    set built [dict get $design built]
    set row "| %-6s | %-14s | %-30s |"
    lappend lines "" [format $row part ideal "as built"] "|--------|----------------|--------------------------------|"
    dict for {name value} [dict get $design components] {
        set unit [expr {[string index $name 0] eq "R" ? "Ohm" : "F"}]
        set shown [illquad::units::show $value $unit]
        if {$name eq "R5"} {
            set units [dict get $built r5_units]
            set made [format "%d unit%s, %s" $units [expr {$units == 1 ? "" : "s"}] \
                [illquad::units::show [dict get $built R5] Ohm 4]]
        } else {
            set made $shown
        }
        lappend lines [format $row $name $shown $made]
    }
    set predicted [dict get $design predicted]
    set made [dict get $built predicted]
    set source [expr {$block ? "the vdba block at tt" : "given"}]
    lappend lines [format $row K [format %.5g [dict get $design k]] [format %.5g [dict get $built k]]]
    lappend lines [format $row gm [illquad::units::show $gm S 4] "[illquad::units::show $gm S 4], $source"]
    lappend lines [format $row f0 [illquad::units::show [dict get $predicted f0] Hz] [illquad::units::show [dict get $made f0] Hz]]
    lappend lines [format $row Q [format %.5g [dict get $predicted q]] [format %.5g [dict get $made q]]]
    lappend lines [format $row gain [format "%.4f dB" [dict get $predicted gain_db]] [format "%.4f dB" [dict get $made gain_db]]]
    lappend lines "" [format "Q moves by %.3g %% for 1 %% of K." [dict get $design sensitivity]]
    lappend lines [format "As built, R5 is whole units of the vdba block's resistor (%s each at tt); the other parts are as given." \
        [illquad::units::show [illquad::vdba_block::unit_ohm] Ohm 4]]
    return [join $lines \n]
}

# JSON of a design, written beside the target and renamed over it
proc illquad::size::write_json {out asked design} {
    set components {}
    dict for {name value} [dict get $design components] {
        lappend components $name [number $value]
    }
    set predicted [dict get $design predicted]
    set built [dict get $design built]
    set made [dict get $built predicted]
    set ratio [dict get $design ratio]
    set text [json::write object \
        illquad [json::write string size] \
        response [json::write string [dict get $asked response]] \
        asked [json::write object f0 [number [dict get $asked f0]] q [number [dict get $asked q]] \
            gain_db [number [dict get $asked gain_db]]] \
        design [json::write string [dict get $design design]] \
        ratio [json::write object name [json::write string [dict get $ratio name]] \
            value [number [dict get $ratio value]]] \
        {*}[second_ratio $design] \
        components [json::write object {*}$components] \
        K [number [dict get $design k]] \
        q_sensitivity [number [dict get $design sensitivity]] \
        gm [number [dict get $asked gm]] \
        predicted [json::write object f0 [number [dict get $predicted f0]] \
            q [number [dict get $predicted q]] gain_db [number [dict get $predicted gain_db]]] \
        as_built [json::write object r5_units [dict get $built r5_units] R5 [number [dict get $built R5]] \
            K [number [dict get $built k]] f0 [number [dict get $made f0]] \
            q [number [dict get $made q]] gain_db [number [dict get $made gain_db]]]]
    illquad::write_whole $out "$text\n"
}

# second ratio of a design as JSON key and value, empty where there is none
proc illquad::size::second_ratio {design} {
    if {![dict exists $design second]} {
        return {}
    }
    set second [dict get $design second]
    return [list second_ratio [json::write object name [json::write string [dict get $second name]] \
        value [number [dict get $second value]]]]
}

# number for JSON
proc illquad::size::number {value} {
    return [format %.10g $value]
}
