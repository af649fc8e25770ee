# illquad values with SPICE suffixes

package require cmdline

namespace eval illquad::units {
    variable scale {
        t 1e12 g 1e9 meg 1e6 k 1e3 "" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15
    }
}

# raise a bad-input error, which the command turns into exit status 2
proc illquad::refuse {message} {
    return -code error -errorcode {ILLQUAD INPUT} $message
}

# read a number with an optional SPICE suffix
proc illquad::units::value {text option} {
    variable scale
    set text [string trim $text]
    if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $text]} {
        illquad::refuse "$option must be a finite number, got '$text'"
    }
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        illquad::refuse "$option is not a number: '$text'"
    }
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        illquad::refuse "$option has an unknown suffix '$suffix' in '$text' (use t g meg k m u n p f)"
    }

    # overflow shows as an error or as a value beyond any double
    if {[catch {expr {double($number)*[dict get $scale $suffix]}} result] || abs($result) > 1e300} {
        illquad::refuse "$option is out of range: '$text'"
    }
    return $result
}

# print a value in engineering notation
proc illquad::units::show {value unit {digits 5}} {
    if {$value == 0} {return "0 $unit"}
    if {abs($value) >= 1e15 || abs($value) < 1e-15} {
        return "[format %.*g $digits $value] $unit"
    }
    set prefixes {-15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G 12 T}
    set exponent [expr {int(floor(log10(abs($value))/3.0))*3}]
    set exponent [expr {max(-15, min(12, $exponent))}]
    set mantissa [expr {$value/pow(10, $exponent)}]
    set text [format %.*g $digits $mantissa]
    return "$text [dict get $prefixes $exponent]$unit"
}

# read the options into a dict, refusing repeats and leftovers
proc illquad::read_options {arguments options required} {
    set given {}
    while {[set status [cmdline::getopt arguments $options name value]] > 0} {
        if {[dict exists $given $name]} {
            illquad::refuse "--$name is given twice"
        }
        dict set given $name $value
    }
    if {$status < 0} {
        set token [lindex $arguments 0]
        if {[regexp {Option "(.*)" requires an argument} $value -> name]} {
            illquad::refuse "--$name needs a value"
        }
        illquad::refuse "unknown option $token"
    }
    if {[llength $arguments]} {
        illquad::refuse "unexpected argument '[lindex $arguments 0]'"
    }
    foreach name $required {
        if {![dict exists $given $name]} {
            illquad::refuse "missing --$name"
        }
    }
    return $given
}

# write a file whole: beside its target first, then renamed over it
proc illquad::write_whole {out text} {
    if {[file exists $out] && [file type $out] ne "file"} {
        illquad::refuse "cannot write $out: it is a [file type $out], not a regular file"
    }
    set temporary $out.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $out
    } problem]} {
        catch {close $channel}
        file delete -force $temporary
        illquad::refuse "cannot write $out: $problem"
    }
}
