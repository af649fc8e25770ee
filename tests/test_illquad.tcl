# Tests of illquad size

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require illquad
package require json
set cases [file join $root tests cases illquad]
set work [file join $root build tests illquad]
file delete -force $work
file mkdir $work

source [file join $root tests harness.tcl]


proc read_json {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

proc near {value wanted tolerance} {
    expr {abs($value/$wanted - 1.0) <= $tolerance}
}

puts "-- values with SPICE suffixes"
foreach {text wanted} {10k 1e4 10p 1e-11 1.59meg 1.59e6 119u 119e-6 2.5MEG 2.5e6 1e3 1e3 .5m 5e-4 -3 -3.0 4.006 4.006} {
    set value [illquad::units::value $text --x]
    check "$text reads as $wanted" {[near $value $wanted 1e-12]} $value
}

puts "-- the low-pass example"
set out [file join $work lp.json]
lassign [illquad [list size --response lp --f0 1.5915meg --q 0.7071 --gain-db 4.006 --r 10k --out $out]] status output errors
check "example exits 0" {$status == 0 && $errors eq ""} "$status $errors"
check "example prints R1 = R2 = 10 kOhm" {[regexp {\| R1 +\| 10 kOhm} $output] && [regexp {\| R2 +\| 10 kOhm} $output]} $output
check "example prints C3 = C4 = 10 pF" {[regexp {\| C3 +\| 10 pF} $output] && [regexp {\| C4 +\| 10 pF} $output]} $output
check "example prints K = 1.586" {[regexp {\| K +\| 1\.58[56]} $output]} $output
check "example is the equal-component set" {[string match "*design: equal components*" $output]} $output
set design [read_json $out]
set components [dict get $design components]
check "JSON holds R1, R2, C3, C4 and R5" {[lsort [dict keys $components]] eq {C3 C4 R1 R2 R5}} [dict keys $components]
check "JSON C3 is 10 pF within 0.01 %" {[near [dict get $components C3] 1e-11 1e-4]} [dict get $components C3]
check "JSON R5 is K/gm" {[near [dict get $components R5] [expr {[dict get $design K]/[dict get $design gm]}] 1e-9]} $components
check "JSON predicted f0 is the asked one" {[near [dict get $design predicted f0] 1.5915e6 1e-6]} [dict get $design predicted]

puts "-- solved ratios meet f0, Q and gain"
foreach {response q gain_db base} {
    lp 0.7071 6 {--c 10p}   lp 2 0 {--r 10k}   lp 0.45 -6 {--c 5p}
    hp 0.7071 6 {--r 10k}   hp 1.2 2 {--c 10p}
    bp 0.7071 0 {--c 10p}   bp 10 20 {--r 14.14k}   bp 2 12 {--c 1p}
} {
    set out [file join $work ratio.json]
    lassign [illquad [list size --response $response --f0 2meg --q $q --gain-db $gain_db {*}$base --out $out]] status output errors
    if {$status != 0} {
        check "$response Q $q at $gain_db dB is sized" 0 $errors
        continue
    }
    set predicted [dict get [read_json $out] predicted]
    check "$response Q $q at $gain_db dB is sized as a ratio" {[dict get [read_json $out] design] eq "ratio"} [dict get [read_json $out] design]
    check "$response Q $q at $gain_db dB meets f0, Q and gain" {
        [near [dict get $predicted f0] 2e6 1e-6] && [near [dict get $predicted q] $q 1e-6]
        && abs([dict get $predicted gain_db] - $gain_db) < 1e-6
    } $predicted
}

puts "-- equal components within 0.01 dB of the equal-component gain"
set equal_db [expr {20*log10(3.0 - 1.0/0.7071)}]
foreach {offset wanted} {0.009 "equal components" -0.009 "equal components" 0.011 ratio -0.011 ratio} {
    set out [file join $work equal.json]
    set gain [format %.6f [expr {$equal_db + $offset}]]
    lassign [illquad [list size --response lp --f0 1meg --q 0.7071 --gain-db $gain --out $out]] status output errors
    check "gain $offset dB from the equal-component gain gives $wanted" {$status == 0 && [dict get [read_json $out] design] eq $wanted} "$status $errors"
}

puts "-- stability limit over the vdba block's k"
# place the cases 1 % either side of the Q whose K, raised by the block's k, reaches 3
set limit [expr {1.0/(3.0 - 3.0/[illquad::vdba_block::k_rise])}]
puts [format "     K reaches 3 at Q %.3f" $limit]
foreach {q wanted} [list [format %.3f [expr {0.99*$limit}]] 0 [format %.3f [expr {1.01*$limit}]] 2] {
    set gain [format %.6f [expr {20*log10(3.0 - 1.0/$q)}]]
    lassign [illquad [list size --response hp --f0 1meg --q $q --gain-db $gain]] status output errors
    check "hp Q $q exits $wanted" {$status == $wanted} "$status $errors"
}

puts "-- gain below unity limits Q"
foreach {q wanted} {0.49 0 0.51 2} {
    lassign [illquad [list size --response lp --f0 1meg --q $q --gain-db [expr {20*log10(0.5)}]]] status output errors
    check "lp Q $q at K = 0.5 exits $wanted" {$status == $wanted} "$status $errors"
}

puts "-- least spread of two roots, in both orders"
foreach {ratios wanted} {{1.5 10.7} 1.5 {10.7 1.5} 1.5 {0.5 3} 0.5 {3 0.5} 0.5} {
    check "least spread of $ratios is $wanted" {[illquad::filter::least_spread $ratios] == $wanted} [illquad::filter::least_spread $ratios]
}
check "least spread of nothing fails" {[catch {illquad::filter::least_spread {}}]} ""

puts "-- an existing output is replaced whole"
set out [file join $work existing.json]
set channel [open $out w]
puts $channel [string repeat "old content that is longer than the new file\n" 200]
close $channel
lassign [illquad [list size --response bp --f0 1meg --q 1 --gain-db 8.0814 --out $out]] status output errors
set channel [open $out]
set text [read $channel]
close $channel
check "existing output is replaced" {$status == 0 && ![string match "*old content*" $text] && [dict get [json::json2dict $text] response] eq "bp"} "$status $errors"

puts "-- bad input: exit 2, one line on stderr, nothing written"
set keep [file join $work untouched.json]
set channel [open [file join $cases bad_input.txt]]
set lines [split [read $channel] \n]
close $channel
set count 0
foreach line $lines {
    if {[string trim $line] eq "" || [string match "#*" [string trim $line]]} continue
    set fields [lmap field [split $line |] {string trim $field}]
    if {[llength $fields] != 3} {
        check "case line reads" 0 $line
        continue
    }
    lassign $fields name arguments fragment
    incr count

    # write a file that a bad input must leave alone
    set channel [open $keep w]
    puts -nonewline $channel "kept"
    close $channel
    set arguments [string map [list "{work}" $work] $arguments]
    if {![string match "*--out*" $arguments]} {
        set arguments [linsert $arguments 1 --out $keep]
    }
    lassign [illquad $arguments] status output errors
    set channel [open $keep]
    set kept [read $channel]
    close $channel
    set leftovers [glob -nocomplain -directory $work *.tmp]
    check "$name is refused" {
        $status == 2 && $output eq "" && [llength [split $errors \n]] == 1
        && [string first $fragment $errors] >= 0 && $kept eq "kept" && ![llength $leftovers]
    } "status $status, stdout '$output', stderr '$errors'"
}
check "bad-input cases read" {$count >= 30} $count

puts "$passed passed, $failed failed"
