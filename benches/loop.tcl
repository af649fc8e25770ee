# Loop gain by Tian's method

namespace eval loop {}

# split one net of a subcircuit into a driver side and a load side
#
# Each move names an instance and the position of one of its nodes (1 is the
# first node after the name). Those pins go to the net NET_drive, and a
# probe source from NET to NET_drive with a current source into NET is put in
# before the subcircuit ends, so the loop is broken there and nowhere else.
proc loop::rewrite {text subckt net moves} {
    set lines [split $text \n]
    set inside 0
    set found 0
    set pending $moves
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            if {[llength $pending]} {
                error "loop: no instance [join $pending {, }] in subcircuit $subckt"
            }
            lappend result "vloop_probe $net ${net}_drive dc 0 ac 0" "iloop_probe 0 $net dc 0 ac 0"
            set inside 0
        } elseif {$inside} {
            foreach move $pending {
                lassign [split $move :] instance position
                if {![string equal -nocase [lindex $words 0] $instance]} continue
                if {![string is integer -strict $position] || $position < 1 || $position >= [llength $words]} {
                    error "loop: $instance has no node $position"
                }
                if {[lindex $words $position] ne $net} {
                    error "loop: node $position of $instance is [lindex $words $position], not $net"
                }
                set words [lreplace $words $position $position ${net}_drive]
                set line [join $words " "]
                set pending [lsearch -all -inline -not -exact $pending $move]
            }
        }
        lappend result $line
    }
    if {!$found} {
        error "loop: no subcircuit $subckt"
    }
    return [join $result \n]
}

# control lines of both runs, writing frequency and the loop gain T
#
# The probe lies inside an instance, so its source and net are named by the
# instance path (xdut.xgm gives v.xdut.xgm.vloop_probe and xdut.xgm.g_drive).
# The voltage is read on the driver side, which is always a net of the
# instance's own, and the injected 1 V is added back in the first run: a net
# that is a port of the subcircuit has no name inside the instance.
proc loop::control {path net start stop points} {
    set voltage v.$path.vloop_probe
    set current i.$path.iloop_probe
    set node v($path.${net}_drive)
    return [join [list \
        ".control" \
        "set num_threads=1" \
        "alter $voltage acmag=1" \
        "ac dec $points $start $stop" \
        "let v_inject = $node + 1" \
        "let i_inject = i($voltage)" \
        "alter $voltage acmag=0" \
        "alter $current acmag=1" \
        "ac dec $points $start $stop" \
        "let d = 2*(ac1.i_inject*$node - ac1.v_inject*i($voltage)) + ac1.v_inject + i($voltage)" \
        "let t = -1/(1 - 1/d)" \
        "let t_re = real(t)" \
        "let t_im = imag(t)" \
        "wrdata loop_gain.txt t_re t_im" \
        ".endc"] \n]
}

# read wrdata columns: frequency, real part, frequency, imaginary part
proc loop::read_gain {path} {
    if {![file exists $path]} {
        error "loop: no loop gain file $path"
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
            error "loop: line $number of $path is not 'f re f im': $line"
        }
        foreach word $words {
            if {![string is double -strict $word] || [catch {expr {abs($word) < Inf}} finite] || !$finite} {
                error "loop: line $number of $path holds '$word', not a number"
            }
        }
        lappend points [list [lindex $words 0] [lindex $words 1] [lindex $words 3]]
    }
    if {[llength $points] < 2} {
        error "loop: $path holds [llength $points] points"
    }
    return $points
}

# DC gain, unity-gain frequency and phase margin of T
#
# The phase is unwrapped from the first point, where a negative feedback loop
# has T near the positive real axis. A loop whose gain never falls to 1 in the
# sweep, or starts below 1, has no margin to give, so it is refused.
proc loop::margin {points} {
    set pi [expr {acos(-1.0)}]
    set previous ""
    set unwrapped {}
    foreach point $points {
        lassign $point frequency real imag
        set magnitude [expr {hypot($real, $imag)}]
        if {$magnitude == 0.0} {
            error "loop: T is zero at [format %.4g $frequency] Hz"
        }
        set phase [expr {atan2($imag, $real)*180.0/$pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        set previous $phase
        lappend unwrapped [list $frequency [expr {20.0*log10($magnitude)}] $phase]
    }
    set first [lindex $unwrapped 0]
    if {[lindex $first 1] <= 0.0} {
        error "loop: |T| is [format %.2f [lindex $first 1]] dB at the first point, below 0 dB"
    }
    if {abs([lindex $first 2]) > 90.0} {
        error "loop: T starts at [format %.1f [lindex $first 2]] degrees, not as a negative feedback loop"
    }
    foreach point [lrange $unwrapped 1 end] {
        lassign $first f1 g1 p1
        lassign $point f2 g2 p2
        if {$g1 > 0.0 && $g2 <= 0.0} {
            set fraction [expr {$g1/($g1 - $g2)}]
            set unity [expr {exp(log($f1) + $fraction*(log($f2) - log($f1)))}]
            set phase [expr {$p1 + $fraction*($p2 - $p1)}]
            return [dict create dc_db [lindex $unwrapped 0 1] unity_hz $unity margin_deg [expr {180.0 + $phase}]]
        }
        set first $point
    }
    error "loop: |T| stays above 0 dB up to [format %.4g [lindex $unwrapped end 0]] Hz"
}

# write the run deck, run ngspice and return the figures
proc loop::run {folder header netlist environment subckt path net moves} {
    foreach file [list $header $netlist $environment] {
        if {![file exists $file]} {error "loop: no file $file"}
    }
    set channel [open $netlist]
    set cells [read $channel]
    close $channel
    set channel [open $environment]
    set bench [read $channel]
    close $channel
    set bench [regsub {(?n)^\.end\s*$} $bench ""]

    set deck [file join $folder loop.cir]
    set channel [open $deck w]
    puts $channel "* Loop gain of $subckt at net $net"
    puts $channel ".include $header"
    puts $channel [loop::rewrite $cells $subckt $net $moves]
    puts $channel $bench
    puts $channel [loop::control $path $net 1e3 1e10 20]
    puts $channel ".end"
    close $channel

    file delete -force [file join $folder loop_gain.txt]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b loop.cir > loop.log 2>&1"} problem]
    set channel [open [file join $folder loop.log]]
    set log [read $channel]
    close $channel
    if {$status || [regexp {(?n)^\s*(Error|ERROR|Fatal)} $log]} {
        error "loop: ngspice failed, see [file join $folder loop.log]"
    }
    return [loop::margin [loop::read_gain [file join $folder loop_gain.txt]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh benches/loop.tcl ENVIRONMENT SUBCKT PATH NET INSTANCE:NODE ..."
        exit 2
    }
    set moves [lassign $argv environment subckt path net]
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
            if {![info exists env($name)]} {error "loop: $name is not set"}
        }
        set figures [loop::run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $environment $subckt $path $net $moves]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "loop_dc_db = %.3f" [dict get $figures dc_db]]
    puts [format "loop_unity_mhz = %.4f" [expr {[dict get $figures unity_hz]/1e6}]]
    puts [format "loop_margin_deg = %.3f" [dict get $figures margin_deg]]
}
