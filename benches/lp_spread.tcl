# Spread of K over the corners of the low-pass block

set here [file dirname [file normalize [info script]]]
source [file join $here lp_ac.tcl]
source [file join [file dirname $here] lib illquad lut_sweep.tcl]

namespace eval lp_spread {
    variable keys {name process vdd temp res cap}
}

# corners of a limits file, in its order, as dicts of its keys
#
# Only the keys of the sky130 corners are read. A corner with params, another
# key or one passive level without the other is refused, because this bench
# would not run it as signoff does.
proc lp_spread::corners {path} {
    variable keys
    if {![file exists $path]} {
        error "lp_spread: no limits file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners {}
    set inside 0
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set line [string trim [regsub {\s#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {lappend corners $corner}
            set inside [expr {$line eq {[[corner]]}}]
            set corner [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "lp_spread: line $number of $path is not 'key = value': $line"
        }
        if {$key ni $keys} {
            error "lp_spread: a corner of $path has '$key', which this bench does not apply"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } else {
            compare::number $value "$key on line $number of $path"
        }
        dict set corner $key $value
    }
    if {![llength $corners]} {
        error "lp_spread: no corners in $path"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "lp_spread: a corner of $path has no $key: $corner"
            }
        }
        if {[dict exists $corner res] != [dict exists $corner cap]} {
            error "lp_spread: corner [dict get $corner name] sets one passive level without the other"
        }
    }
    return $corners
}

# kit lines of one corner's header, as illquad writes them
proc lp_spread::kit_lines {corner} {
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    split [illquad::lut::sweep::models [dict get $corner process] [dict get $corner temp] $res $cap] \n
}

# header of one corner: the kit's lines, vdd and signoff's own lines
#
# signoff's header of this run's corner must hold exactly the kit lines that
# illquad writes for that corner, so that every other corner is built as
# signoff would build it. Its other lines (options, seed, project includes)
# are kept for every corner.
proc lp_spread::headers {signoff_header own corners} {
    set lines [split [string trim $signoff_header] \n]
    set kit {}
    set project {}
    foreach line $lines {
        if {[regexp {^\*} $line] || [regexp -nocase {^\.param\s+vdd\s*=} $line]} continue
        if {[regexp -nocase {^\.temp\s} $line]
                || [regexp {^\.param (MC_MM_SWITCH|MC_PR_SWITCH|corner_factor|process_mc_factor|mismatch_factor)=} $line]
                || [regexp {^\.include \S*/libs\.tech/combined/} $line]} {
            lappend kit $line
        } else {
            lappend project $line
        }
    }
    set found [lsearch -inline -index 1 -exact [lmap corner $corners {list $corner [dict get $corner name]}] $own]
    if {$found eq ""} {
        error "lp_spread: this run's corner $own is not in the limits file"
    }
    set expected [lp_spread::kit_lines [lindex $found 0]]
    if {$kit ne $expected} {
        error "lp_spread: signoff's header of $own differs from the kit lines that illquad writes for it:\n[join $kit \n]\nagainst\n[join $expected \n]"
    }
    set headers [dict create]
    foreach corner $corners {
        dict set headers [dict get $corner name] [join [concat [list "* [dict get $corner name]"] \
            [lp_spread::kit_lines $corner] [list ".param vdd=[dict get $corner vdd]"] $project] \n]
    }
    return $headers
}

# spread of K in percent of K at the reference corner, with the corners it picked
proc lp_spread::spread {gains reference} {
    if {![dict exists $gains $reference]} {
        error "lp_spread: no K at $reference"
    }
    lassign [compare::greatest $gains] high_name high
    lassign [compare::least $gains] low_name low
    set middle [dict get $gains $reference]
    if {$middle <= 0.0} {
        error "lp_spread: K at $reference is [format %.4g $middle], not a positive value"
    }
    return [dict create pct [expr {100.0*($high - $low)/$middle}] greatest $high_name least $low_name]
}

# K of every corner by the ac deck, then its spread
proc lp_spread::run {folder signoff_header own netlist environment limits} {
    foreach file [list $signoff_header $netlist $environment] {
        if {![file exists $file]} {error "lp_spread: no file $file"}
    }
    set corners [lp_spread::corners $limits]
    set channel [open $signoff_header]
    set headers [lp_spread::headers [read $channel] $own $corners]
    close $channel
    set gains [dict create]
    dict for {name header} $headers {
        set corner_folder [file join $folder $name]
        file mkdir $corner_folder
        set header_path [file join $corner_folder header.spice]
        set channel [open $header_path w]
        puts $channel $header
        close $channel
        set channel [open [file join $corner_folder lp_ac.cir] w]
        puts -nonewline $channel [lp_ac::deck $header_path $netlist $environment]
        close $channel
        file delete -force [file join $corner_folder lp_ac.txt]
        lp_ac::ngspice $corner_folder lp_ac.cir
        set unwrapped [lp_ac::unwrap [lp_ac::read_response [file join $corner_folder lp_ac.txt]]]
        dict set gains $name [lindex $unwrapped 0 1]
        puts stderr [format "lp_spread: %s K = %.5f" $name [dict get $gains $name]]
    }
    return [dict merge [lp_spread::spread $gains tt] [dict create gains $gains]]
}

# print K of each corner and the spread
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/lp_spread.tcl LIMITS ENVIRONMENT"
        exit 2
    }
    lassign $argv limits environment
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
            if {![info exists env($name)]} {error "lp_spread: $name is not set"}
        }
        set result [lp_spread::run $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_CORNER) \
            $env(SIGNOFF_NETLIST) $environment $limits]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name gain} [dict get $result gains] {
        puts [format "k_%s = %.6f" $name $gain]
    }
    puts [format "k_spread_pct = %.4f" [dict get $result pct]]
}
