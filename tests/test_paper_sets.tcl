# Tests of the paper sets through illquad

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches paper_sets.tcl]
set cases [file join $root tests cases paper_sets]
set listed 0

source [file join $root tests harness.tcl]

puts "-- comparison just inside and just past its tolerances"
set set [dict create name case kind LP r 10000.0 c 1e-11 r5 13320.0]
foreach {factor wanted} {1.0049 0 1.0051 1 0.9951 0 0.9949 1} {
    set design [dict create components [dict create R1 [expr {10000.0*$factor}] R2 10000.0 C3 1e-11 C4 1e-11 R5 13320.0]]
    set problems [paper_sets::compare $set $design]
    check "R1 at $factor of the set's R gives [expr {$wanted ? {a miss} : {agreement}}]" {[llength $problems] == $wanted} $problems
}
foreach {factor wanted} {1.0199 0 1.0201 1 0.9801 0 0.9799 1} {
    set design [dict create components [dict create R1 10000.0 R2 10000.0 C3 1e-11 C4 1e-11 R5 [expr {13320.0*$factor}]]]
    set problems [paper_sets::compare $set $design]
    check "R5 at $factor of the set's R5 gives [expr {$wanted ? {a miss} : {agreement}}]" {[llength $problems] == $wanted} $problems
}
set design [dict create components [dict create R1 10000.0 R2 10000.0 C3 1e-11 C4 2e-11 R5 13320.0]]
check "a capacitor that is not the set's C is a miss" {[llength [paper_sets::compare $set $design]] == 1} ""

puts "-- garbled input fails"
set design [dict create components [dict create R1 10000.0 R2 10000.0 C3 1e-11 C4 1e-11]]
check "a design without R5 is a miss" {[string match "*no value for R5*" [paper_sets::compare $set $design]]} ""
set design [dict create components [dict create R1 abc R2 10000.0 C3 1e-11 C4 1e-11 R5 13320.0]]
check "a design with a value that is not a number is a miss" {[llength [paper_sets::compare $set $design]]} ""
foreach {file fragment} {
    garbled_fields.txt "not 11" garbled_value.txt "value above zero" unknown_response.txt "unknown response"
    empty.txt "holds no set" no_such_file.txt "no set file"
} {
    set status [catch {paper_sets::read_sets [file join $cases $file]} message]
    check "$file fails" {$status == 1 && [string match "*$fragment*" $message]} $message
}

puts "-- the nine sets of Tables 7 to 9"
set misses {}
set channel [open [file join $root signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^illquad:miss:paper_set_([a-z0-9_]+)\s} $line -> name]} {lappend misses $name}
}
close $channel
set results [paper_sets::run [file join $root tests cases derivation component_sets.txt] [file join $root build tests paper_sets]]
foreach {name problems} $results {
    set key [string map {. _} [string tolower $name]]
    if {![llength $problems]} {
        check "$name agrees within 0.5 % on R and 2 % on R5" {$key ni $misses} "listed as illquad:miss:paper_set_$key on signoff/pending, but it agrees"
    } elseif {$key in $misses} {
        incr listed
        puts "miss $name: [join $problems {, }] (listed as illquad:miss:paper_set_$key)"
    } else {
        check "$name agrees within 0.5 % on R and 2 % on R5" 0 [join $problems {, }]
    }
}
# the four sets that the statement of work names agree, or are listed misses
foreach name {table7.LP table7.HP table7.BP table9.2} {
    set key [string map {. _} [string tolower $name]]
    if {[llength [dict get $results $name]] && $key in $misses} {
        puts "MISS $name, a set that the statement of work names (listed as illquad:miss:paper_set_$key)"
        continue
    }
    check "$name, a set that the statement of work names, agrees" {![llength [dict get $results $name]]} [dict get $results $name]
}

puts "$listed listed misses"
puts "$passed passed, $failed failed"
