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
check "example prints R5 as built, three units of 2.028 kOhm" {[regexp {\| R5 +\| 6\.1369 kOhm +\| 3 units, 6\.085 kOhm} $output]} $output
check "example prints K, Q and gain as built" {
    [regexp {\| K +\| 1\.5858 +\| 1\.5723 } $output] && [regexp {\| Q +\| 0\.7071 +\| 0\.70042 } $output]
    && [regexp {\| gain +\| 4\.0048 dB +\| 3\.9306 dB } $output]
} $output
check "example names the block's gm" {[regexp {\| gm +\| 258\.4 uS +\| 258\.4 uS, the vdba block at tt} $output]} $output
set design [read_json $out]
set components [dict get $design components]
check "JSON holds R1, R2, C3, C4 and R5" {[lsort [dict keys $components]] eq {C3 C4 R1 R2 R5}} [dict keys $components]
check "JSON C3 is 10 pF within 0.01 %" {[near [dict get $components C3] 1e-11 1e-4]} [dict get $components C3]
check "JSON R5 is K/gm" {[near [dict get $components R5] [expr {[dict get $design K]/[dict get $design gm]}] 1e-9]} $components
check "JSON predicted f0 is the asked one" {[near [dict get $design predicted f0] 1.5915e6 1e-6]} [dict get $design predicted]
set built [dict get $design as_built]
check "JSON as built: R5 of 3 units and K = gm R5" {
    [dict get $built r5_units] == 3 && [near [dict get $built K] [expr {[dict get $design gm]*[dict get $built R5]}] 1e-9]
} $built

puts "-- the example as written, from a folder without build/"
set fresh [file join $work fresh]
file mkdir $fresh
cd $fresh
lassign [illquad [list size --response lp --f0 1.5915meg --q 0.7071 --gain-db 4.006 --r 10k --out build/lp.json]] status output errors
cd $root
check "example makes build/ and writes build/lp.json" {$status == 0 && [file isfile [file join $fresh build lp.json]]} "$status $errors"

puts "-- usage"
foreach command {size vdba params lut} {
    foreach flag {--help -h} {
        lassign [illquad [list $command $flag]] status output errors
        check "$command $flag prints its usage and exits 0" {$status == 0 && [string match "usage: illquad $command *" $output] && $errors eq ""} "$status '$output' '$errors'"
    }
}
lassign [illquad {}] status output errors
check "bare illquad prints the usage and exits 2" {$status == 2 && [string match "*usage: illquad size*" $errors] && $output eq ""} "$status '$errors'"
lassign [illquad --help] status output errors
check "illquad --help prints every command and exits 0" {$status == 0 && [string match "*illquad params*" $output]} "$status '$output'"

puts "-- standard output on a full device"
set status [catch {exec tclsh [file join $root bin illquad] size --response lp --f0 1meg --q 0.7071 --gain-db 4 > /dev/full 2> [file join $work full.txt]} problem options]
set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
set message [string trim [read_text [file join $work full.txt]]]
check "a full standard output gives one line and exit 2" {
    $code == 2 && [llength [split $message \n]] == 1 && [string match "*cannot write standard output*" $message]
} "$code '$message'"

puts "-- the supported range, just inside each end"
foreach {name arguments} {
    "R of one unit"          {--response lp --f0 3.93meg --q 0.7071 --gain-db 4.0048 --r 2.029k --gm 119u}
    "R of 100 units"         {--response lp --f0 39.3k --q 0.7071 --gain-db 4.0048 --r 202.8k}
    "C of 5 pF"              {--response lp --f0 1meg --q 0.7071 --gain-db 4.0048 --c 5p}
    "C of 20 pF"             {--response lp --f0 1meg --q 0.7071 --gain-db 4.0048 --c 20p}
    "f0 under the lag limit" {--response lp --f0 2.49meg --q 0.7071 --gain-db 4.0048 --c 5p}
} {
    lassign [illquad [concat size $arguments]] status output errors
    check "$name is sized" {$status == 0} $errors
}
set range [illquad::filter::range 1]
check "range of the block: R 2.028 k to 202.8 k, C 5 p to 20 p, f0 39.24 k to 2.512 M" {
    [near [dict get $range r_min] 2028.22 1e-5] && [near [dict get $range r_max] 202822 1e-5]
    && [near [dict get $range f0_min] 39.24e3 1e-3] && [near [dict get $range f0_max] 2.512e6 1e-3]
} $range
check "the lag limit is the block's phase row over its worst phase" {
    [near [illquad::vdba_block::f0_max] [expr {1.59e6*1.0/0.633}] 1e-9]
} [illquad::vdba_block::f0_max]
check "a given gm drops the lag limit" {[dict get [illquad::filter::range 0] f0_max] > 20e6} [illquad::filter::range 0]

puts "-- solved ratios meet f0, Q and gain, or are refused by the range and the stability limit"
# The first eight cases predate the supported range; the last four are their nearest cases inside it.
foreach {response q gain_db base wanted} {
    lp 0.7071 6 {--c 10p} sized   lp 2 0 {--r 10k} "C3 = 1.9894 pF is outside"   lp 0.45 -6 {--c 5p} "R5 = 1.9396 kOhm is outside"
    hp 0.7071 6 {--r 10k} sized   hp 1.2 2 {--c 10p} sized
    bp 0.7071 0 {--c 10p} sized   bp 10 20 {--r 14.14k} "reaches the stability limit 3.651"   bp 2 12 {--c 1p} "--c 1 pF is outside"
    lp 0.9 0 {--c 5p} sized   lp 0.45 -6 {--c 5p --gm 119u} sized
    bp 5 12 {--r 14.14k} sized   bp 2 12 {--c 5p} sized
} {
    set out [file join $work ratio.json]
    file delete -force $out
    lassign [illquad [list size --response $response --f0 2meg --q $q --gain-db $gain_db {*}$base --out $out]] status output errors
    if {$wanted ne "sized"} {
        check "$response Q $q at $gain_db dB with $base is refused: $wanted" {$status == 2 && [string first $wanted $errors] >= 0} "$status $errors"
        continue
    }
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

puts "-- stability limit over the vdba block's k, corners and mismatch"
check "rise of K is the corner rise times the mismatch rise" {
    [near [illquad::vdba_block::k_rise] [expr {1.601/1.572*1.611/1.572}] 1e-9]
} [illquad::vdba_block::k_rise]

# place the cases 1 % either side of the Q whose K, raised by the block's k, reaches 3,
# with a gm that makes the lower case's R5 exactly 12 units, so that R5 as built is R5
set limit [expr {1.0/(3.0 - 3.0/[illquad::vdba_block::k_rise])}]
puts [format "     K reaches 3 at Q %.3f" $limit]
set low [format %.3f [expr {0.99*$limit}]]
set gm [format %.6g [expr {(3.0 - 1.0/$low)/(12*[illquad::vdba_block::unit_ohm])}]]
foreach {q wanted} [list $low 0 [format %.3f [expr {1.01*$limit}]] 2] {
    set gain [format %.6f [expr {20*log10(3.0 - 1.0/$q)}]]
    lassign [illquad [list size --response hp --f0 1meg --q $q --gain-db $gain --c 5p --gm $gm]] status output errors
    check "hp Q $q at gm $gm exits $wanted" {$status == $wanted} "$status $errors"
}

puts "-- gain below unity: one ratio, two ratios, then no design"
# at -5 dB K = 0.5623, and Q reaches 0.5344 with R1 = R2 and 0.7558 with R2/R1 free too
foreach {response q wanted design} {
    lp 0.53 0 ratio   lp 0.54 0 "two ratios"   lp 0.74 2 "outside the supported range"   lp 0.76 2 "no design of this topology"
    hp 0.53 0 ratio   hp 0.54 0 "two ratios"   hp 0.74 2 "outside the supported range"   hp 0.76 2 "no design of this topology"
} {
    set out [file join $work below.json]
    file delete -force $out
    lassign [illquad [list size --response $response --f0 1meg --q $q --gain-db -5 --c 5p --out $out]] status output errors
    if {$wanted == 0} {
        set sized [expr {$status == 0 ? [read_json $out] : {}}]
        check "$response Q $q at -5 dB is sized with $design" {
            $status == 0 && [dict get $sized design] eq $design
            && [near [dict get $sized predicted q] $q 1e-6] && [near [dict get $sized predicted f0] 1e6 1e-6]
            && abs([dict get $sized predicted gain_db] + 5.0) < 1e-6
        } "$status $errors"
    } else {
        check "$response Q $q at -5 dB is refused with '$design'" {$status == 2 && [string first $design $errors] >= 0} "$status $errors"
    }
}

puts "-- two ratios: Q from the components alone"
lassign [illquad [list size --response lp --f0 1meg --q 0.6 --gain-db -5 --c 5p --out $out]] status output errors
set sized [read_json $out]
set components [dict get $sized components]
dict with components {}
set p [expr {$R2/$R1}]
set m [expr {$C4/$C3}]
set k [dict get $sized K]
check "R2/R1 and C4/C3 give Q = sqrt(m p)/(p + 1 + m (1 - K)) = 0.6" {
    [near [expr {sqrt($m*$p)/($p + 1 + $m*(1 - $k))}] 0.6 1e-6] && [dict get $sized second_ratio name] eq "R2/R1"
} "$p $m $k"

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
