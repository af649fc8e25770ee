# Tests of the noise model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_model.tcl]
set cases [file join $root tests cases noise_model]

source [file join $root tests harness.tcl]

# figures and shares of a shares run at tt, and the pair device's factor of that run
set op [noise_model::read_figures [file join $cases op_tt.txt]]
set shares [noise_model::read_figures [file join $cases shares_tt.txt]]
set gamma 3.862
set kelvin 300.15

# agreement on the recorded run
lassign [noise_model::compare $op $shares $gamma 1.0 $kelvin 0.25] rows misses
check "recorded run within 25 %" {$misses eq {}} $rows
foreach row $rows {
    puts [format "     %-18s predicted %6.2f %%, .noise %6.2f %%" {*}[lrange $row 0 2]]
}
set pair_predicted [lindex [lsearch -index 0 -inline $rows pair] 1]

# degeneration against its own hand figure: 2*4kT*R*(1 + gmbs/gm)^2
set half [expr {0.137828/67.8014e-6}]
set hand [expr {2*4*1.380649e-23*$kelvin*$half*(1 + 167.94/765.364)**2/(19.2191e-9)**2*100}]
set modelled [lindex [lsearch -index 0 -inline $rows degeneration] 1]
check "degeneration share equals its hand figure" {abs($modelled - $hand) < 1e-9} "$modelled against $hand"

# scale the pair's shares so that the model differs from them by a given fraction
proc with_pair_difference {shares predicted difference} {
    set measured [expr {$predicted/(1.0 + $difference)}]
    set each [expr {$measured/4.0}]
    foreach device {xm1a xm1b xm2a xm2b} {dict set shares share_xgm_$device $each}
    return $shares
}
foreach {difference verdict} {0.249 pass -0.249 pass 0.251 fail -0.251 fail} {
    set case [with_pair_difference $shares $pair_predicted $difference]
    lassign [noise_model::compare $op $case $gamma 1.0 $kelvin 0.25] rows misses
    set expected [expr {$verdict eq "pass" ? {} : {pair}}]
    check "pair off by [format %+.1f [expr {100*$difference}]] % must $verdict" {$misses eq $expected} $rows
}

# mirror resistors off by more than 25 %, both ways
foreach factor {0.79 1.38} {
    set case $shares
    dict for {name value} $shares {
        if {[string match share_xgm_xrm* $name]} {dict set case $name [expr {$value*$factor}]}
    }
    lassign [noise_model::compare $op $case $gamma 1.0 $kelvin 0.25] rows misses
    check "mirror resistors scaled by $factor must fail" {$misses eq {mirror_resistors}} $misses
}

# inputs that must be refused
set status [catch {noise_model::read_figures [file join $cases op_garbled.txt]} message]
check "garbled figure refused" {$status == 1 && [string match "*not a number*" $message]} $message
set status [catch {noise_model::read_figures [file join $cases no_such_file.txt]} message]
check "missing file refused" {$status == 1 && [string match "*no file*" $message]} $message
set missing [noise_model::read_figures [file join $cases op_missing.txt]]
set status [catch {noise_model::compare $missing $shares $gamma 1.0 $kelvin 0.25} message]
check "missing figure refused" {$status == 1 && [string match "*no figure degeneration_drop_v*" $message]} $message
set no_mirror [noise_model::read_figures [file join $cases shares_no_mirror.txt]]
set status [catch {noise_model::compare $op $no_mirror $gamma 1.0 $kelvin 0.25} message]
check "shares without the mirror resistors refused" {$status == 1 && [string match "*no share of*" $message]} $message

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
