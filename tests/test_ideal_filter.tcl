# Tests of the ideal-VDBA filter bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ideal_filter.tcl]
set cases [file join $root tests cases ideal_filter]
set work [file join $root build tests ideal_filter]
file delete -force $work
file mkdir $work

source [file join $root tests harness.tcl]

# Comparison just past each tolerance, both signs
set f0 1591549.4
set q 0.70711
foreach {name predicted factor tolerance verdict} [list \
    "f0 1.01 % high fails" $f0 1.0101 0.01 fail \
    "f0 1.01 % low fails" $f0 0.9899 0.01 fail \
    "f0 1.1 % high fails" $f0 1.011 0.01 fail \
    "f0 0.99 % high passes" $f0 1.0099 0.01 pass \
    "f0 0.99 % low passes" $f0 0.9901 0.01 pass \
    "q 2.01 % high fails" $q 1.0201 0.02 fail \
    "q 2.01 % low fails" $q 0.9799 0.02 fail \
    "q 1.99 % high passes" $q 1.0199 0.02 pass \
    "q 1.99 % low passes" $q 0.9801 0.02 pass \
] {
    set result [ideal_filter::compare $predicted [expr {$predicted*$factor}] $tolerance]
    check $name {[lindex $result 0] eq $verdict && abs([lindex $result 1] - ($factor - 1)) < 1e-9} $result
}
set status [catch {ideal_filter::compare $f0 1.59x6 0.01} message]
check "non-numeric measurement refused" {$status == 1 && [string match "*not a number*" $message]} $message
set status [catch {ideal_filter::compare 0 1.0 0.01} message]
check "zero prediction refused" {$status == 1} $message

# JSON files that must be refused
foreach {name file pattern} {
    "JSON missing a component refused" missing_component.json "*lacks component C4 of the lp set*"
    "JSON that is not JSON refused" not_json.json "*is not JSON*"
    "JSON with text after it refused" trailing_text.json "*is not JSON*"
    "component given as text refused" text_value.json "*R2 *'10k', not a positive number*"
    "missing JSON file refused" no_such_design.json "*no JSON file*"
} {
    set status [catch {ideal_filter::read_design [file join $cases $file]} message]
    check $name {$status == 1 && [string match $pattern $message]} $message
}
set design [ideal_filter::read_design [file join $cases bp_q10.json]]
check "bp JSON read" {[dict get $design response] eq "bp" && [dict get $design predicted q] == 10.00022941
    && [dict get $design components R5] == 40814.7 && [dict get $design gm] == 0.00011904} $design

# ngspice logs that must be refused
set figures [ideal_filter::read_figures [file join $cases lp_log.txt]]
check "log of an lp run read" {[dict get $figures f0] == 1.590007e+06 && [dict get $figures q] == 7.072090e-01} $figures
foreach {name file pattern} {
    "garbled f0 line refused" garbled_f0.txt "*line 25 *not 'f0 = <number>'*"
    "missing f0 line refused" missing_f0.txt "*gives no f0 line*"
    "duplicated f0 line refused" duplicated_f0.txt "*gives f0 twice*"
    "q of nan refused" nan_q.txt "*not 'q = <number>'*"
    "missing log refused" no_such_log.txt "*no ngspice log*"
} {
    set status [catch {ideal_filter::read_figures [file join $cases $file]} message]
    check $name {$status == 1 && [string match $pattern $message]} $message
}

# runs that must be refused
#
# With equal components and K = 3.5 the low-pass set has Q = 1/(3 - K) < 0:
# its phase rises from 0 to +180 degrees, never crosses -90, and ngspice's
# measurements fail.
puts "-- runs that must fail"
set status [catch {
    ideal_filter::simulate [file join $work unstable] lp {R1 10e3 R2 10e3 C3 10e-12 C4 10e-12 R5 35e3} 100e-6
} message]
check "unstable lp set fails in ngspice" {$status == 1 && [string match "*ngspice failed*" $message]} $message
set status [catch {ideal_filter::simulate [file join $work notch] notch {R1 10e3} 100e-6} message]
check "unknown response refused" {$status == 1 && [string match "*not lp, hp or bp*" $message]} $message
set status [catch {ideal_filter::simulate [file join $work short] hp {C1 10e-12 C2 10e-12 R3 10e3 R5 20e3} 100e-6} message]
check "hp set missing R4 refused" {$status == 1 && [string match "*lacks component R4*" $message]} $message
set status [catch {ideal_filter::simulate [file join $work extra] hp {C1 10e-12 C2 10e-12 R3 10e3 R4 10e3 R5 20e3 C3 1e-12} 100e-6} message]
check "hp set with a C3 refused" {$status == 1 && [string match "*C3, which is not in the hp set*" $message]} $message

# Hand checks of the decks
#
# Equal components R = 10 kOhm and C = 10 pF. Low-pass and high-pass:
# w0 = 1/(RC), f0 = 1.59155 MHz, Q = 1/(3 - K), 0.70711 at K = 3 - sqrt(2)
# and 1 at K = 2. Band-pass: w0 = sqrt(2)/(RC), f0 = 2.25079 MHz,
# Q = sqrt(2)/(5 - K), 1.41421 at K = 4. K = gm*R5 with gm = 100 uS.
puts "-- hand checks through ngspice, within 0.2 %"
set pi [expr {acos(-1.0)}]
set rc [expr {10e3*10e-12}]
set k_lp [expr {3 - sqrt(2)}]
foreach {name response components expected_f0 expected_q} [list \
    hand_lp lp [list R1 10e3 R2 10e3 C3 10e-12 C4 10e-12 R5 [expr {$k_lp/100e-6}]] \
        [expr {1/(2*$pi*$rc)}] [expr {1/(3 - $k_lp)}] \
    hand_hp hp [list C1 10e-12 C2 10e-12 R3 10e3 R4 10e3 R5 20e3] \
        [expr {1/(2*$pi*$rc)}] 1.0 \
    hand_bp bp [list R1 10e3 C2 10e-12 R3 10e3 C3 10e-12 R4 10e3 R5 40e3] \
        [expr {sqrt(2)/(2*$pi*$rc)}] [expr {sqrt(2)}] \
] {
    set status [catch {ideal_filter::simulate [file join $work $name] $response $components 100e-6} figures]
    check "$name runs" {$status == 0} $figures
    if {$status} continue
    set f0_error [expr {[dict get $figures f0]/$expected_f0 - 1}]
    set q_error [expr {[dict get $figures q]/$expected_q - 1}]
    puts [format "     %s: f0 %.6g Hz against %.6g (%+.4f %%), Q %.6g against %.6g (%+.4f %%)" $name \
        [dict get $figures f0] $expected_f0 [expr {100*$f0_error}] [dict get $figures q] $expected_q [expr {100*$q_error}]]
    check "$name f0 [format %.5g $expected_f0] Hz" {abs($f0_error) < 0.002} $figures
    check "$name Q [format %.5g $expected_q]" {abs($q_error) < 0.002} $figures
}

# The four sets the project must prove
#
# Each set runs from its hand-written JSON in tests/cases, sized by the
# formulas of the interface, and from the JSON that bin/illquad writes.
# bin/illquad missing or failing is a failure of that set.
puts "-- the four sets, f0 within 1 % and Q within 2 %"
file mkdir [file join $work illquad]
set illquad [file join $root bin illquad]

# a refusal of the Q = 10 set stands only while signoff/pending lists it
set listed {}
if {[regexp -line {^illquad:miss:paper_set_table9_2\s} [read_text [file join $root signoff pending]]]} {
    lappend listed bp_q10
}
foreach {name options} {
    lp_butterworth {--response lp --f0 1.59meg --q 0.7071 --gain-db 4.006 --c 10p --gm 119.04u}
    hp_butterworth {--response hp --f0 1.59meg --q 0.7071 --gain-db 4.006 --c 10p --gm 119.04u}
    bp_butterworth {--response bp --f0 1.59meg --q 0.7071 --gain-db 3.522 --c 10p --gm 119.04u}
    bp_q10 {--response bp --f0 1.59meg --q 10 --gain-db 30.72 --c 10p --gm 119.04u}
} {
    set sources [list "hand $name" [file join $cases $name.json]]
    set json [file join $work illquad $name.json]
    if {![file exists $illquad]} {
        incr failed
        puts "FAIL illquad $name: bin/illquad is not there, so its sizing of this set is not proved"
    } elseif {[catch {exec $illquad size {*}$options --out $json 2>@1} message options_of_run]} {
        set code [dict get $options_of_run -errorcode]
        if {$name in $listed && [lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 2} {
            puts "MISS illquad $name: bin/illquad refused it (listed as illquad:miss:paper_set_table9_2): $message"
        } else {
            incr failed
            puts "FAIL illquad $name: bin/illquad size $options failed: $message"
        }
    } else {
        lappend sources "illquad $name" $json
    }
    foreach {label path} $sources {
        set folder [file join $work [string map {" " _} $label]]
        set status [catch {ideal_filter::run $path $folder} result]
        check "$label runs" {$status == 0} $result
        if {$status} continue
        foreach figure {f0 q} {
            set line [dict get $result $figure]
            set summary [format "predicted %.7g, measured %.7g, error %+.4f %%" [dict get $line predicted] \
                [dict get $line measured] [expr {100*[dict get $line error]}]]
            check "$label $figure within [format %g [expr {100*[dict get $line tolerance]}]] %, $summary" \
                {[dict get $line verdict] eq "pass"} $summary
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
