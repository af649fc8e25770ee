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

    # out folder must exist, the file is written later
    set out ""
    if {[dict exists $given out]} {
        set out [dict get $given out]
        if {$out eq "" || [file isdirectory $out]} {
            illquad::refuse "--out must name a file, got '$out'"
        }
        if {![file isdirectory [file dirname $out]]} {
            illquad::refuse "--out folder [file dirname $out] does not exist"
        }
    }
    return [dict create response $response f0 $f0 q $q gain_db $gain_db \
        base_kind $base_kind base $base gm $gm out $out]
}

# refuse a design whose K reaches its stability limit over the corners
proc illquad::size::check_stability {asked design} {
    set response [dict get $asked response]
    set k [dict get $design k]
    set limit [illquad::filter::stability_limit $response [dict get $design ratio value]]
    set rise [illquad::vdba_block::k_rise]
    if {$k <= 0} {
        illquad::refuse [format "Q %.6g and the asked gain need K = %.4g, and K must be above zero" \
            [dict get $asked q] $k]
    }
    if {$k*$rise >= $limit} {
        set what [expr {[dict get $design design] eq "ratio" ? "this ratio" : "equal components"}]
        illquad::refuse [format "K = %.4g rises to %.4g at %s (k of the vdba block +%.2f %%), which reaches the stability limit %.4g of %s" \
            $k [expr {$k*$rise}] $illquad::vdba_block::k_greatest_corner [expr {100*($rise - 1)}] $limit $what]
    }
}

# size a filter from the options
proc illquad::size::run {arguments} {
    set asked [check [illquad::read_options $arguments $illquad::size::options $illquad::size::required]]
    dict with asked {}
    set design [illquad::filter::solve $response $f0 $q $gain_db $base_kind $base]
    check_stability $asked $design
    set components [dict get $design components]
    dict set components R5 [expr {[dict get $design k]/$gm}]
    dict set design components $components
    dict set design predicted [illquad::filter::predict $response $components [dict get $design k]]
    dict set design sensitivity [illquad::filter::q_sensitivity $response $components [dict get $design k]]
    if {$out ne ""} {
        write_json $out $asked $design
    }
    puts [table $asked $design]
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
    if {[dict get $design design] eq "ratio"} {
        lappend lines [format "design: ratio %s = %.5g with %s, because %s" \
            [dict get $ratio name] [dict get $ratio value] [dict get $ratio kept] $equal]
    } else {
        lappend lines "design: equal components, because $equal"
    }
    lappend lines "" [format "| %-6s | %-14s |" part value] "|--------|----------------|"
    dict for {name value} [dict get $design components] {
        set unit [expr {[string index $name 0] eq "R" ? "Ohm" : "F"}]
        lappend lines [format "| %-6s | %-14s |" $name [illquad::units::show $value $unit]]
    }
    set predicted [dict get $design predicted]
    lappend lines [format "| %-6s | %-14s |" K [format %.5g [dict get $design k]]]
    lappend lines [format "| %-6s | %-14s |" gm [illquad::units::show $gm S 4]]
    lappend lines [format "| %-6s | %-14s |" f0 [illquad::units::show [dict get $predicted f0] Hz]]
    lappend lines [format "| %-6s | %-14s |" Q [format %.5g [dict get $predicted q]]]
    lappend lines [format "| %-6s | %-14s |" gain [format "%.4f dB" [dict get $predicted gain_db]]]
    lappend lines "" [format "Q moves by %.3g %% for 1 %% of K." [dict get $design sensitivity]]
    return [join $lines \n]
}

# JSON of a design, written beside the target and renamed over it
proc illquad::size::write_json {out asked design} {
    set components {}
    dict for {name value} [dict get $design components] {
        lappend components $name [number $value]
    }
    set predicted [dict get $design predicted]
    set ratio [dict get $design ratio]
    set text [json::write object \
        illquad [json::write string size] \
        response [json::write string [dict get $asked response]] \
        asked [json::write object f0 [number [dict get $asked f0]] q [number [dict get $asked q]] \
            gain_db [number [dict get $asked gain_db]]] \
        design [json::write string [dict get $design design]] \
        ratio [json::write object name [json::write string [dict get $ratio name]] \
            value [number [dict get $ratio value]]] \
        components [json::write object {*}$components] \
        K [number [dict get $design k]] \
        q_sensitivity [number [dict get $design sensitivity]] \
        gm [number [dict get $asked gm]] \
        predicted [json::write object f0 [number [dict get $predicted f0]] \
            q [number [dict get $predicted q]] gain_db [number [dict get $predicted gain_db]]]]
    illquad::write_whole $out "$text\n"
}

# number for JSON
proc illquad::size::number {value} {
    return [format %.10g $value]
}
