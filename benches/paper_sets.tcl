# Paper component sets through illquad

package require json

namespace eval paper_sets {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable gm 119.04e-6
    variable r_tolerance 0.005
    variable r5_tolerance 0.02
    variable resistors {LP {R1 R2} HP {R3 R4} BP {R1 R3 R4}}
    variable capacitors {LP {C3 C4} HP {C1 C2} BP {C2 C3}}
}

# sets of the case file, as dicts
proc paper_sets::read_sets {path} {
    if {![file exists $path]} {
        error "paper sets: no set file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set sets {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        set fields [lmap field [split $line |] {string trim $field}]
        if {[llength $fields] != 11} {
            error "paper sets: line $number has [llength $fields] fields, not 11: $line"
        }
        lassign $fields name where kind r c r5 f0 q
        if {$kind ni {LP HP BP}} {
            error "paper sets: line $number has the unknown response '$kind'"
        }
        foreach value [list $r $c $r5 $f0 $q] {
            if {![string is double -strict $value] || $value <= 0} {
                error "paper sets: line $number has '$value' where a value above zero belongs"
            }
        }
        lappend sets [dict create name $name where $where kind $kind r $r c $c r5 $r5 f0 $f0 q $q]
    }
    if {![llength $sets]} {
        error "paper sets: $path holds no set"
    }
    return $sets
}

# equal-component gain of a set's Q, in dB
proc paper_sets::equal_gain_db {kind q} {
    if {$kind eq "BP"} {
        set k [expr {5.0 - sqrt(2.0)/$q}]
        return [expr {20*log10($k/(5.0 - $k))}]
    }
    return [expr {20*log10(3.0 - 1.0/$q)}]
}

# problems of one design against its set, empty when it agrees
proc paper_sets::compare {set design} {
    variable r_tolerance
    variable r5_tolerance
    variable resistors
    variable capacitors
    set problems {}
    set kind [dict get $set kind]
    if {![dict exists $design components]} {
        return [list "the design has no components"]
    }
    set components [dict get $design components]
    foreach name [concat [dict get $resistors $kind] [dict get $capacitors $kind] R5] {
        if {![dict exists $components $name] || ![string is double -strict [dict get $components $name]]} {
            return [list "the design has no value for $name"]
        }
    }
    foreach name [dict get $resistors $kind] {
        set error [expr {[dict get $components $name]/[dict get $set r] - 1.0}]
        if {abs($error) > $r_tolerance} {
            lappend problems [format "%s is %.2f %% from the set's R" $name [expr {100*$error}]]
        }
    }
    foreach name [dict get $capacitors $kind] {
        if {abs([dict get $components $name]/[dict get $set c] - 1.0) > 1e-9} {
            lappend problems "$name is not the set's C"
        }
    }
    set error [expr {[dict get $components R5]/[dict get $set r5] - 1.0}]
    if {abs($error) > $r5_tolerance} {
        lappend problems [format "R5 is %.2f %% from the set's R5" [expr {100*$error}]]
    }
    return $problems
}

# size one set with illquad, giving the design or the refusal
proc paper_sets::size {set folder} {
    variable root
    variable gm
    set out [file join $folder [dict get $set name].json]
    file delete -force $out
    set arguments [list size --response [string tolower [dict get $set kind]] \
        --f0 [dict get $set f0] --q [dict get $set q] \
        --gain-db [format %.6f [equal_gain_db [dict get $set kind] [dict get $set q]]] \
        --c [dict get $set c] --gm $gm --out $out]
    set status [catch {exec tclsh [file join $root bin illquad] {*}$arguments 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 2} {
            return [list refused [lindex [split [string trim $output] \n] 0]]
        }
        error "paper sets: illquad failed on [dict get $set name]: $output"
    }
    set channel [open $out]
    set text [read $channel]
    close $channel
    if {[catch {json::validate $text} valid] || !$valid || [catch {json::json2dict $text} design]} {
        error "paper sets: illquad wrote a file that is not JSON for [dict get $set name]"
    }
    return [list sized $design]
}

# size every set and report, giving {name problems} pairs
proc paper_sets::run {path folder} {
    variable gm
    file mkdir $folder
    set results {}
    puts [format "%-10s %-4s %12s %12s %-8s %s" set kind "R error" "R5 error" K verdict]
    foreach set [read_sets $path] {
        lassign [size $set $folder] state design
        if {$state eq "refused"} {
            set problems [list "illquad refused it: $design"]
            puts [format "%-10s %-4s %12s %12s %-8s %s" [dict get $set name] [dict get $set kind] - - - "miss: [lindex $problems 0]"]
        } else {
            set problems [compare $set $design]
            set first [lindex [dict get $paper_sets::resistors [dict get $set kind]] 0]
            set components [dict get $design components]
            puts [format "%-10s %-4s %+10.3f %% %+10.3f %% %-8.5g %s" [dict get $set name] [dict get $set kind] \
                [expr {100*([dict get $components $first]/[dict get $set r] - 1)}] \
                [expr {100*([dict get $components R5]/[dict get $set r5] - 1)}] [dict get $design K] \
                [expr {[llength $problems] ? "miss: [join $problems {, }]" : "agrees"}]]
        }
        lappend results [dict get $set name] $problems
    }
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cases [expr {[llength $argv] ? [lindex $argv 0] : [file join $paper_sets::root tests cases derivation component_sets.txt]}]
    if {[catch {paper_sets::run $cases [file join $paper_sets::root build paper_sets]} results]} {
        puts stderr $results
        exit 1
    }
    set misses [dict keys [dict filter $results script {name problems} {llength $problems}]]
    puts "paper sets: [expr {[dict size $results] - [llength $misses]}] of [dict size $results] agree with gm = 119.04 uS"
    exit [expr {[llength $misses] > 0}]
}
