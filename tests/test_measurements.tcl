# Measurement checks of the vdba benches

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/compare.tcl
source benches/noise_model.tcl
set work [file join $root build/tests/measurements]
set case_folder [file join $root tests/cases/measurements]
file delete -force $work
file mkdir $work
source [file join $root tests script_cases.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Figures printed by the decks

proc read_figures {path} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set figures {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)|simulation\(s\) aborted|Timestep too small|no such command|^Undefined parameter|Unable to open input file} $line]} {
            error "$path: $line"
        }
        if {[regexp {^([a-z][a-z0-9_]*) = (.*)$} [string trim $line] -> name value]} {
            dict set figures $name [compare::number $value "$path: figure $name"]
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    dict get $figures $name
}

# least of the named figures, refused below a bound
proc least_of {figures names bound} {
    set values {}
    foreach name $names {
        lappend values $name [figure $figures $name]
    }
    lassign [compare::least $values] name value
    if {$value < $bound} {
        error "$name is [format %.4g $value], below [format %.4g $bound]"
    }
    return [list $name $value]
}

proc corners {} {
    set names {}
    set in_corner 0
    foreach line [split [read_text signoff/vdba.limits.toml] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set in_corner [expr {$line eq {[[corner]]}}]
        } elseif {$in_corner && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "no corners in signoff/vdba.limits.toml"
    }
    return $names
}

# run a bench through signoff on the schematic and read each corner's figures
#
# signoff sim also exits non-zero when a row is missed, which is not this
# test's concern; only a missed row may explain a non-zero exit.
proc signoff_bench {config bench corners} {
    set out [file join $::work signoff.$bench]
    set command [list signoff sim $config $bench --schematic --corner [join $corners ,] \
        --samples 0 -j 2 --out $out]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS" || $code != 1 || ![regexp {(?n)^row \S+, missed} $output]} {
            error "[join $command] failed: $output"
        }
    }
    set result {}
    foreach corner $corners {
        dict set result $corner [read_figures [file join $out spec $bench $corner run.log]]
    }
    return $result
}

# run a deck with ngspice at tt, the kit's start-up lines in its folder
#
# Without ngbehavior=hsa ngspice reads the kit's nf and W otherwise and the
# pair's gm comes out 5% high, so the bench copies would not match signoff.
proc ngspice_tt {folder deck} {
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set ::env(SPICE_USERINIT_DIR) $folder
    set log [file join $folder run.log]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > run.log 2>&1"} problem]
    if {$status} {
        error "ngspice failed on $deck: $problem"
    }
    return [read_figures $log]
}

proc tt_header {} {
    set lines [list [noise_model::tt_header 27] ".param vdd=1.8"]
    lappend lines ".include $::root/netlist/vdba.spice" ".include $::root/netlist/vdba_r5.spice"
    return [join $lines \n]
}

# read the THD of a record through the gm bench's post script
proc thd_of {path} {
    set status [catch {exec tclsh benches/thd.tcl $path 100e3 2>@1} output]
    if {$status} {
        error "thd.tcl refused $path: $output"
    }
    if {![regexp {^thd_db = (\S+)$} [string trim $output] -> value]} {
        error "thd.tcl printed no figure: $output"
    }
    compare::number $value thd_db
}

# write a two-column record of harmonics {order amplitude ...} at 100 kHz
proc write_record {path periods harmonics} {
    set pi [expr {acos(-1.0)}]
    set lines {}
    set samples [expr {int(round(200*$periods))}]
    for {set i 0} {$i <= $samples} {incr i} {
        set t [expr {20e-6 + $i*50e-9}]
        set v 0.0
        foreach {order amplitude} $harmonics {
            set v [expr {$v + $amplitude*sin(2.0*$pi*$order*100e3*($t - 20e-6))}]
        }
        lappend lines [format " %.10e  %.10e " $t $v]
    }
    write_text $path "[join $lines \n]\n"
}

# Comparisons

puts "-- comparisons of benches/compare.tcl"
check "relative, just inside above" {
    set d [compare::relative 1.0999 1.0 0.10]
    return ": [format %+.2f%% [expr {100*$d}]]"
}
check "relative, just inside below" {
    set d [compare::relative 0.9001 1.0 0.10]
    return ": [format %+.2f%% [expr {100*$d}]]"
}
refused "relative, just past above" {more than} {compare::relative 1.1001 1.0 0.10}
refused "relative, just past below" {more than} {compare::relative 0.8999 1.0 0.10}
refused "relative, negative reference just past" {more than} {compare::relative -1.1001 -1.0 0.10}
refused "relative, zero reference" {non-zero reference} {compare::relative 0.0 0.0 0.10}
refused "relative, missing figure" {not a number} {compare::relative "" 1.0 0.10}
refused "relative, garbled reference" {not a number} {compare::relative 1.0 1.0x 0.10}
refused "relative, nan figure" {not a number} {compare::relative nan 1.0 0.10}
refused "relative, infinite reference" {not a number} {compare::relative 1.0 -inf 0.10}
check "absolute, just inside" {
    set d [compare::absolute -45.51 -46.0 0.5]
    return ": [format %+.2f $d] dB"
}
check "absolute, just inside below" {compare::absolute -46.49 -46.0 0.5; return}
refused "absolute, just past above" {more than} {compare::absolute -45.49 -46.0 0.5}
refused "absolute, just past below" {more than} {compare::absolute -46.51 -46.0 0.5}
refused "absolute, garbled figure" {not a number} {compare::absolute nan? -46.0 0.5}
refused "absolute, missing tolerance" {not a number} {compare::absolute -46.0 -46.0 ""}
check "least, smaller first" {
    if {[compare::least {a 0.2 b 0.3}] ne {a 0.2}} {error "picked [compare::least {a 0.2 b 0.3}]"}
}
check "least, smaller last" {
    if {[compare::least {a 0.3 b 0.2}] ne {b 0.2}} {error "picked [compare::least {a 0.3 b 0.2}]"}
}
check "greatest, greater first" {
    if {[compare::greatest {a 3 b -1}] ne {a 3}} {error "picked [compare::greatest {a 3 b -1}]"}
}
check "greatest, greater last" {
    if {[compare::greatest {a -1 b 3}] ne {b 3}} {error "picked [compare::greatest {a -1 b 3}]"}
}
refused "least, no values" {no name-value pairs} {compare::least {}}
refused "least, name without value" {no name-value pairs} {compare::least {a 1 b}}
refused "greatest, garbled value" {not a number} {compare::greatest {a 1 b 2..5}}

puts "-- figure reader and bound of the design review"
set logs [file join $work logs]
file mkdir $logs
write_text [file join $logs good.log] "Note: no compatibility mode\nid_ratio_xmp1 = 0.25\nrd_ohm = 8.64E+03\n"
write_text [file join $logs garbled.log] "id_ratio_xmp1 = 0.25\nrd_ohm = 8.6e3x\n"
write_text [file join $logs error.log] "id_ratio_xmp1 = 0.25\nError: no such vector rd_ohm\n"
check "figures read from a clean log" {
    set figures [read_figures [file join $::logs good.log]]
    if {[figure $figures rd_ohm] != 8640.0 || [dict size $figures] != 2} {error "read $figures"}
}
refused "garbled figure in a log" {not a number} {read_figures [file join $::logs garbled.log]}
refused "error line in a log" {Error: no such vector} {read_figures [file join $::logs error.log]}
refused "missing log" {no log} {read_figures [file join $::logs absent.log]}
refused "missing figure" {no figure vds_margin_xmp1_mv} {
    figure [read_figures [file join $::logs good.log]] vds_margin_xmp1_mv
}
set least_ratio [expr {1.0 - 1.0/1.3}]
set just_inside [expr {$least_ratio + 1e-4}]
set just_past [expr {$least_ratio - 1e-4}]
check "bound just inside, least first" {
    set picked [least_of [list ratio_a $::just_inside ratio_b 0.5] {ratio_a ratio_b} $::least_ratio]
    if {[lindex $picked 0] ne "ratio_a"} {error "picked $picked"}
}
check "bound just inside, least last" {
    set picked [least_of [list ratio_a 0.5 ratio_b $::just_inside] {ratio_a ratio_b} $::least_ratio]
    if {[lindex $picked 0] ne "ratio_b"} {error "picked $picked"}
}
refused "bound just past, least first" {ratio_a is .* below} {
    least_of [list ratio_a $::just_past ratio_b 0.5] {ratio_a ratio_b} $::least_ratio
}
refused "bound just past, least last" {ratio_b is .* below} {
    least_of [list ratio_a 0.5 ratio_b $::just_past] {ratio_a ratio_b} $::least_ratio
}
refused "bound with a missing figure" {no figure ratio_b} {
    least_of {ratio_a 0.5} {ratio_a ratio_b} $::least_ratio
}

# THD of known records

puts "-- thd.tcl on records of known distortion"
set thd_folder [file join $work thd]
file mkdir $thd_folder
set status [catch {exec sh -c "cd '$thd_folder' && ngspice -b '$case_folder/cubic.sp' > run.log 2>&1"} problem]
check "ngspice writes the polynomial records" {
    if {$status} {error $problem}
    read_figures [file join $thd_folder run.log]
    foreach name {cubic sine square} {
        if {![file exists [file join $thd_folder ${name}_thd.txt]]} {error "no ${name}_thd.txt"}
    }
}

# cubic term: third harmonic a*A^3/4 over the fundamental A + 3*a*A^3/4
set amplitude 0.2
set cube 0.5
set square 0.5
set expected_cubic [expr {20*log10(($cube*$amplitude**3/4)/($amplitude + 3*$cube*$amplitude**3/4))}]
check "cubic within 0.5 dB of [format %.2f $expected_cubic] dB" {
    set thd [thd_of [file join $thd_folder cubic_thd.txt]]
    set d [compare::absolute $thd $expected_cubic 0.5]
    return ": $thd dB, [format %+.3f $d] dB"
}

# a pure sine either reads far below any limit or has no harmonic power at all
check "pure sine reads below -120 dB" {
    set path [file join $thd_folder sine_thd.txt]
    set status [catch {exec tclsh benches/thd.tcl $path 100e3 2>@1} output]
    if {$status} {
        if {![string match "*no harmonic power*" $output]} {error $output}
        return ": no harmonic power"
    }
    if {![regexp {^thd_db = (\S+)$} [string trim $output] -> thd]
            || [compare::number $thd thd_db] > -120} {
        error "read $output"
    }
    return ": $thd dB"
}

# square term: second harmonic b*A^2/2 over the fundamental A
set expected_square [expr {20*log10($square*$amplitude/2)}]
check "second harmonic within 0.5 dB of [format %.2f $expected_square] dB" {
    set thd [thd_of [file join $thd_folder square_thd.txt]]
    set d [compare::absolute $thd $expected_square 0.5]
    return ": $thd dB, [format %+.3f $d] dB"
}

# unequal harmonics add in power whichever order is the larger
set expected_pair [expr {10*log10(0.01**2 + 0.03**2)}]
write_record [file join $thd_folder low_second.txt] 10 {1 1.0 2 0.01 3 0.03}
write_record [file join $thd_folder high_second.txt] 10 {1 1.0 2 0.03 3 0.01}
check "third harmonic the larger, [format %.2f $expected_pair] dB" {
    set thd [thd_of [file join $thd_folder low_second.txt]]
    compare::absolute $thd $expected_pair 0.05
    return ": $thd dB"
}
check "second harmonic the larger, [format %.2f $expected_pair] dB" {
    set thd [thd_of [file join $thd_folder high_second.txt]]
    compare::absolute $thd $expected_pair 0.05
    return ": $thd dB"
}

# records that must be refused
write_record [file join $thd_folder short.txt] 0.6 {1 1.0 3 0.01}
write_record [file join $thd_folder garbled.txt] 10 {1 1.0 3 0.01}
set lines [split [read_text [file join $thd_folder garbled.txt]] \n]
lset lines 700 " 5.5000000000e-05  0.12x34 "
write_text [file join $thd_folder garbled.txt] [join $lines \n]
refused "record shorter than a period" {no whole period} {thd_of [file join $thd_folder short.txt]}
refused "missing record" {no waveform file} {thd_of [file join $thd_folder absent.txt]}
refused "garbled line" {line 701 .* is not 'time value'} {thd_of [file join $thd_folder garbled.txt]}

# Check deck at every corner

puts "-- check deck at every corner: signoff sim signoff/vdba_check.toml check --schematic"
set corner_names [corners]
set nfets {xm1a xm1b xm2a xm2b xmk xmf xmfs}
set pfets {xmp1 xmp2}
set branches {xm1a xm1b xm2a xm2b xmp1 xmp2 xmf}
set current_sources [concat $nfets $pfets]
set checks {}
check "check deck runs at [join $corner_names {, }]" {
    set ::checks [signoff_bench signoff/vdba_check.toml check $::corner_names]
    return
}
check "check deck prints every figure at every corner" {
    foreach corner $::corner_names {
        set figures [dict get $::checks $corner]
        foreach device {xm1a xm1b xm2a xm2b} {
            foreach name [list gm_${device}_us gmbs_${device}_us id_${device}_ua] {figure $figures $name}
        }
        foreach device $::current_sources {
            foreach name [list id_least_${device}_ua id_ratio_$device vds_margin_${device}_mv] {
                figure $figures $name
            }
        }
        foreach name {vs1_bottom_v vs2_bottom_v vt_least_v va_v vg_v rd_ohm} {figure $figures $name}
    }
}
check "check deck sweeps 0.4 Vpp about the operating point at every corner" {
    foreach corner $::corner_names {
        set figures [dict get $::checks $corner]
        compare::absolute [figure $figures swing_vpp] 0.4 1e-6
        compare::absolute [figure $figures bias_offset_mv] 0.0 1e-6
    }
}

# design review: 1.3 times the peak signal current leaves 1 - 1/1.3 of the bias
foreach corner $corner_names {
    set ratios {}
    set margins {}
    foreach device $branches {lappend ratios id_ratio_$device}
    foreach device $current_sources {lappend margins vds_margin_${device}_mv}
    check "branches keep [format %.3f $least_ratio] of their bias at $corner" [list apply {{corner names} {
        lassign [least_of [dict get $::checks $corner] $names $::least_ratio] name value
        return ": least $name = [format %.3f $value]"
    }} $corner $ratios]
    check "current sources stay saturated over the swing at $corner" [list apply {{corner names} {
        lassign [least_of [dict get $::checks $corner] $names 0.0] name value
        return ": least $name = [format %.1f $value]"
    }} $corner $margins]
}
check "pair sources stay 0.2 V above ground at the swing's bottom at ss_cold" {
    lassign [least_of [dict get $::checks ss_cold] {vs1_bottom_v vs2_bottom_v} 0.2] name value
    return ": least $name = [format %.3f $value]"
}

# start-up: the diode carries no current once the reference has started
foreach corner $corner_names {
    check "start-up diode carries under 1 nA at $corner" [list apply {{corner} {
        set value [figure [dict get $::checks $corner] startup_na]
        if {$value >= 1.0} {error "MS1 carries [format %.3g $value] nA"}
        return ": [format %.3g $value] nA"
    }} $corner]
}

# K against the degenerated pair

puts "-- gm bench at tt: signoff sim signoff/vdba.toml gm --schematic --corner tt"
set bench {}
check "gm bench runs at tt" {
    set ::bench [dict get [signoff_bench signoff/vdba.toml gm tt] tt]
    return ": k = [figure $::bench k], noise_nv = [figure $::bench noise_nv]"
}

# both sides' folded currents reach z, so Gm = gm_side/(1 + (gm_side + gmbs_side)*Rd/2)
check "k within 10% of the degenerated pair's hand figure at tt" {
    set op [dict get $::checks tt]
    set gm_side [expr {([figure $op gm_xm1a_us] + [figure $op gm_xm1b_us])*1e-6}]
    set gmbs_side [expr {([figure $op gmbs_xm1a_us] + [figure $op gmbs_xm1b_us])*1e-6}]
    set rd [figure $op rd_ohm]
    set gm_hand [expr {$gm_side/(1.0 + ($gm_side + $gmbs_side)*$rd/2.0)}]
    set k_hand [expr {$gm_hand*[figure $::bench r5_ohm]}]
    set d [compare::relative [figure $::bench k] $k_hand 0.10]
    return [format ": Gm_hand %.2f uS, k_hand %.4f, bench k %.4f, difference %+.2f%%" \
        [expr {$gm_hand*1e6}] $k_hand [figure $::bench k] [expr {100*$d}]]
}

set deck_body [join [lrange [split [read_text benches/gm.sp] \n] 1 end] \n]

# Input capacitance and path ratio against a cell of known values

# The stand-in cell sinks 100 uS times VP at z and sources 120 uS times VN
# into it, with 0.2 pF from VP to ground, so the bench must read 0.2 pF and
# a path ratio of 20*log10(1.2) = 1.584 dB. A swapped sign of the input
# current would read -0.2 pF, and a swapped ratio -1.584 dB.
puts "-- gm bench copy with ngspice at tt, on a stand-in cell of known values"
set stand_in {
.subckt vdba p n z bn bp sp sn vdd vss
cin p vss 0.2p
gstraight z vss p vss 100u
gmirror vss z n vss 120u
rbn bn vss 1k
rbp bp vss 1k
rvdd vdd vss 1meg
.ends
}
set stand_in_figures {}
check "bench copy runs on the stand-in cell" {
    set folder [file join $::work stand_in]
    file mkdir $folder
    set header [string map [list ".include $::root/netlist/vdba.spice" $::stand_in] [tt_header]]
    write_text [file join $folder bench.sp] "* gm bench copy, stand-in cell\n$header\n$::deck_body\n"
    set ::stand_in_figures [ngspice_tt $folder [file join $folder bench.sp]]
    return ": cin_pf = [figure $::stand_in_figures cin_pf], path_ratio_db = [figure $::stand_in_figures path_ratio_db]"
}
check "cin_pf reads the stand-in's 0.2 pF within 1%" {
    set d [compare::relative [figure $::stand_in_figures cin_pf] 0.2 0.01]
    return ": [format %+.3f%% [expr {100*$d}]]"
}
check "path_ratio_db reads 20*log10(1.2) within 0.01 dB" {
    set d [compare::absolute [figure $::stand_in_figures path_ratio_db] [expr {20*log10(1.2)}] 0.01]
    return ": [format %+.4f $d] dB"
}
check "gm_us reads the stand-in's 100 uS within 0.1%" {
    compare::relative [figure $::stand_in_figures gm_us] 100.0 0.001
    return
}

# Noise against a source resistor

puts "-- gm bench copies with ngspice at tt, without and with 10 kOhm in series with VP"
set resistance 10e3
set kelvin [expr {27 + 273.15}]
set expected_rise [expr {sqrt(4*1.380649e-23*$kelvin*$resistance)*1e9}]
set noise_plain {}
set noise_resistor {}
check "bench copy without the resistor" {
    set folder [file join $::work noise_plain]
    file mkdir $folder
    write_text [file join $folder bench.sp] "* gm bench copy\n[tt_header]\n$::deck_body\n"
    set ::noise_plain [figure [ngspice_tt $folder [file join $folder bench.sp]] noise_nv]
    return ": noise_nv = $::noise_plain"
}
check "bench copy with 10 kOhm in series with VP" {
    set folder [file join $::work noise_resistor]
    file mkdir $folder
    if {[regsub -line {^vp p 0 } $::deck_body "rsource source p $::resistance\nvp source 0 " body] != 1} {
        error "no 'vp p 0' line in benches/gm.sp"
    }
    write_text [file join $folder bench.sp] "* gm bench copy, source resistor\n[tt_header]\n$body\n"
    set ::noise_resistor [figure [ngspice_tt $folder [file join $folder bench.sp]] noise_nv]
    return ": noise_nv = $::noise_resistor"
}
check "bench copy reproduces the signed bench's noise_nv within 1%" {
    set d [compare::relative $::noise_plain [figure $::bench noise_nv] 0.01]
    return ": [format %+.3f%% [expr {100*$d}]]"
}
check "noise rises by 4kTR of 10 kOhm, [format %.2f $expected_rise] nV/rtHz, within 10%" {
    set squared [expr {$::noise_resistor**2 - $::noise_plain**2}]
    if {$squared <= 0} {error "noise fell from $::noise_plain to $::noise_resistor"}
    set rise [expr {sqrt($squared)}]
    set d [compare::relative $rise $::expected_rise 0.10]
    return [format ": %.3f -> %.3f nV/rtHz, rise %.3f nV/rtHz, difference %+.2f%%" \
        $::noise_plain $::noise_resistor $rise [expr {100*$d}]]
}

# Degeneration noise against its hand figure

# A noise voltage e in series with one half of Rd drives the loop current
# e/(Rd + 2/gm') through both sources, and z takes twice it, so referred to
# the input it is e*(gm + gmbs)/gm, with gm and gmbs of one side.
puts "-- noise shares at tt: signoff sim signoff/vdba_check.toml shares --schematic --corner tt"
proc shares_at {corner} {
    set out [file join $::work signoff.shares]
    set command [list signoff sim signoff/vdba_check.toml shares --schematic --corner $corner \
        --samples 0 -j 2 --out $out]
    if {[catch {exec {*}$command 2>@1} output options]} {
        error "[join $command] failed: $output"
    }
    set folder [file join $out spec shares $corner]
    return [dict merge [read_figures [file join $folder run.log]] [read_figures [file join $folder post.log]]]
}
proc degeneration_hand {op} {
    set gm [expr {[figure $op gm_xm1a_us] + [figure $op gm_xm1b_us]}]
    set gmbs [expr {[figure $op gmbs_xm1a_us] + [figure $op gmbs_xm1b_us]}]
    set half [expr {[figure $op rd_ohm]/2.0}]
    set kelvin 300.15
    return [expr {sqrt(4*1.380649e-23*$kelvin*$half)*(1.0 + $gmbs/$gm)*1e9}]
}
proc degeneration_sim {shares} {
    set share [figure $shares share_xgm_xrdp1]
    return [expr {sqrt($share/100.0)*[figure $shares noise_nv]}]
}
set shares {}
check "shares bench runs at tt" {
    set ::shares [shares_at tt]
    return ": noise_nv = [figure $::shares noise_nv], share of XRDP1 [figure $::shares share_xgm_xrdp1] %"
}
check "half of Rd within 15% of 4kTR times (1 + gmbs/gm) at tt" {
    set hand [degeneration_hand [dict get $::checks tt]]
    set sim [degeneration_sim $::shares]
    set d [compare::relative $sim $hand 0.15]
    return [format ": hand %.3f nV/rtHz, .noise %.3f nV/rtHz, difference %+.2f%%" $hand $sim [expr {100*$d}]]
}
refused "a hand figure twice too large" {differs} {
    compare::relative [degeneration_sim $::shares] [expr {2*[degeneration_hand [dict get $::checks tt]]}] 0.15
}
refused "shares without the degeneration" {no figure share_xgm_xrdp1} {
    degeneration_sim [dict remove $::shares share_xgm_xrdp1]
}

# Noise model against .noise at tt

puts "-- noise model of benches/noise_model.tcl against the shares at tt"
check "pair and mirror resistors within 25 % of their .noise shares at tt" {
    set folder [file join $::work signoff.shares spec shares tt]
    set op [noise_model::read_figures [file join $folder run.log]]
    set shares [noise_model::read_figures [file join $folder post.log]]
    set gamma [noise_model::device_gamma [file join $::work noise_model] [noise_model::tt_header 27] \
        netlist/vdba.spice XM1A $op 300.15]
    lassign [noise_model::compare $op $shares $gamma 1.0 300.15 0.25] rows misses
    foreach row $rows {
        puts [format "     %-18s predicted %6.2f %%, .noise %6.2f %%, %+6.1f %%" \
            {*}[lrange $row 0 2] [expr {100*[lindex $row 3]}]]
    }
    if {[llength $misses]} {error "out of 25 %: $misses"}
    return [format ": pair device factor %.3f" $gamma]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
