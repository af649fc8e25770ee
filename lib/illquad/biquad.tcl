# illquad low-pass filter with a real VDBA

namespace eval illquad::biquad {
    variable pi 3.141592653589793

    # frequency of the lags that the blocks' predictions give
    variable lag_frequency 1.59e6
}

# complex numbers as {real imaginary}
proc illquad::biquad::complex_times {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc illquad::biquad::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br*$br + $bi*$bi}]
    if {$scale == 0} {
        error "illquad biquad: division by zero in the transfer function"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$scale}] [expr {($ai*$br - $ar*$bi)/$scale}]]
}

proc illquad::biquad::complex_plus {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc illquad::biquad::complex_minus {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# K of the VDBA at a frequency
#
# Gm is that of the degenerated pair, gm/(1 + x Zd/Rd), where a lead capacitor
# across the whole degeneration Rd makes Zd = Rd/(1 + j w Rd Clead). The
# block's own lag and the TIA's lag are given at the lag frequency and grow in
# proportion to frequency. The TIA's load is R5 with Cf across it.
proc illquad::biquad::k_at {filter frequency} {
    variable pi
    variable lag_frequency
    dict with filter {}
    set omega [expr {2*$pi*$frequency}]
    set zd [complex_divide [list 1.0 0.0] [list 1.0 [expr {$omega*$rd*$clead}]]]
    set denominator [complex_plus [list 1.0 0.0] [complex_times [list $x 0.0] $zd]]
    set gm_side [expr {$gm*(1.0 + $x)}]
    set gm_now [complex_divide [list $gm_side 0.0] $denominator]
    set zt [complex_divide [list $r5 0.0] [list 1.0 [expr {$omega*$r5*$cf}]]]
    set lag [expr {-($vdba_lag_deg + $tia_lag_deg)*$pi/180.0*$frequency/$lag_frequency}]
    return [complex_times [complex_times $gm_now $zt] [list [expr {cos($lag)}] [expr {sin($lag)}]]]
}

# transfer VOUT/VIN of the low-pass filter at a frequency
#
# With beta = 1 + s(C3 + Cb)/G2, H = K G1/(beta (G1 + G2 + s(C4 + Ca)) - G2 - s C4 K),
# Ca and Cb being the extra capacitance to ground at nodes a and b.
proc illquad::biquad::transfer {filter frequency} {
    variable pi
    dict with filter {}
    set omega [expr {2*$pi*$frequency}]
    set g1 [expr {1.0/$r1}]
    set g2 [expr {1.0/$r2}]
    set k [k_at $filter $frequency]
    set beta [list 1.0 [expr {$omega*($c3 + $cb)/$g2}]]
    set at_a [list [expr {$g1 + $g2}] [expr {$omega*($c4 + $ca)}]]
    set denominator [complex_minus [complex_minus [complex_times $beta $at_a] [list $g2 0.0]] \
        [complex_times [list 0.0 [expr {$omega*$c4}]] $k]]
    return [complex_divide [complex_times $k [list $g1 0.0]] $denominator]
}

# phase in degrees, unwrapped below -180 as the bench's -90 crossing needs
proc illquad::biquad::phase {value} {
    variable pi
    set degrees [expr {atan2([lindex $value 1], [lindex $value 0])*180.0/$pi}]
    if {$degrees > 90.0} {
        set degrees [expr {$degrees - 360.0}]
    }
    return $degrees
}

# f0 at the -90 deg crossing, Q, gain and f0_ratio of a filter
proc illquad::biquad::predict {filter} {
    variable pi
    dict with filter {}
    foreach name {r1 r2 c3 c4 ca cb gm x rd clead r5 cf vdba_lag_deg tia_lag_deg} {
        if {![string is double -strict [set $name]]} {
            error "illquad biquad: $name is not a number: '[set $name]'"
        }
    }
    foreach name {r1 r2 c3 c4 gm r5} {
        if {[set $name] <= 0} {
            error "illquad biquad: $name must be above zero, got [set $name]"
        }
    }
    set reference [expr {1.0/(2*$pi*sqrt($r1*$r2*$c3*$c4))}]

    # find the first fall through -90 deg on a log grid, then bisect
    set low [expr {$reference/20.0}]
    set low_phase [phase [transfer $filter $low]]
    if {$low_phase <= -90.0} {
        error "illquad biquad: the phase is already past -90 deg at [format %.4g $low] Hz"
    }
    set high ""
    for {set step 1} {$step <= 400} {incr step} {
        set frequency [expr {$low*pow(10.0, 0.01)}]
        if {[phase [transfer $filter $frequency]] <= -90.0} {
            set high $frequency
            break
        }
        set low $frequency
    }
    if {$high eq ""} {
        error "illquad biquad: no -90 deg crossing below [format %.4g $low] Hz"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[phase [transfer $filter $middle]] <= -90.0} {set high $middle} else {set low $middle}
    }
    set f0 [expr {sqrt($low*$high)}]

    # gain at 1 kHz and Q as the bench reads them
    set passband [transfer $filter 1e3]
    set at_f0 [transfer $filter $f0]
    set magnitude_passband [expr {hypot([lindex $passband 0], [lindex $passband 1])}]
    set magnitude_f0 [expr {hypot([lindex $at_f0 0], [lindex $at_f0 1])}]
    return [dict create f0 $f0 f0_ratio [expr {$f0/$reference}] \
        q [expr {$magnitude_f0/$magnitude_passband}] gain_db [expr {20*log10($magnitude_passband)}]]
}

# params of a file as a dict, read in a child interpreter
proc illquad::biquad::read_params {path} {
    if {![file exists $path]} {
        illquad::refuse "no params file $path"
    }
    set child [interp create -safe]
    set before [$child eval {info vars}]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$child eval $text} problem]} {
        interp delete $child
        illquad::refuse "params file $path does not read: $problem"
    }
    set values {}
    foreach name [$child eval {info vars}] {
        if {$name in $before} continue
        dict set values $name [$child eval [list set $name]]
    }
    interp delete $child
    return $values
}

# the filter at a corner from the blocks' predictions and the drawn passives
#
# vdba holds the vdba's predictions at the corner (gm_us, x, phase_deg,
# cin_pf), tia the TIA's (lag_deg, the phase of Vw/Iz at the lag frequency,
# negative for a lag), and sizes the merged params of vdba, level_shift and
# biquad_lp. The TIA's phase already holds Cf across R5, so Cf is not added
# again.
proc illquad::biquad::filter_at {corner sizes vdba tia {ca 0.0}} {
    dict with sizes {}
    set unit [illquad::vdba::unit_resistance $corner]
    set cap [expr {$cap_units*[illquad::tia::mim $cap_side $corner]}]
    return [dict create r1 [expr {$r1_units*$unit}] r2 [expr {$r2_units*$unit}] c3 $cap c4 $cap \
        ca $ca cb [expr {[dict get $vdba cin_pf]*1e-12}] \
        gm [expr {[dict get $vdba gm_us]*1e-6}] x [dict get $vdba x] \
        rd [expr {2*$degeneration_half_units*$unit}] clead [illquad::tia::mim $lead_side $corner] \
        r5 [expr {$r5_units*$unit}] cf 0.0 \
        vdba_lag_deg [expr {-[dict get $vdba phase_deg]}] tia_lag_deg [expr {-[dict get $tia lag_deg]}]]
}

# capacitance at node a: the drains of the level-shift source
#
# A device of nf fingers has int((nf + 1)/2) drain stripes, each one finger
# wide; the junction is read at the source's own gate and drain voltages.
proc illquad::biquad::node_a {corner sizes} {
    dict with sizes {}
    set stripes [expr {int(($source_fingers + 1)/2)}]
    set cjd [illquad::vdba::column sky130_fd_pr__pfet_01v8 $corner $pfet_length 1.0 0.4 0 cjd_w \
        [illquad::vdba::finger $pfet_finger_width 1]]
    return [expr {$stripes*$pfet_finger_width*$cjd}]
}

# predictions of the low-pass block at every corner of the specification
#
# The vdba and the TIA are predicted from their own params, so one dict of
# sizes cannot mix the two, whose names overlap.
proc illquad::biquad::predict_corners {{report ""}} {
    set folder [file join $illquad::vdba::root xschem]
    set vdba_sizes [read_params [file join $folder vdba.params]]
    set tia_sizes [read_params [file join $folder tia.params]]
    set sizes [dict merge $vdba_sizes [read_params [file join $folder level_shift.params]] \
        [read_params [file join $folder biquad_lp.params]]]
    set predictions {}
    foreach corner [dict keys $illquad::vdba::corners] {
        set started [clock milliseconds]
        set vdba [illquad::vdba::predict $vdba_sizes $corner]
        set tia [illquad::tia::predict $tia_sizes $corner]
        set filter [filter_at $corner $sizes $vdba $tia [node_a $corner $sizes]]
        set figures [predict $filter]
        dict set figures vdba_lag_deg [dict get $filter vdba_lag_deg]
        dict set figures tia_lag_deg [dict get $filter tia_lag_deg]
        dict set figures cb_pf [expr {[dict get $filter cb]*1e12}]
        dict set figures ca_pf [expr {[dict get $filter ca]*1e12}]
        dict set predictions $corner $figures
        if {$report ne ""} {
            {*}$report [format "lp: %s done, %.1f s" $corner [expr {([clock milliseconds] - $started)/1000.0}]]
        }
    }
    return $predictions
}

# illquad lp: the low-pass block's predictions at every corner
proc illquad::biquad::run {arguments} {
    if {[llength $arguments]} {
        illquad::refuse "lp takes no options, got '[lindex $arguments 0]'"
    }
    set predictions [predict_corners puts]
    puts ""
    puts [format "| %-8s | %8s | %7s | %8s | %9s | %9s | %7s | %7s |" corner f0_ratio Q "gain dB" "vdba lag" "TIA lag" "Cb pF" "Ca pF"]
    puts "|----------|----------|---------|----------|-----------|-----------|---------|---------|"
    dict for {corner figures} $predictions {
        dict with figures {}
        puts [format "| %-8s | %8.4f | %7.4f | %8.3f | %9.3f | %9.3f | %7.3f | %7.3f |" \
            $corner $f0_ratio $q $gain_db $vdba_lag_deg $tia_lag_deg $cb_pf $ca_pf]
    }
}
