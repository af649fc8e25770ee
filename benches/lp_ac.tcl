# AC figures of the low-pass block

source [file join [file dirname [file normalize [info script]]] compare.tcl]

namespace eval lp_ac {
    variable pi [expr {acos(-1.0)}]

    # inner nets of biquad_lp that a chain of resistor units never passes through
    variable inner_nets {a b w z vn}

    # passives of the RC reference: ends of each and the kind of device
    variable groups {
        r1 {resistor VIN a}
        r2 {resistor a b}
        c3 {capacitor b VSS}
        c4 {capacitor a {VOUT w}}
    }
}

# net name as compared, the pieces of an "rc" extraction (NET__*) joined to NET
proc lp_ac::net {name} {
    set name [string tolower $name]
    regsub {^(.+?)__.*$} $name {\1} name
    return $name
}

# logical lines of a SPICE text, continuations joined and comments dropped
proc lp_ac::lines {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} continue
        regsub {\s[;$].*$} $line "" line
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {![llength $result]} {
                error "lp_ac: a continuation line opens the netlist: $line"
            }
            lset result end "[lindex $result end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# ports, .param lines and kit passives of one subcircuit
#
# A device is an X line whose model is a res_high_po or a MiM capacitor. Its
# nodes are the words between the instance name and the model, which is the
# last word before the first name=value.
proc lp_ac::read_subckt {text name} {
    set found 0
    set inside 0
    set ports {}
    set params {}
    set devices {}
    foreach line [lp_ac::lines $text] {
        regsub -all {\s*=\s*} $line "=" line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside} {
                error "lp_ac: subcircuit [lindex $words 1] is opened inside $name"
            }
            if {[string equal -nocase [lindex $words 1] $name]} {
                if {$found} {error "lp_ac: subcircuit $name is defined twice"}
                set found 1
                set inside 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports [lp_ac::net $word]
                }
            }
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$first eq ".param"} {
            lappend params $line
            continue
        }
        if {![string match x* $first]} continue

        set model_index [llength $words]
        for {set index 1} {$index < [llength $words]} {incr index} {
            if {[string first = [lindex $words $index]] >= 0} {
                set model_index $index
                break
            }
        }
        incr model_index -1
        set model [string tolower [lindex $words $model_index]]
        if {[regexp {^sky130_fd_pr__res_high_po(_[0-9]+p[0-9]+)?$} $model]} {
            set kind resistor
            set count 3
        } elseif {[regexp {^sky130_fd_pr__cap_mim_m3_[12]$} $model]} {
            set kind capacitor
            set count 2
        } else {
            continue
        }
        set nodes [lrange $words 1 [expr {$model_index - 1}]]
        if {[llength $nodes] != $count} {
            error "lp_ac: [lindex $words 0] ($model) has [llength $nodes] nodes, not $count: $line"
        }
        lappend devices [dict create instance [lindex $words 0] kind $kind model [lindex $words $model_index] \
            nodes [lmap node $nodes {lp_ac::net $node}] params [lrange $words [expr {$model_index + 1}] end]]
    }
    if {!$found} {
        error "lp_ac: no subcircuit $name in the netlist"
    }
    if {$inside} {
        error "lp_ac: subcircuit $name has no .ends"
    }
    return [dict create ports $ports params $params devices $devices]
}

# chains of resistor units in series from one net to another
#
# A chain passes only through nets that join exactly two units' ends and are
# neither ports nor named inner nets, so a branch to a third unit ends it
# there. Chains in parallel are all returned.
proc lp_ac::chains {devices from to stops} {
    set resistors [lmap device $devices {
        if {[dict get $device kind] ne "resistor"} continue
        set device
    }]
    set ends [dict create]
    foreach device $resistors {
        foreach node [lrange [dict get $device nodes] 0 1] {
            dict lappend ends $node $device
        }
    }
    set chains {}
    if {![dict exists $ends $from]} {
        return {}
    }
    foreach start [dict get $ends $from] {
        set chain [list $start]
        set node $from
        set device $start
        while 1 {
            lassign [dict get $device nodes] one two
            set node [expr {$one eq $node ? $two : $one}]
            if {$node eq $to} {
                lappend chains $chain
                break
            }
            if {$node eq $from || $node in $stops || [llength [dict get $ends $node]] != 2} break
            set next [lsearch -inline -not -exact [dict get $ends $node] $device]
            if {$next eq "" || $next in $chain} break
            lappend chain $next
            set device $next
        }
    }
    return $chains
}

# R1, R2, C3 and C4 of biquad_lp: each group's devices and its two ends
proc lp_ac::find_passives {text} {
    variable groups
    variable inner_nets
    set cell [lp_ac::read_subckt $text biquad_lp]
    set ports [dict get $cell ports]
    foreach port {vin vout vss} {
        if {$port ni $ports} {
            error "lp_ac: subcircuit biquad_lp has no port [string toupper $port] (ports: $ports)"
        }
    }
    set stops [concat $ports $inner_nets]
    set result [dict create params [dict get $cell params]]
    dict for {group description} $groups {
        lassign $description kind from targets
        set from [lp_ac::net $from]
        set found {}
        set reached ""
        foreach target $targets {
            set target [lp_ac::net $target]
            if {$kind eq "resistor"} {
                set chains [lp_ac::chains [dict get $cell devices] $from $target $stops]
                set members [concat {*}$chains]
            } else {
                set members [lmap device [dict get $cell devices] {
                    if {[dict get $device kind] ne "capacitor"} continue
                    set nodes [dict get $device nodes]
                    if {[lsort $nodes] ne [lsort [list $from $target]]} continue
                    set device
                }]
            }
            if {[llength $members]} {
                if {$reached ne ""} {
                    error "lp_ac: [string toupper $group] is found both from $from to $reached and to $target"
                }
                set found $members
                set reached $target
            }
        }
        if {![llength $found]} {
            set what [expr {$kind eq "resistor" ? "res_high_po path" : "MiM capacitor"}]
            error "lp_ac: no $what from $from to [join $targets { or }] in biquad_lp, so [string toupper $group] is missing"
        }
        dict set result $group [dict create kind $kind from $from to $reached devices $found]
    }
    return $result
}

# side deck that measures each group on its own, at the corner of the header
#
# Each group's first end is driven and its other end, every body and every
# other net go to ground. Nets inside a chain are renamed per group, because
# an extraction's names (a_n80_400#) are not safe as ngspice nodes.
proc lp_ac::side_deck {header passives} {
    set lines [list "* Passives of biquad_lp at the corner" ".include $header"]
    lappend lines {*}[dict get $passives params]
    set prints {}
    foreach group {r1 r2 c3 c4} {
        set description [dict get $passives $group]
        set from [dict get $description from]
        set to [dict get $description to]
        set inner [dict create]
        if {[dict get $description kind] eq "resistor"} {
            foreach device [dict get $description devices] {
                foreach node [lrange [dict get $device nodes] 0 1] {
                    if {$node ne $from && $node ne $to && ![dict exists $inner $node]} {
                        dict set inner $node ${group}_n[expr {[dict size $inner] + 1}]
                    }
                }
            }
        }
        set number 0
        foreach device [dict get $description devices] {
            set nodes [lmap node [dict get $device nodes] {
                if {$node eq $from} {
                    set node ${group}_in
                } elseif {[dict exists $inner $node]} {
                    dict get $inner $node
                } else {
                    set node 0
                }
            }]
            lappend lines "x${group}_[incr number] [join $nodes] [dict get $device model] [join [dict get $device params]]"
        }
        if {[dict get $description kind] eq "resistor"} {
            lappend lines "v$group ${group}_in 0 dc 1"
        } else {
            lappend lines "v$group ${group}_in 0 dc 0 ac 1"
        }
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach group {r1 r2} {
        lappend lines "let ${group}_ohm = -1/i(v$group)" "echo \"${group}_ohm = \$&${group}_ohm\""
    }
    lappend lines "ac lin 1 1e6 1e6"
    foreach group {c3 c4} {
        lappend lines "let ${group}_pf = imag(-i(v$group))/(2*pi*1e6)*1e12" "echo \"${group}_pf = \$&${group}_pf\""
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# run one deck in its folder, refusing a failed run
proc lp_ac::ngspice {folder deck} {
    set log [file rootname $deck].log
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} problem]
    if {![file exists [file join $folder $log]]} {
        error "lp_ac: ngspice wrote no log for $deck: $problem"
    }
    set channel [open [file join $folder $log]]
    set text [read $channel]
    close $channel
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)|simulation\(s\) aborted|Timestep too small|no such vector|Undefined parameter|Unable to open|could not find}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            error "lp_ac: ngspice failed on [file join $folder $deck] ('[string trim $line]'), see $log"
        }
    }
    if {$status} {
        error "lp_ac: ngspice failed on [file join $folder $deck]: $problem"
    }
    return $text
}

# named figures of a log, each once and a finite number
proc lp_ac::figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $figures $name]} {
                error "lp_ac: figure $name is printed twice"
            }
            dict set figures $name [compare::number $value "figure $name"]
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "lp_ac: no figure $name in the log"
        }
    }
    return $figures
}

# R1 and R2 in ohm and C3 and C4 in farad at the header's corner
proc lp_ac::measure_passives {folder header text} {
    set passives [lp_ac::find_passives $text]
    set channel [open [file join $folder lp_passives.cir] w]
    puts -nonewline $channel [lp_ac::side_deck $header $passives]
    close $channel
    set log [lp_ac::ngspice $folder lp_passives.cir]
    set figures [lp_ac::figures $log {r1_ohm r2_ohm c3_pf c4_pf}]
    set values [dict create]
    foreach group {r1 r2} {
        dict set values $group [dict get $figures ${group}_ohm]
    }
    foreach group {c3 c4} {
        dict set values $group [expr {[dict get $figures ${group}_pf]*1e-12}]
    }
    dict for {group value} $values {
        if {$value <= 0.0} {
            error "lp_ac: [string toupper $group] measures [format %.4g $value], not a positive value"
        }
    }
    return $values
}

# frequency, real and imaginary part of each point of a wrdata file
proc lp_ac::read_response {path} {
    if {![file exists $path]} {
        error "lp_ac: no response file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "lp_ac: line $number of $path is not 'f re f im': $line"
        }
        foreach word $words {
            compare::number $word "line $number of $path"
        }
        lappend points [list [lindex $words 0] [lindex $words 1] [lindex $words 3]]
    }
    if {[llength $points] < 2} {
        error "lp_ac: $path holds [llength $points] points"
    }
    return $points
}

# frequency, magnitude and phase in degrees of each point, the phase unwrapped
#
# The first point must be 1 kHz and near 0 deg, as for a non-inverting
# low-pass, so that its magnitude is the passband gain.
proc lp_ac::unwrap {points} {
    variable pi
    set unwrapped {}
    set previous ""
    foreach point $points {
        lassign $point frequency real imag
        set magnitude [expr {hypot($real, $imag)}]
        if {$magnitude == 0.0} {
            error "lp_ac: VOUT/VIN is zero at [format %.4g $frequency] Hz"
        }
        set phase [expr {atan2($imag, $real)*180.0/$pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        set previous $phase
        lappend unwrapped [list $frequency $magnitude $phase]
    }
    lassign [lindex $unwrapped 0] first_frequency passband first_phase
    if {abs($first_frequency - 1e3) > 1e-6*1e3} {
        error "lp_ac: the response starts at [format %.6g $first_frequency] Hz, not at 1 kHz"
    }
    if {abs($first_phase) > 45.0} {
        error "lp_ac: VOUT/VIN starts at [format %.1f $first_phase] deg, not as a non-inverting low-pass"
    }
    return $unwrapped
}

# gain at 1 kHz, the -90 deg crossing of the phase and the gain there
#
# f0 and the gain at f0 are interpolated on a log frequency axis between the
# two points around the first crossing.
proc lp_ac::response_figures {points} {
    set unwrapped [lp_ac::unwrap $points]
    set passband [lindex $unwrapped 0 1]
    set before [lindex $unwrapped 0]
    foreach point [lrange $unwrapped 1 end] {
        lassign $before f1 m1 p1
        lassign $point f2 m2 p2
        if {$p1 > -90.0 && $p2 <= -90.0} {
            set fraction [expr {($p1 + 90.0)/($p1 - $p2)}]
            set f0 [expr {exp(log($f1) + $fraction*(log($f2) - log($f1)))}]
            set gain_f0 [expr {exp(log($m1) + $fraction*(log($m2) - log($m1)))}]
            return [dict create gain_db [expr {20.0*log10($passband)}] f0_hz $f0 \
                q [expr {$gain_f0/$passband}] passband $passband]
        }
        set before $point
    }
    error "lp_ac: the phase of VOUT/VIN does not reach -90 deg up to [format %.4g [lindex $unwrapped end 0]] Hz"
}

# f0 of the RC reference, 1/(2 pi sqrt(R1 R2 C3 C4))
proc lp_ac::reference_hz {values} {
    variable pi
    set product 1.0
    foreach group {r1 r2 c3 c4} {
        if {![dict exists $values $group]} {
            error "lp_ac: no value of [string toupper $group]"
        }
        set value [compare::number [dict get $values $group] [string toupper $group]]
        if {$value <= 0.0} {
            error "lp_ac: [string toupper $group] is [format %.4g $value], not a positive value"
        }
        set product [expr {$product*$value}]
    }
    return [expr {1.0/(2.0*$pi*sqrt($product))}]
}

# passives, AC run and figures of one corner
proc lp_ac::run {folder header netlist environment} {
    foreach file [list $header $netlist $environment] {
        if {![file exists $file]} {error "lp_ac: no file $file"}
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set values [lp_ac::measure_passives $folder $header $text]

    set deck [lp_ac::deck $header $netlist $environment]
    set channel [open [file join $folder lp_ac.cir] w]
    puts -nonewline $channel $deck
    close $channel
    file delete -force [file join $folder lp_ac.txt]
    lp_ac::ngspice $folder lp_ac.cir
    set figures [lp_ac::response_figures [lp_ac::read_response [file join $folder lp_ac.txt]]]
    set reference [lp_ac::reference_hz $values]
    dict set figures reference_hz $reference
    dict set figures f0_ratio [expr {[dict get $figures f0_hz]/$reference}]
    return [dict merge $figures $values]
}

# AC deck of one corner: header, cells and the bench's own environment
proc lp_ac::deck {header netlist environment} {
    set channel [open $environment]
    set bench [read $channel]
    close $channel
    set bench [regsub {(?n)^\.end\s*$} $bench ""]
    return "* AC run of biquad_lp\n.include $header\n.include $netlist\n$bench\n.end\n"
}

# print the figures of one corner
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/lp_ac.tcl ENVIRONMENT"
        exit 2
    }
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists env($name)]} {error "lp_ac: $name is not set"}
        }
        set figures [lp_ac::run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [lindex $argv 0]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "f0_ratio = %.5f" [dict get $figures f0_ratio]]
    puts [format "q = %.5f" [dict get $figures q]]
    puts [format "gain_db = %.4f" [dict get $figures gain_db]]
    puts [format "f0_mhz = %.5f" [expr {[dict get $figures f0_hz]/1e6}]]
    puts [format "rc_mhz = %.5f" [expr {[dict get $figures reference_hz]/1e6}]]
    puts [format "r1_ohm = %.2f" [dict get $figures r1]]
    puts [format "r2_ohm = %.2f" [dict get $figures r2]]
    puts [format "c3_pf = %.5f" [expr {[dict get $figures c3]*1e12}]]
    puts [format "c4_pf = %.5f" [expr {[dict get $figures c4]*1e12}]]
}
