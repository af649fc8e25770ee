# Filter around an ideal VDBA

package require json

namespace eval ideal_filter {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # components of each response, Table 2 of Single VDBA based Multifunction Filter
    variable sets {
        lp {R1 R2 C3 C4 R5}
        hp {C1 C2 R3 R4 R5}
        bp {R1 C2 R3 C3 R4 R5}
    }
    variable tolerances {f0 0.01 q 0.02}
}

# a finite number above zero
proc ideal_filter::positive {value} {
    expr {[string is double -strict $value] && ![catch {expr {$value > 0 && $value < Inf}} good] && $good}
}

# refuse a set with a component missing, extra or not a positive number
proc ideal_filter::check_components {response components source} {
    variable sets
    if {![dict exists $sets $response]} {
        error "ideal_filter: $source has response '$response', not lp, hp or bp"
    }
    if {[catch {dict keys $components} names]} {
        error "ideal_filter: the components of $source are not a set of names and values"
    }
    foreach name [dict get $sets $response] {
        if {$name ni $names} {
            error "ideal_filter: $source lacks component $name of the $response set"
        }
        if {![positive [dict get $components $name]]} {
            error "ideal_filter: $name of $source is '[dict get $components $name]', not a positive number"
        }
    }
    foreach name $names {
        if {$name ni [dict get $sets $response]} {
            error "ideal_filter: $source has $name, which is not in the $response set"
        }
    }
}

# response, components, gm and predicted f0 and Q of an illquad JSON file
proc ideal_filter::read_design {path} {
    if {![file exists $path]} {
        error "ideal_filter: no JSON file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::validate $text} valid] || !$valid || [catch {json::json2dict $text} design]} {
        error "ideal_filter: $path is not JSON"
    }
    set fields {}
    foreach key {response components gm {predicted f0} {predicted q}} {
        if {[catch {dict get $design {*}$key} value]} {
            error "ideal_filter: $path has no [join $key .]"
        }
        dict set fields [join $key _] $value
    }
    check_components [dict get $fields response] [dict get $fields components] $path
    foreach key {gm predicted_f0 predicted_q} {
        if {![positive [dict get $fields $key]]} {
            error "ideal_filter: [string map {_ .} $key] of $path is '[dict get $fields $key]', not a positive number"
        }
    }
    return [dict create response [dict get $fields response] components [dict get $fields components] \
        gm [dict get $fields gm] predicted [dict create f0 [dict get $fields predicted_f0] q [dict get $fields predicted_q]]]
}

# f0 and q lines of an ngspice log, each there once and a number
proc ideal_filter::read_figures {path} {
    if {![file exists $path]} {
        error "ideal_filter: no ngspice log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(f0|q)\M} $line -> name]} continue
        if {![regexp {^\s*(?:f0|q)\s*=\s*(\S+)\s*$} $line -> value]
                || ![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "ideal_filter: line $number of $path is not '$name = <number>': $line"
        }
        if {[dict exists $figures $name]} {
            error "ideal_filter: $path gives $name twice, again on line $number"
        }
        dict set figures $name $value
    }
    foreach name {f0 q} {
        if {![dict exists $figures $name]} {
            error "ideal_filter: $path gives no $name line"
        }
    }
    return $figures
}

# verdict and relative error of a measured figure against its prediction
proc ideal_filter::compare {predicted measured tolerance} {
    foreach value [list $predicted $measured $tolerance] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "ideal_filter: '$value' is not a number"
        }
    }
    if {$predicted == 0} {
        error "ideal_filter: a prediction of 0 has no relative error"
    }
    set relative [expr {double($measured)/$predicted - 1.0}]
    return [list [expr {abs($relative) <= $tolerance ? "pass" : "fail"}] $relative]
}

# write params.spice and the deck into folder, run ngspice there and return f0 and q
#
# The deck is copied next to params.spice, so that its .include finds this
# run's values and no stray params.spice elsewhere.
proc ideal_filter::simulate {folder response components gm} {
    variable root
    variable sets
    check_components $response $components "the $response set"
    if {![positive $gm]} {
        error "ideal_filter: gm is '$gm', not a positive number"
    }
    set words {}
    foreach name [dict get $sets $response] {
        lappend words [format %s=%.10g [string tolower $name] [dict get $components $name]]
    }
    lappend words [format gm=%.10g $gm]

    file mkdir $folder
    set deck ideal_$response.sp
    set log ideal_$response.log
    foreach file [list params.spice $deck $log] {
        file delete -force [file join $folder $file]
    }
    set channel [open [file join $folder params.spice] w]
    puts $channel ".param [join $words]"
    close $channel
    file copy [file join $root benches $deck] [file join $folder $deck]

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck >& $log} problem]
    cd $here
    set log [file join $folder $log]
    if {![file exists $log]} {
        error "ideal_filter: ngspice did not run: $problem"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set fault [regexp -inline -line {^\s*(?:Error|ERROR|Fatal).*$|^.*aborted.*$} $text]
    if {$status || [llength $fault]} {
        error "ideal_filter: ngspice failed, see $log: [string trim [lindex [concat $fault [list $problem]] 0]]"
    }
    return [read_figures $log]
}

# predicted, measured, error and verdict of f0 and Q of one illquad JSON file, run in folder
proc ideal_filter::run {path folder} {
    variable tolerances
    set design [read_design $path]
    set measured [simulate $folder [dict get $design response] [dict get $design components] [dict get $design gm]]
    set result [dict create response [dict get $design response]]
    dict for {name tolerance} $tolerances {
        set predicted [dict get $design predicted $name]
        lassign [compare $predicted [dict get $measured $name] $tolerance] verdict relative
        dict set result $name [dict create predicted $predicted measured [dict get $measured $name] \
            error $relative tolerance $tolerance verdict $verdict]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/ideal_filter.tcl FILE.json ?NAME?"
        exit 1
    }
    lassign $argv path name
    if {$name eq ""} {
        set name [file rootname [file tail $path]]
    }
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
        puts stderr "ideal_filter: run name '$name' is not a plain folder name"
        exit 1
    }
    set folder [file join $ideal_filter::root build ideal_filter $name]
    puts "ideal_filter: $path, run in $folder"
    if {[catch {ideal_filter::run $path $folder} result]} {
        puts stderr $result
        exit 1
    }
    set agreed 1
    foreach name {f0 q} {
        set figure [dict get $result $name]
        puts [format "%-2s predicted %.7g, measured %.7g, error %+.4f %% against %g %%: %s" $name \
            [dict get $figure predicted] [dict get $figure measured] [expr {100.0*[dict get $figure error]}] \
            [expr {100.0*[dict get $figure tolerance]}] [dict get $figure verdict]]
        if {[dict get $figure verdict] ne "pass"} {
            set agreed 0
        }
    }
    exit [expr {!$agreed}]
}
