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

# groups: 1, 2, 0, 2 and 4 over 5 give 4 %, 16 %, 0 %, 16 % and 64 %
set groups {tail_filter {xgm.xrf* xgm.xcf} tail_sink {xgm.xmk} reference {xref.*}}
set sums [group_shares [noise_shares [file join $cases groups.txt]] $groups]
check "tail filter group is 20 %" {abs([dict get $sums tail_filter] - 20.0) < 1e-6} $sums
check "tail sink group is 16 %" {abs([dict get $sums tail_sink] - 16.0) < 1e-6} $sums
check "reference group is 64 %" {abs([dict get $sums reference] - 64.0) < 1e-6} $sums
set sums [group_shares [noise_shares [file join $cases groups.txt]] {all {xgm.* xgm.xrf*}}]
check "device matched by two patterns counted once" {abs([dict get $sums all] - 36.0) < 1e-6} $sums
set status [catch {exec tclsh [file join $root benches noise_shares.tcl] [file join $cases groups.txt]} output]
check "script prints the groups" {$status == 0 && [string match "*group_tail_filter = 20.000*" $output]
    && [string match "*group_reference = 64.000*" $output]} $output

# a group member that is missing must fail, in the procedure and in the script
set status [catch {group_shares [noise_shares [file join $cases groups_no_capacitor.txt]] $groups} message]
check "missing group member fails" {$status == 1 && [string match "*no device xgm.xcf of group tail_filter*" $message]} $message
set status [catch {exec tclsh [file join $root benches noise_shares.tcl] [file join $cases groups_no_capacitor.txt]} message]
check "script fails on a missing group member" {$status == 1 && [string match "*xgm.xcf*" $message]} $message

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
