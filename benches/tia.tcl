# TIA bench at one corner

namespace eval tia_bench {
    variable folder [file dirname [file normalize [info script]]]
    variable figures {idd_ua r5_ohm tail_ua quiescent_ua zt_ohm lag_deg}
}
source [file join $tia_bench::folder loop.tcl]
source [file join $tia_bench::folder thd.tcl]

# text of a file, refused when missing
proc tia_bench::read_file {path} {
    if {![file isfile $path]} {
        error "tia bench: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# figures printed as 'name = number', each of the bench's names exactly once
proc tia_bench::read_figures {log} {
    variable figures
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)} $line]} {
            error "tia bench: ngspice says: [string trim $line]"
        }
        if {![regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} continue
        if {$name ni $figures} continue
        if {[dict exists $found $name]} {
            error "tia bench: $name is printed twice"
        }
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "tia bench: $name is not a number: '$value'"
        }
        dict set found $name $value
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "tia bench: no figure $name in the log"
        }
    }
    return $found
}

# input-referred noise at 1 MHz of the amplifier alone and of R5, from the noise of each source at W
#
# With Z fed by a current source, R5's thermal noise reaches W whole. It is
# the filter's own line of the noise budget, so it is taken out of the
# amplifier's figure and given apart.
proc tia_bench::read_noise {path} {
    set text [read_file $path]
    set r5 0.0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "tia bench: $path: $name is not a number: '$value'"
        }
        if {$name in {inoise_spectrum onoise_spectrum}} {
            set spectrum($name) $value
        } elseif {[regexp {^onoise_r\.xdut\.xr5[0-9]+\.x0\.r[a-z]+$} $name]} {
            set r5 [expr {$r5 + $value*$value}]
            incr found
        }
    }
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![info exists spectrum($name)] || $spectrum($name) <= 0} {
            error "tia bench: $path has no $name"
        }
    }
    if {!$found} {
        error "tia bench: $path has no noise of R5 (xdut.xr5*)"
    }
    set gain [expr {$spectrum(onoise_spectrum)/$spectrum(inoise_spectrum)}]
    set amplifier [expr {$spectrum(onoise_spectrum)**2 - $r5}]
    if {$amplifier <= 0} {
        error "tia bench: R5's noise is all of the noise at W in $path"
    }
    return [dict create noise_nv [expr {sqrt($amplifier)/$gain*1e9}] noise_r5_nv [expr {sqrt($r5)/$gain*1e9}]]
}

# run the bench and the loop probe in a folder, with a model header and the cells' netlists
proc tia_bench::run {folder header netlists} {
    set benches $tia_bench::folder

    # gather the cells in one file, and refuse a missing header
    file mkdir $folder
    set cells [file join $folder cells.spice]
    set text ""
    foreach netlist $netlists {
        append text [read_file $netlist] \n
    }
    set channel [open $cells w]
    puts -nonewline $channel $text
    close $channel
    read_file $header

    # write and run the figures deck
    set bench [read_file [file join $benches tia.sp]]
    set deck [file join $folder tia.cir]
    set channel [open $deck w]
    puts $channel "* TIA bench"
    puts $channel ".include [file normalize $header]"
    puts $channel ".include $cells"
    puts $channel [join [lrange [split $bench \n] 1 end] \n]
    close $channel
    file delete -force [file join $folder tia_thd.txt]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b tia.cir > tia.log 2>&1"}]
    set log [read_file [file join $folder tia.log]]
    if {$status} {
        error "tia bench: ngspice failed, see [file join $folder tia.log]"
    }
    set result [read_figures $log]

    # refer the noise at W to VCM, without R5's own
    set result [dict merge $result [read_noise [file join $folder tia_noise.txt]]]

    # THD of W from its last ten periods
    lassign [thd::read_wrdata [file join $folder tia_thd.txt]] times values
    dict set result thd_db [thd::db $times $values 100e3]

    # loop gain by Tian's probe, Z broken at the gate of the input device
    set loop [loop::run $folder [file normalize $header] $cells [file join $benches tia_loop.sp] tia xdut Z {XM1:2}]
    dict set result loop_dc_db [dict get $loop dc_db]
    dict set result loop_unity_mhz [expr {[dict get $loop unity_hz]/1e6}]
    dict set result loop_margin_deg [dict get $loop margin_deg]
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh benches/tia.tcl FOLDER HEADER NETLIST ..."
        exit 2
    }
    set netlists [lassign $argv folder header]
    if {[catch {tia_bench::run $folder $header $netlists} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
