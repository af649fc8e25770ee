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

puts "-- reader of the check bench"

# lay the case logs out as signoff writes them, one folder a corner
proc check_logs {folder} {
    file delete -force $folder
    foreach log [glob -directory [file join $::cases check] *.txt] {
        set corner [file rootname [file tail $log]]
        file mkdir [file join $folder spec check $corner]
        file copy $log [file join $folder spec check $corner run.log]
    }
    return $folder
}
set work [file join $root build tests predictions]
set margins [predictions::read_check [check_logs [file join $work check]]]
check "check figures of seven corners, x from both VP devices and both halves" {
    [dict size $margins] == 7 && abs([dict get $margins tt x] - 2.0*(373.173 + 81.8829)*1e-6*4056.45/2.0) < 1e-9
    && [dict get $margins tt vds_margin_xm1a_mv] == 111.105 && [dict get $margins tt mirror_drop_v] == 0.279427
} [dict get $margins tt]
foreach {name change fragment} {
    "a check log with a garbled margin fails" {s/^vds_margin_xmp1_mv = .*/vds_margin_xmp1_mv = 2x0/} "vds_margin_xmp1_mv at ss_hot is not a number"
    "a check log without a margin fails" {/^vds_margin_xmfs_mv/d} "gave no vds_margin_xmfs_mv at ss_hot"
    "a check log without the degeneration fails" {/^rd_ohm/d} "gave no rd_ohm at ss_hot"
    "a check log with an ngspice error fails" {s/^startup_na/Error: startup_na/} "Error: startup_na"
} {
    check_logs [file join $work check]
    exec sed -i -e $change [file join $work check spec check ss_hot run.log]
    set status [catch {predictions::read_check [file join $work check]} message]
    check $name {$status == 1 && [string match "*$fragment*" $message]} $message
}
check_logs [file join $work check]
file delete -force [file join $work check spec check ff_cold]
set status [catch {predictions::read_check [file join $work check]} message]
check "a check bench without a corner fails" {$status == 1 && [string match "*no check log*ff_cold*" $message]} $message

puts "-- tolerances, just inside and just past"
foreach {name factor good} {
    k 1.0199 1 k 1.0201 0 k 0.9801 1 k 0.9799 0
    gm_us 1.0199 1 gm_us 1.0201 0 idd_ua 0.9501 1 idd_ua 0.9499 0
    noise_nv 1.0249 1 noise_nv 1.0251 0 noise_nv 0.9751 1 noise_nv 0.9749 0
    cin_pf 1.0999 1 cin_pf 0.8999 0 x 1.0299 1 x 0.9699 0
} {
    lassign [predictions::judge $name [expr {$factor*100.0}] 100.0] error within
    check "$name at $factor of the bench is [expr {$good ? {within} : {a miss}}]" {$within == $good} $error
}
foreach {offset good} {0.199 1 0.201 0 -0.199 1 -0.201 0} {
    lassign [predictions::judge phase_deg [expr {-0.5 + $offset}] -0.5] error within
    check "phase $offset deg from the bench is [expr {$good ? {within} : {a miss}}]" {$within == $good} $error
}
foreach {name offset good} {
    vds_margin_xm1a_mv 2.99 1 vds_margin_xm1a_mv -3.01 0 vds_margin_xmp1_mv -39.9 1 vds_margin_xmp1_mv 40.1 0
} {
    lassign [predictions::judge $name [expr {100.0 + $offset}] 100.0] error within
    check "$name $offset mV from the bench is [expr {$good ? {within} : {a miss}}]" {$within == $good} $error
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
foreach {first second wanted} {tt_hot ff_hot ff_hot ff_hot tt_hot tt_hot} {
    set predicted $margins
    dict set predicted $first vds_margin_xmp1_mv [expr {[dict get $margins $first vds_margin_xmp1_mv] + 20.0}]
    dict set predicted $second vds_margin_xmp1_mv [expr {[dict get $margins $second vds_margin_xmp1_mv] - 45.0}]
    lassign [predictions::compare $predicted $margins check] rows worst
    check "worst xmp1 margin of $first at +20 mV and $second at -45 mV is $wanted" {
        [lindex [dict get $worst vds_margin_xmp1_mv] 0] eq $wanted && ![lindex [dict get $worst vds_margin_xmp1_mv] 2]
    } [dict get $worst vds_margin_xmp1_mv]
}
lassign [predictions::compare $margins $margins check] rows worst
check "the check bench against itself is within everywhere" {[llength [lsearch -all -index 5 $rows 0]] == 0} $worst
set status [catch {predictions::compare $exact $margins check} message]
check "predictions without the check figures fail" {$status == 1 && [string match "*give no x at tt*" $message]} $message

puts "$passed passed, $failed failed"
