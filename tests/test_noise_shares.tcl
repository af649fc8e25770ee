# Tests of the noise-share summary

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_shares.tcl]
set cases [file join $root tests cases noise_shares]

source [file join $root tests harness.tcl]

# known shares: 3 and 4 over 5 give 36 % and 64 %
set rows [noise_shares [file join $cases three_devices.txt]]
check "greatest share first" {[lindex $rows 0 0] eq "xgm.xmk1"} $rows
check "sink share is 64 %" {abs([lindex $rows 0 1] - 64.0) < 1e-6} $rows
check "pair share is 36 %, parts not counted twice" {abs([lindex $rows 1 1] - 36.0) < 1e-6} $rows
check "noiseless resistor kept at 0 %" {[lindex $rows 2 0] eq "xgm.xrd1" && [lindex $rows 2 1] == 0.0} $rows

# same values in the other order
set rows [noise_shares [file join $cases three_devices_swapped.txt]]
check "greatest share first, other order" {[lindex $rows 0 0] eq "xgm.xm1a" && abs([lindex $rows 0 1] - 64.0) < 1e-6} $rows

# bad inputs must fail
foreach {name file} {missing no_such_file.txt garbled garbled.txt "no total" no_total.txt} {
    set status [catch {noise_shares [file join $cases $file]} message]
    check "$name input fails" {$status == 1} $message
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
