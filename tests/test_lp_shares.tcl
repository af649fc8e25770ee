# Tests of the low-pass supply and noise shares

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lp_shares.tcl]
set cases [file join $root tests cases lp_shares]
set work [file join $root build tests lp_shares]
file delete -force $work
file mkdir $work

source [file join $root tests harness.tcl]

# share of a ranked row, by name
proc share_of {rows name} {
    foreach row $rows {
        if {[lindex $row 0] eq $name} {return [lindex $row 2]}
    }
    return ""
}

# run the script, giving its status and output
proc run_script {arguments} {
    set status [catch {exec tclsh [file join $::root benches lp_shares.tcl] {*}$arguments 2>@1} output]
    return [list $status $output]
}

set parts {
    alpha {pair {xdut.xa.xm*} load {xdut.xa.xr*}}
    beta {beta {xdut.xb.*}}
    copy {copy {xparts.*}}
}

# beta 16, pair 9 and load 3 of 28: beta first, then alpha, pair before load
set noise [lp_shares::noise [file join $cases beta_greatest.txt] $parts]
set rows [dict get $noise parts]
check "greatest part first" {[lindex $rows 0 0] eq "beta" && [lindex $rows 1 0] eq "alpha"} $rows
check "beta share is 16/28" {abs([share_of $rows beta] - 100.0*16/28) < 1e-4} $rows
check "alpha adds its groups" {abs([share_of $rows alpha] - 100.0*12/28) < 1e-4} $rows
check "beta noise in uVrms" {abs([lindex $rows 0 1] - 4.0) < 1e-5} $rows
check "resistor body and head both counted" {abs([share_of [dict get $noise groups] alpha_load] - 100.0*3/28) < 1e-4} [dict get $noise groups]
check "greatest group first" {[lindex [dict get $noise groups] 0 0] eq "alpha_pair"} [dict get $noise groups]
check "unsplit part is no group" {[share_of [dict get $noise groups] beta_beta] eq ""} [dict get $noise groups]
check "total and root sum of squares" {abs([dict get $noise noise_uvrms] - sqrt(28)) < 1e-6
    && abs([dict get $noise groups_uvrms] - sqrt(28)) < 1e-5} $noise

# load 9, pair 3 and beta 4 of 16: the other order
set noise [lp_shares::noise [file join $cases alpha_greatest.txt] $parts]
set rows [dict get $noise parts]
check "greatest part first, other order" {[lindex $rows 0 0] eq "alpha" && abs([lindex $rows 0 2] - 75.0) < 1e-4} $rows
set rows [dict get $noise groups]
check "greatest group first, other order" {[lindex $rows 0 0] eq "alpha_load" && abs([lindex $rows 0 2] - 56.25) < 1e-4
    && [lindex $rows 1 0] eq "alpha_pair"} $rows

# groups against onoise_total: 0.4 % passes, 0.6 % either way fails
set status [catch {lp_shares::noise [file join $cases total_within.txt] $parts} message]
check "groups 0.4 % under the total pass" {$status == 0} $message
foreach name {total_over total_under} {
    set status [catch {lp_shares::noise [file join $cases $name.txt] $parts} message]
    check "$name fails" {$status == 1 && [string match "*groups add up*" $message]} $message
}

# every device in exactly one group, every pattern used
set status [catch {lp_shares::noise [file join $cases stray_device.txt] $parts} message]
check "device in no group fails" {$status == 1 && [string match "*xdut.xc.xm1 is in no group*" $message]} $message
set status [catch {lp_shares::noise [file join $cases missing_device.txt] $parts} message]
check "pattern with no device fails" {$status == 1 && [string match "*no device xdut.xb.* of group beta/beta*" $message]} $message
set overlapping [dict replace $parts beta {beta {xdut.xb.* xdut.xa.xr1}}]
set status [catch {lp_shares::noise [file join $cases beta_greatest.txt] $overlapping} message]
check "device in two groups fails" {$status == 1 && [string match "*xdut.xa.xr1 is in both*" $message]} $message

# the copy must add nothing: 0.0009 % passes, 0.0011 % fails
set status [catch {lp_shares::noise [file join $cases copy_within.txt] $parts} message]
check "copy under its limit passes" {$status == 0} $message
set status [catch {lp_shares::noise [file join $cases copy_over.txt] $parts} message]
check "copy over its limit fails" {$status == 1 && [string match "*part copy adds*" $message]} $message

# bad noise inputs fail
foreach {name file} {
    missing no_such_file.txt garbled garbled.txt "unknown source" unknown_source.txt
    "not a number" not_a_number.txt "resistor without head" resistor_no_head.txt "no total" no_total.txt
} {
    set status [catch {lp_shares::noise [file join $cases $file] $parts} message]
    check "$name noise input fails" {$status == 1 && [string match "*$file*" $message]} $message
}

# supply: parts against the block, 0.09 % passes, 0.11 % either way fails
set supply [lp_shares::supply [file join $cases supply_exact.txt]]
check "supply total is the parts' sum" {abs([dict get $supply idd_total_ua] - 200.0) < 1e-9
    && abs([dict get $supply idd_tia_ua] - 40.0) < 1e-9 && ![dict exists $supply problem]} $supply
set supply [lp_shares::supply [file join $cases supply_within.txt]]
check "supply 0.09 % over passes" {abs([dict get $supply idd_copy_error_pct] - 0.09) < 1e-6 && ![dict exists $supply problem]} $supply
foreach name {supply_over supply_under} {
    set supply [lp_shares::supply [file join $cases $name.txt]]
    check "$name fails" {[dict exists $supply problem] && [string match "*no longer matches*" [dict get $supply problem]]} $supply
}
foreach {name file} {missing no_such_file.txt "missing part" supply_no_tia.txt garbled supply_garbled.txt} {
    set status [catch {lp_shares::supply [file join $cases $file]} message]
    check "$name supply input fails" {$status == 1 && [string match "*$file*" $message]} $message
}

# the script prints the supply and stops on a copy that drifted
lassign [run_script [list [file join $cases supply_over.txt] [file join $cases beta_greatest.txt]]] status output
check "script fails on a drifted copy, after its figures" {$status == 1 && [string match "*idd_copy_error_pct = 0.1100*no longer matches*" $output]} $output

# the block's own groups: one device for each pattern, R5 ten times the others
set lines {}
set power 0.0
dict for {part split} $lp_shares::parts {
    dict for {group patterns} $split {
        foreach pattern $patterns {
            set device [string map {* 1 {[1-4]} 2} $pattern]
            set noise [expr {$part eq "copy" ? 0.0 : $group eq "r5" ? 10e-6 : 1e-6}]
            lappend lines [format "onoise_total.m.%s.msky130_fd_pr__nfet_01v8 = %.6e" $device $noise]
            set power [expr {$power + $noise*$noise}]
        }
    }
}
lappend lines [format "onoise_total = %.9e" [expr {sqrt($power)}]]
set channel [open [file join $work block.txt] w]
puts $channel [join $lines \n]
close $channel
lassign [run_script [list [file join $cases supply_exact.txt] [file join $work block.txt]]] status output
check "script groups the block's devices" {$status == 0 && [regexp {noise_vdba_pair_uvrms = } $output]
    && [regexp {noise_level_shift_gate_filter_uvrms = } $output] && [regexp {noise_copy_uvrms = 0.000} $output]} $output
check "script prints the supply of each part" {[regexp {idd_level_shift_ua = 26.0000} $output] && [regexp {idd_total_ua = 200.0000} $output]} $output
set names [lmap {- name} [regexp -all -inline -line {^noise_([a-z0-9_]+)_uvrms} $output] {set name}]
set part_names [lmap name $names {expr {[dict exists $lp_shares::parts $name] ? $name : [continue]}}]
set group_names [lmap name $names {expr {$name ni $part_names && $name ne "groups" ? $name : [continue]}}]
check "script prints the greatest part first" {[lindex $part_names 0] eq "tia" && [llength $part_names] == 7} $names
check "script prints the greatest group first" {[lindex $group_names 0] eq "tia_r5" && [llength $group_names] == 14} $names

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
