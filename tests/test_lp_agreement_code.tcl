# Tests of the agreement check

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches agreement.tcl]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases agreement]

puts "-- reader"
set bench [agreement::read_bench [read_case bench.txt]]
check "seven corners of f0_ratio and q" {[dict size $bench] == 7 && [dict get $bench ff_hot q] == 0.64516} [dict get $bench ff_hot]
foreach {name input fragment} {
    "a bench without ss_hot fails" missing_corner.txt "no f0_ratio at ss_hot"
    "a garbled figure fails" garbled.txt "not a number"
} {
    set status [catch {agreement::read_bench [read_case $input]} message]
    check $name {$status == 1 && [string match "*$fragment*" $message]} $message
}
check "empty bench output fails" {[catch {agreement::read_bench ""}]} ""

puts "-- tolerances, just inside and just past"
foreach {name factor good} {
    f0_ratio 1.0499 1   f0_ratio 1.0501 0   f0_ratio 0.9501 1   f0_ratio 0.9499 0
    q 1.0999 1   q 1.1001 0   q 0.9001 1   q 0.8999 0
} {
    set predicted $bench
    dict set predicted tt $name [expr {[dict get $bench tt $name]*$factor}]
    lassign [agreement::compare $predicted $bench] rows worst
    set row [lindex [lsearch -inline -all -index 0 $rows tt] [expr {$name eq "q"}]]
    check "$name at $factor of the bench is [expr {$good ? {within} : {a miss}}]" {[lindex $row 5] == $good} $row
}

puts "-- worst corner of each figure, in both orders"
foreach {first second wanted} {tt_cold ss_hot ss_hot ss_hot tt_cold tt_cold} {
    set predicted $bench
    dict set predicted $first q [expr {[dict get $bench $first q]*1.01}]
    dict set predicted $second q [expr {[dict get $bench $second q]*1.03}]
    lassign [agreement::compare $predicted $bench] rows worst
    check "1 % at $first and 3 % at $second: worst q at $wanted" {[lindex [dict get $worst q] 0] eq $wanted} [dict get $worst q]
}

puts "-- a prediction missing a corner fails"
set predicted $bench
dict unset predicted ff_cold
check "no prediction at ff_cold fails" {[catch {agreement::compare $predicted $bench} message] && [string match "*ff_cold*" $message]} ""

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
