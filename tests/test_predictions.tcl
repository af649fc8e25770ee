# Tests of the prediction check

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches predictions.tcl]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases predictions]

puts "-- readers"
set bench [predictions::read_bench [read_case gm_bench.txt]]
check "bench figures of seven corners" {[dict size $bench] == 7 && [dict get $bench tt k] == 1.5899} [dict get $bench tt]
set exact [predictions::read_predictions [file join $cases exact.json]]
check "predictions of seven corners" {[dict size $exact] == 7} [dict keys $exact]
foreach {name reader input fragment} {
    "garbled bench line fails" read_bench garbled_bench.txt "not a number"
    "bench without a corner fails" read_bench missing_bench.txt "no k at ss_hot"
} {
    set status [catch {predictions::$reader [read_case $input]} message]
    check $name {$status == 1 && [string match "*$fragment*" $message]} $message
}
foreach {name input fragment} {
    "predictions that are not JSON fail" not_json.json "not JSON"
    "predictions without a corner fail" missing_corner.json "no k at ff_hot"
    "missing predictions fail" no_such.json "no file"
} {
    set status [catch {predictions::read_predictions [file join $cases $input]} message]
    check $name {$status == 1 && [string match "*$fragment*" $message]} $message
}
set status [catch {predictions::read_bench ""} message]
check "empty bench output fails" {$status == 1} $message

puts "-- tolerances, just inside and just past"
foreach {name factor good} {
    k 1.0199 1 k 1.0201 0 k 0.9801 1 k 0.9799 0
    gm_us 1.0299 1 gm_us 1.0301 0 idd_ua 0.9501 1 idd_ua 0.9499 0
    noise_nv 1.1499 1 noise_nv 1.1501 0 cin_pf 1.0999 1 cin_pf 0.8999 0
} {
    lassign [predictions::judge $name [expr {$factor*100.0}] 100.0] error within
    check "$name at $factor of the bench is [expr {$good ? {within} : {a miss}}]" {$within == $good} $error
}
foreach {offset good} {0.199 1 0.201 0 -0.199 1 -0.201 0} {
    lassign [predictions::judge phase_deg [expr {-0.5 + $offset}] -0.5] error within
    check "phase $offset deg from the bench is [expr {$good ? {within} : {a miss}}]" {$within == $good} $error
}

puts "-- worst corner of each figure, in both orders"
lassign [predictions::compare $exact $bench] rows worst
check "exact predictions are within everywhere" {[llength [lsearch -all -index 5 $rows 0]] == 0} $worst
foreach {first second wanted} {tt_cold ss_hot ss_hot ss_hot tt_cold tt_cold} {
    set predicted $exact
    dict set predicted $first k [expr {[dict get $bench $first k]*1.01}]
    dict set predicted $second k [expr {[dict get $bench $second k]*1.03}]
    lassign [predictions::compare $predicted $bench] rows worst
    check "worst k of $first at 1 % and $second at 3 % is $wanted" {[lindex [dict get $worst k] 0] eq $wanted && ![lindex [dict get $worst k] 2]} [dict get $worst k]
}

puts "$passed passed, $failed failed"
