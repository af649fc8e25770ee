# Measurement checks of the low-pass benches

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/lp_spread.tcl
set work [file join $root build/tests/lp_benches]
set cases [file join $root tests/cases/lp_benches]
file delete -force $work
file mkdir $work
source [file join $root tests script_cases.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc read_case {name} {
    read_text [file join $::cases $name]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# instance names of one group of a netlist, sorted
proc members {passives group} {
    lsort [lmap device [dict get $passives $group devices] {dict get $device instance}]
}

proc expect_members {passives group expected} {
    set found [members $passives $group]
    if {$found ne [lsort $expected]} {
        error "[string toupper $group] holds $found, not [lsort $expected]"
    }
}

# header of one corner, as signoff writes it, with vdd
proc corner_header {process celsius res cap} {
    join [list "* case" [illquad::lut::sweep::models $process $celsius $res $cap] ".option seed=1 " ".param vdd=1.8"] \n
}

# wrdata record of a second-order low-pass, f0 in Hz, from 1 kHz to stop
proc write_lowpass {path f0 q k stop {sign 1.0}} {
    set lines {}
    for {set i 0} {1} {incr i} {
        set f [expr {1e3*10**($i/100.0)}]
        if {$f > $stop*(1 + 1e-9)} break
        set x [expr {$f/$f0}]
        set re_d [expr {1.0 - $x*$x}]
        set im_d [expr {$x/$q}]
        set d2 [expr {$re_d*$re_d + $im_d*$im_d}]
        set re [expr {$sign*$k*$re_d/$d2}]
        set im [expr {-$sign*$k*$im_d/$d2}]
        lappend lines [format " %.10e  %.10e  %.10e  %.10e " $f $re $f $im]
    }
    write_text $path "[join $lines \n]\n"
}

# Netlist reader

puts "-- netlist reader of benches/lp_ac.tcl"
set schematic [read_case schematic.spice]
check "schematic: R1, R2, C3 and C4 found by their nets, other cells' devices left out" {
    set passives [lp_ac::find_passives $::schematic]
    expect_members $passives r1 {XR1_1 XR1_2 XR1_3 XR1_4 XR1_5}
    expect_members $passives r2 {XR2_1 XR2_2 XR2_3 XR2_4}
    expect_members $passives c3 {XC3_1 XC3_2 XC3_3 XC3_4}
    expect_members $passives c4 {XC4_1 XC4_2 XC4_3}
    return ": 5, 4, 4 and 3 units"
}
check "extracted: renumbered, scrambled, split lines, pieces of nets, plates either way" {
    set passives [lp_ac::find_passives [read_case extracted.spice]]
    expect_members $passives r1 {X0 X1 X2 X3 X4}
    expect_members $passives r2 {X7 X8 X9 X10}
    expect_members $passives c3 {X11 X12 X13 X14}
    expect_members $passives c4 {X15 X16 X17}
    return ": 5, 4, 4 and 3 units"
}
check "output net named w" {
    set passives [lp_ac::find_passives [read_case output_w.spice]]
    expect_members $passives c4 {XC4}
    if {[dict get $passives c4 to] ne "w"} {error "C4 ends at [dict get $passives c4 to]"}
}
check "side deck drives each group alone, bodies and far ends at ground" {
    set deck [lp_ac::side_deck /header.spice [lp_ac::find_passives [read_case extracted.spice]]]
    foreach line {
        "xr1_1 r1_n1 r1_in 0 sky130_fd_pr__res_high_po_1p41 l=7.6"
        "xr1_5 r1_n4 0 0 sky130_fd_pr__res_high_po_1p41 l=7.6"
        "xr2_1 r2_in r2_n1 0 sky130_fd_pr__res_high_po_1p41 l=7.6"
        "xr2_4 0 r2_n3 0 sky130_fd_pr__res_high_po_1p41 l=7.6"
        "xc3_2 0 c3_in sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2"
        "xc4_1 c4_in 0 sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2"
    } {
        if {[string first $line\n $deck] < 0} {error "no line '$line' in\n$deck"}
    }
}
refused "missing C3" {no MiM capacitor from b to VSS} {
    lp_ac::find_passives [regsub -all -line {^XC3_.*$} $::schematic ""]
}
refused "R2 with a unit to another net, no path" {no res_high_po path from a to b} {
    lp_ac::find_passives [string map {"XR2_2 r2_1 r2_2" "XR2_2 r2_1 r2_x"} $::schematic]
}
refused "R1 with a branch to a third unit, no path" {no res_high_po path from vin to a} {
    lp_ac::find_passives [string map {"XR1_3 r1_2 r1_3" "XR1_3 r1_2 r1_3\nXRT r1_2 VDD VSS sky130_fd_pr__res_high_po_1p41 L=7.6"} $::schematic]
}
refused "C4 to both VOUT and w" {found both} {
    lp_ac::find_passives [string map {"XC4_3 VOUT a" "XC4_3 w a"} $::schematic]
}
refused "resistor without its nodes" {XR1_3 .* has 0 nodes, not 3} {
    lp_ac::find_passives [string map {"XR1_3 r1_2 r1_3 VSS " "XR1_3 "} $::schematic]
}
refused "MiM with three nodes" {XC3_2 .* has 3 nodes, not 2} {
    lp_ac::find_passives [string map {"XC3_2 b VSS " "XC3_2 b VSS VDD "} $::schematic]
}
refused "no .ends" {has no .ends} {
    lp_ac::find_passives [string range $::schematic 0 [string first .ends $::schematic]-1]
}
refused "no subcircuit biquad_lp" {no subcircuit biquad_lp} {
    lp_ac::find_passives [string map {".subckt biquad_lp " ".subckt biquad_hp "} $::schematic]
}
refused "no port VIN" {no port VIN} {
    lp_ac::find_passives [string map {".subckt biquad_lp VIN " ".subckt biquad_lp IN "} $::schematic]
}
refused "empty netlist" {no subcircuit biquad_lp} {lp_ac::find_passives ""}

# Response figures

puts "-- f0, Q and gain of known second-order responses"
set folder [file join $work responses]
file mkdir $folder
set pi [expr {acos(-1.0)}]
write_lowpass [file join $folder butterworth.txt] 1.5e6 0.72 1.57 100e6
check "f0 within 0.05 %, Q within 0.1 %, gain exact" {
    set figures [lp_ac::response_figures [lp_ac::read_response [file join $::folder butterworth.txt]]]
    set f0 [compare::relative [dict get $figures f0_hz] 1.5e6 0.0005]
    set q [compare::relative [dict get $figures q] 0.72 0.001]
    compare::absolute [dict get $figures gain_db] [expr {20*log10(1.57)}] 1e-4
    return [format ": f0 %+.4f %%, Q %+.4f %%" [expr {100*$f0}] [expr {100*$q}]]
}

# a sweep that ends 0.01 % past f0 gives the crossing; one that ends 0.01 % short, none
set stop [expr {1e3*10**(317/100.0)}]
write_lowpass [file join $folder just_past.txt] [expr {$stop/1.0001}] 0.72 1.57 $stop
write_lowpass [file join $folder just_short.txt] [expr {$stop*1.0001}] 0.72 1.57 $stop
check "sweep ending 0.01 % past f0 finds it" {
    set figures [lp_ac::response_figures [lp_ac::read_response [file join $::folder just_past.txt]]]
    compare::relative [dict get $figures f0_hz] [expr {$::stop/1.0001}] 0.0005
    return [format ": %.6g Hz" [dict get $figures f0_hz]]
}
refused "sweep ending 0.01 % short of f0" {does not reach -90 deg} {
    lp_ac::response_figures [lp_ac::read_response [file join $::folder just_short.txt]]
}

# two crossings: the phase passes -90 deg at 930 kHz, rises to -80 deg and falls past -90 deg again
check "first of two crossings taken" {
    set corners {{1e3 0.0} {2e6 -100.0} {10e6 -80.0} {50e6 -120.0} {100e6 -130.0}}
    set points {}
    for {set i 0} {$i <= 500} {incr i} {
        set f [expr {1e3*10**($i/100.0)}]
        foreach low [lrange $corners 0 end-1] high [lrange $corners 1 end] {
            lassign $low f1 p1
            lassign $high f2 p2
            if {$f <= $f2*(1 + 1e-9)} break
        }
        set phase [expr {($p1 + (log($f) - log($f1))/(log($f2) - log($f1))*($p2 - $p1))*$::pi/180}]
        lappend points [list $f [expr {1.57*cos($phase)}] [expr {1.57*sin($phase)}]]
    }
    set expected [expr {1e3*2000**0.9}]
    set f0 [dict get [lp_ac::response_figures $points] f0_hz]
    compare::relative $f0 $expected 0.001
    return [format ": %.4g Hz, not 14.95 MHz" $f0]
}

write_lowpass [file join $folder inverted.txt] 1.5e6 0.72 1.57 100e6 -1.0
refused "inverting response" {not as a non-inverting low-pass} {
    lp_ac::response_figures [lp_ac::read_response [file join $::folder inverted.txt]]
}
set lines [split [read_text [file join $folder butterworth.txt]] \n]
write_text [file join $folder late_start.txt] [join [lrange $lines 1 end] \n]
refused "sweep not starting at 1 kHz" {not at 1 kHz} {
    lp_ac::response_figures [lp_ac::read_response [file join $::folder late_start.txt]]
}
lset lines 120 " 1.5848931925e+04  1.57x  1.5848931925e+04  -0.01 "
write_text [file join $folder garbled.txt] [join $lines \n]
refused "garbled line" {line 121 .* not a number} {lp_ac::read_response [file join $::folder garbled.txt]}
refused "missing response" {no response file} {lp_ac::read_response [file join $::folder absent.txt]}
write_text [file join $folder three_columns.txt] " 1e3 1.57 1e3\n"
refused "line of three words" {not 'f re f im'} {lp_ac::read_response [file join $::folder three_columns.txt]}
refused "first-order response, no crossing" {does not reach -90 deg} {
    set points {}
    for {set i 0} {$i <= 500} {incr i} {
        set f [expr {1e3*10**($i/100.0)}]
        set x [expr {$f/1e6}]
        lappend points [list $f [expr {1.0/(1 + $x*$x)}] [expr {-$x/(1 + $x*$x)}]]
    }
    lp_ac::response_figures $points
}

# RC reference

puts "-- RC reference"
check "10 kOhm and 10 pF give 1.5915 MHz" {
    set f [lp_ac::reference_hz {r1 10e3 r2 10e3 c3 10e-12 c4 10e-12}]
    compare::relative $f [expr {1.0/(2*$::pi*10e3*10e-12)}] 1e-9
    return [format ": %.6g Hz" $f]
}
refused "a capacitor of 0 F" {C4 is 0, not a positive value} {lp_ac::reference_hz {r1 10e3 r2 10e3 c3 10e-12 c4 0}}
refused "a missing resistor" {no value of R2} {lp_ac::reference_hz {r1 10e3 c3 10e-12 c4 10e-12}}
refused "a garbled resistor" {not a number} {lp_ac::reference_hz {r1 10e3 r2 1e4x c3 10e-12 c4 10e-12}}

# Spread

puts "-- spread of K and the corners of the limits file"
check "greatest first, least last" {
    set result [lp_spread::spread {ss_cold 1.6 tt 1.5 ff_hot 1.4} tt]
    compare::relative [dict get $result pct] [expr {100*0.2/1.5}] 1e-9
    if {[dict get $result greatest] ne "ss_cold" || [dict get $result least] ne "ff_hot"} {error "picked $result"}
}
check "least first, greatest last" {
    set result [lp_spread::spread {ff_hot 1.4 tt 1.5 ss_cold 1.6} tt]
    compare::relative [dict get $result pct] [expr {100*0.2/1.5}] 1e-9
    if {[dict get $result greatest] ne "ss_cold" || [dict get $result least] ne "ff_hot"} {error "picked $result"}
}
refused "no K at tt" {no K at tt} {lp_spread::spread {ss_cold 1.6 ff_hot 1.4} tt}
refused "garbled K" {not a number} {lp_spread::spread {tt 1.5 ss_cold 1.6x} tt}
check "seven corners of signoff/biquad_lp.limits.toml" {
    set corners [lp_spread::corners signoff/biquad_lp.limits.toml]
    set names [lmap corner $corners {dict get $corner name}]
    if {$names ne {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}} {error "read $names"}
    set ss_hot [lindex $corners 4]
    if {[dict get $ss_hot res] ne "high" || [dict get $ss_hot temp] != 125 || [dict get $ss_hot vdd] != 1.8} {
        error "ss_hot read as $ss_hot"
    }
}
set limits [read_text signoff/biquad_lp.limits.toml]
write_text [file join $work params.toml] [string map {{temp = 125} "temp = 125\nparams = {vddio = 3.0}"} $limits]
write_text [file join $work one_level.toml] [regsub {cap = "high"} $limits ""]
write_text [file join $work garbled.toml] [regsub {temp = 125} $limits "temp = 125 C"]
write_text [file join $work no_corner.toml] [regsub -all {\[\[corner\]\]} $limits {[[other]]}]
refused "corner with params" {'params', which this bench does not apply} {lp_spread::corners [file join $::work params.toml]}
refused "corner with res and no cap" {one passive level without the other} {lp_spread::corners [file join $::work one_level.toml]}
refused "garbled temperature" {not a number} {lp_spread::corners [file join $::work garbled.toml]}
refused "no corners" {no corners} {lp_spread::corners [file join $::work no_corner.toml]}
refused "missing limits file" {no limits file} {lp_spread::corners [file join $::work absent.toml]}
set corner_list [lp_spread::corners signoff/biquad_lp.limits.toml]
check "headers of every corner from signoff's header at tt" {
    set headers [lp_spread::headers "[corner_header tt 27 typical typical]\n.include /project/extra.spice\n" tt $::corner_list]
    set ss_hot [dict get $headers ss_hot]
    foreach line [list ".include $::env(PDK_ROOT)/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice" \
            ".temp 125" ".param vdd=1.8" ".include /project/extra.spice" ".option seed=1 "] {
        if {[lsearch -exact [split $ss_hot \n] $line] < 0} {error "no '$line' in ss_hot's header"}
    }
}
refused "signoff's header of tt with high passives" {differs from the kit lines} {
    lp_spread::headers [corner_header tt 27 high high] tt $::corner_list
}
refused "run's corner not in the limits file" {not in the limits file} {
    lp_spread::headers [corner_header tt 27 typical typical] tt_typical $::corner_list
}

# Kit passives case with ngspice

# The case is second order but for the own capacitance of the kit resistors
# and of the nfet, which lags it a little, so its -90 deg crossing lies about
# 0.2 % below 1/(2 pi sqrt(R1 R2 C3 C4)) (0.14 % with R1 and R2 ideal).
puts "-- ac command on the kit passives case at ss_hot, with ngspice"
set run_folder [file join $work kit_passives]
file mkdir $run_folder
write_text [file join $run_folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
set env(SPICE_USERINIT_DIR) $run_folder
write_text [file join $run_folder header.spice] "[corner_header ss 125 high high]\n"
set kit_figures {}
check "ac command runs on the case" {
    set ::kit_figures [lp_ac::run $::run_folder [file join $::run_folder header.spice] \
        [file join $::cases kit_passives.spice] benches/lp_ac.sp]
    return [format ": f0_ratio %.5f, q %.4f, gain %.4f dB" [dict get $::kit_figures f0_ratio] \
        [dict get $::kit_figures q] [dict get $::kit_figures gain_db]]
}

# kit figures: {A+corner_factor*B} with corner_factor 1, or a plain number
proc kit_value {file name} {
    set path [file join $::env(PDK_ROOT) sky130A/libs.tech/combined/continuous $file]
    set text [read_text $path]
    if {[regexp "$name\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" $text -> base step]} {
        return [expr {$base + $step}]
    }
    if {[regexp "$name\\s*=\\s*(\[-+0-9.eE\]+)" $text -> value]} {
        return $value
    }
    error "no $name in $path"
}

# res_high_po: a head of rhead_ps*sw_poly_head_res squares over the width
# weff + 0.1558 um, and a body of sw_..._rs squares over leff/weff with
# weff = w - 0.001 um + 2e6*sw_polycd and leff = l + 0.247 um, whose tc1 and
# tc2 are taken from 30 C. The MiM is sw_cap_mim_ca over (w + dw)(l + dw).
check "R1, R2, C3 and C4 within 0.5 % of the kit's sheet values at ss_hot" {
    set polycd [kit_value parameters_fet_ss.spice sw_polycd]
    set body_sheet [kit_value parameters_res_high.spice sw_sky130_fd_pr__res_high_po_rs]
    set head_scale [kit_value parameters_res_high.spice sw_poly_head_res]
    set head_sheet [kit_value models_resistors.spice rhead_ps]
    set tc1 [kit_value models_resistors.spice tc1sky130_fd_pr__res_generic_pobody]
    set tc2 [kit_value models_resistors.spice tc2sky130_fd_pr__res_generic_pobody]
    set area [kit_value parameters_cap_high.spice sw_cap_mim_ca]
    set growth [expr {[kit_value parameters_cap_high.spice sw_cap_mim_dw]*1e6}]
    set weff [expr {1.41 - 0.001 + $polycd*2e6 + 2*$polycd}]
    set rise [expr {125.0 - 30.0}]
    set body [expr {$body_sheet*(7.6 + 0.247)/$weff*(1 + $tc1*$rise + $tc2*$rise*$rise)}]
    set head [expr {$head_sheet*$head_scale/($weff + 0.1558)}]
    set unit_r [expr {$body + $head}]
    set unit_c [expr {$area*(35.2 + $growth)**2}]
    set report {}
    foreach {group units unit} [list r1 5 $unit_r r2 4 $unit_r c3 4 $unit_c c4 3 $unit_c] {
        set hand [expr {$units*$unit}]
        set d [compare::relative [dict get $::kit_figures $group] $hand 0.005]
        lappend report [format "%s %.5g (hand %.5g, %+.3f %%)" [string toupper $group] \
            [dict get $::kit_figures $group] $hand [expr {100*$d}]]
    }
    return ": [join $report {, }]"
}
check "f0_ratio of the second-order case within 0.5 % of 1" {
    set d [compare::relative [dict get $::kit_figures f0_ratio] 1.0 0.005]
    return [format ": %+.4f %%" [expr {100*$d}]]
}
check "q within 0.5 % of sqrt(R1 R2 C3 C4)/(R1 C3 + R2 C3 + R1 C4 (1 - K))" {
    set k [dict get $::kit_figures passband]
    dict with ::kit_figures {
        set hand [expr {sqrt($r1*$r2*$c3*$c4)/($r1*$c3 + $r2*$c3 + $r1*$c4*(1 - $k))}]
    }
    set d [compare::relative [dict get $::kit_figures q] $hand 0.005]
    return [format ": hand %.4f, %+.3f %%" $hand [expr {100*$d}]]
}

# Levy's fit of K/(1 + a1 s + a2 s^2) on s/(2 pi 1 MHz), points up to 10 MHz
proc fit_pole {points} {
    set scale [expr {2*$::pi*1e6}]
    set normal {{0 0 0} {0 0 0} {0 0 0}}
    set right {0 0 0}
    foreach point $points {
        lassign $point f re im
        if {$f > 10e6} break
        set w [expr {2*$::pi*$f/$scale}]
        foreach row [list [list 1.0 [expr {$w*$im}] [expr {$w*$w*$re}] $re] \
                [list 0.0 [expr {-$w*$re}] [expr {$w*$w*$im}] $im]] {
            for {set i 0} {$i < 3} {incr i} {
                for {set j 0} {$j < 3} {incr j} {
                    lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i]*[lindex $row $j]}]
                }
                lset right $i [expr {[lindex $right $i] + [lindex $row $i]*[lindex $row 3]}]
            }
        }
    }
    # solve by elimination with partial pivoting
    for {set c 0} {$c < 3} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} {
            if {abs([lindex $normal $r $c]) > abs([lindex $normal $pivot $c])} {set pivot $r}
        }
        set row [lindex $normal $pivot]
        lset normal $pivot [lindex $normal $c]
        lset normal $c $row
        set value [lindex $right $pivot]
        lset right $pivot [lindex $right $c]
        lset right $c $value
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} {
            set factor [expr {[lindex $normal $r $c]/[lindex $normal $c $c]}]
            for {set j $c} {$j < 3} {incr j} {
                lset normal $r $j [expr {[lindex $normal $r $j] - $factor*[lindex $normal $c $j]}]
            }
            lset right $r [expr {[lindex $right $r] - $factor*[lindex $right $c]}]
        }
    }
    set x {0 0 0}
    for {set r 2} {$r >= 0} {incr r -1} {
        set sum [lindex $right $r]
        for {set j [expr {$r + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - [lindex $normal $r $j]*[lindex $x $j]}]
        }
        lset x $r [expr {$sum/[lindex $normal $r $r]}]
    }
    lassign $x k a1 a2
    if {$a2 <= 0} {error "fit gives a2 = $a2"}
    return [dict create f0_hz [expr {1e6/sqrt($a2)}] q [expr {sqrt($a2)/$a1}] k $k]
}
check "-90 deg f0 within 0.5 % of the pole pair fitted to the same AC run" {
    set fit [fit_pole [lp_ac::read_response [file join $::run_folder lp_ac.txt]]]
    set d [compare::relative [dict get $::kit_figures f0_hz] [dict get $fit f0_hz] 0.005]
    compare::relative [dict get $::kit_figures q] [dict get $fit q] 0.005
    return [format ": crossing %.5g Hz, fit %.5g Hz, %+.4f %%" [dict get $::kit_figures f0_hz] \
        [dict get $fit f0_hz] [expr {100*$d}]]
}
check "fit recovers a known pole pair within 0.1 %" {
    write_lowpass [file join $::folder fit_known.txt] 1.3e6 0.68 1.6 100e6
    set fit [fit_pole [lp_ac::read_response [file join $::folder fit_known.txt]]]
    compare::relative [dict get $fit f0_hz] 1.3e6 0.001
    compare::relative [dict get $fit q] 0.68 0.001
    return
}
refused "fitted pole against a crossing twice too high" {differs} {
    set fit [fit_pole [lp_ac::read_response [file join $::run_folder lp_ac.txt]]]
    compare::relative [expr {2*[dict get $::kit_figures f0_hz]}] [dict get $fit f0_hz] 0.005
}
refused "side deck with no kit models, an ngspice error" {ngspice failed} {
    set folder [file join $::work no_models]
    file mkdir $folder
    write_text [file join $folder header.spice] ".param vdd=1.8\n"
    lp_ac::run $folder [file join $folder header.spice] [file join $::cases kit_passives.spice] benches/lp_ac.sp
}
refused "environment probing a net the deck lacks, an ngspice error" {ngspice failed} {
    set folder [file join $::work bad_probe]
    file mkdir $folder
    write_text [file join $folder bad.sp] [string map {v(out) v(nowhere)} [read_text benches/lp_ac.sp]]
    lp_ac::run $folder [file join $::run_folder header.spice] [file join $::cases kit_passives.spice] \
        [file join $folder bad.sp]
}

# Spread against the ac bench of the same signoff run

puts "-- ac and spread benches of signoff/biquad_lp.toml on the kit passives case, one signoff sim"
set config [file join $work biquad_lp.toml]
set count [regsub -line {^schematic = "netlist/biquad_lp.spice"$} [read_text signoff/biquad_lp.toml] \
    "schematic = \"tests/cases/lp_benches/kit_passives.spice\"" text]
write_text $config $text
set out [file join $work signoff]
set values {}
set spread_log ""
check "signoff sim runs ac at every corner and spread at tt" {
    if {$::count != 1} {error "no schematic line in signoff/biquad_lp.toml"}
    set command [list signoff sim $::config ac spread --schematic --samples 0 -j 2 --out $::out]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS" || $code != 1 || ![regexp {(?n)^row \S+, missed} $output]} {
            error "[join $command] failed: $output"
        }
    }
    foreach line [lrange [split [read_text [file join $::out spec values.csv]] \n] 1 end] {
        if {$line eq ""} continue
        lassign [split $line ,] row where value
        dict set ::values $row $where $value
    }
    set ::spread_log [read_text [file join $::out spec spread tt command.log]]
    return
}
check "K of the spread bench within 0.1 % of the ac bench's gain at every corner" {
    set report {}
    foreach corner $::corner_list {
        set name [dict get $corner name]
        if {![regexp "(?n)^k_$name = (\\S+)$" $::spread_log -> spread_k]} {error "no k_$name printed"}
        set ac_k [expr {10**([dict get $::values gain $name]/20.0)}]
        set d [compare::relative $spread_k $ac_k 0.001]
        lappend report [format "%s %.5f" $name $spread_k]
    }
    return ": [join $report {, }]"
}
check "k_spread_pct within 0.1 % of the spread of the ac bench's gains" {
    set gains {}
    foreach corner $::corner_list {
        set name [dict get $corner name]
        lappend gains $name [expr {10**([dict get $::values gain $name]/20.0)}]
    }
    set expected [dict get [lp_spread::spread $gains tt] pct]
    set d [compare::relative [dict get $::values k_spread tt] $expected 0.001]
    return [format ": %.4f %% against %.4f %%" [dict get $::values k_spread tt] $expected]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
