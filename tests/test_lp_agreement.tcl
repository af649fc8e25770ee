# illquad's low-pass predictions against the ac bench on the schematic

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root lib]
package require illquad
source [file join $root benches agreement.tcl]
source [file join $root tests harness.tcl]

# predict every corner, then run the ac bench on the schematic
puts "-- illquad's predictions"
if {[catch {illquad::biquad::predict_corners puts} predicted]} {
    check "illquad predicts the low-pass block" 0 $predicted
    puts "$passed passed, $failed failed"
    exit 1
}
puts "-- the ac bench: signoff sim signoff/biquad_lp.toml ac --schematic --samples 0"
catch {exec signoff sim signoff/biquad_lp.toml ac --schematic --samples 0 2>@1} output
if {[catch {agreement::compare $predicted [agreement::read_bench $output]} result]} {
    puts $output
    check "predictions and the ac bench compare" 0 $result
    puts "$passed passed, $failed failed"
    exit 1
}
lassign $result rows worst
puts [agreement::table $rows]

# misses stand only where signoff/pending lists them
set misses {}
foreach line [split [read_text [file join $root signoff pending]] \n] {
    if {[regexp {^illquad:miss:agreement_([a-z0-9_]+)\s} $line -> name]} {lappend misses $name}
}
set listed 0
dict for {name entry} $worst {
    lassign $entry corner error
    set tolerance [dict get $agreement::tolerances $name]
    set good [expr {abs($error) <= $tolerance}]
    if {$good} {
        check "$name within [expr {100*$tolerance}] % at every corner (worst [format %+.2f [expr {100*$error}]] % at $corner)" \
            {$name ni $misses} "listed as illquad:miss:agreement_$name, but within"
    } elseif {$name in $misses} {
        incr listed
        puts [format "MISS %s: worst %+.2f %% at %s (listed as illquad:miss:agreement_%s)" $name [expr {100*$error}] $corner $name]
    } else {
        check "$name within [expr {100*$tolerance}] % at every corner" 0 [format "worst %+.2f %% at %s" [expr {100*$error}] $corner]
    }
}

puts "$listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
