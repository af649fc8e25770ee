# Tests of the crossings verdict

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches crossings.tcl]
set cases [file join $root tests cases crossings]

source [file join $root tests harness.tcl]

# open rows of one block only
set open [crossings::open_rows [file join $cases pending.txt] vdba]
check "open rows of vdba" {[lsort $open] eq {noise thd_budget}} $open
set status [catch {crossings::open_rows [file join $cases no_such_pending.txt] vdba} message]
check "missing pending list fails" {$status == 1} $message

# misses that CI has open too
set problems [crossings::problems [read_case expected_miss.txt] 1 $open]
check "open rows may miss" {$problems eq {}} $problems
set problems [crossings::problems [read_case all_met.txt] 0 $open]
check "every row met" {$problems eq {}} $problems

# a row met in CI that misses, in either order of the lines
set problems [crossings::problems [read_case unexpected_miss.txt] 1 $open]
check "row met in CI misses" {[llength $problems] == 1 && [string match "row k missed*" [lindex $problems 0]]} $problems
set swapped [join [lreverse [split [string trim [read_case unexpected_miss.txt]] \n]] \n]
set problems [crossings::problems $swapped 1 $open]
check "row met in CI misses, lines swapped" {[llength $problems] == 1} $problems
set problems [crossings::problems [read_case expected_miss.txt] 1 {noise}]
check "stretch row not open misses" {[llength $problems] == 1 && [string match "row thd_budget*" [lindex $problems 0]]} $problems

# runs that could not run or could not be read
set problems [crossings::problems [read_case not_measured.txt] 1 $open]
check "row not measured fails" {[llength $problems] == 1} $problems
set problems [crossings::problems [read_case garbled.txt] 1 $open]
check "garbled row line fails" {[string match "line not understood*" [lindex $problems 0]]} $problems
set problems [crossings::problems [read_case no_rows.txt] 2 $open]
check "configuration error fails" {[llength $problems] == 2} $problems
set problems [crossings::problems "" 0 $open]
check "empty output fails" {$problems eq {{no row was judged}}} $problems
set problems [crossings::problems [read_case all_met.txt] 1 $open]
check "failed run with every row met fails" {[llength $problems] == 1} $problems

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
