# illquad test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]

# suites: name, command, and how the closing line counts
set suites [list \
    [list schematic [list tclsh tests/test_schematic.tcl] plain] \
    [list guard_ring [list $python -m pytest -q tests/test_guard_ring.py] pytest] \
    [list derivation [list $python -m pytest -q -s tests/test_derivation.py] pytest] \
    [list illquad_sympy [list $python -m pytest -q -s tests/test_illquad_sympy.py] pytest] \
]
foreach extra [lsort [glob -nocomplain tests/test_*.tcl]] {
    set name [string range [file rootname [file tail $extra]] 5 end]
    if {$name in {schematic}} continue
    lappend suites [list $name [list tclsh $extra] plain]
}

# run each suite and add up its closing line
set passed 0
set failed 0
set broken {}
foreach suite $suites {
    lassign $suite name command style
    puts "== $name: $command"
    set status [catch {exec {*}$command 2>@1} output options]
    puts $output
    set counted 0
    if {$style eq "pytest"} {
        # read pytest's own summary, the last line, so that printed text is not counted
        set summary [lindex [split [string trim $output] \n] end]
        if {[regexp {^=*\s*(\d+ (passed|failed|errors?)|no tests ran)} $summary]} {
            if {[regexp {(\d+) passed} $summary -> count]} {incr passed $count; set counted 1}
            if {[regexp {(\d+) failed} $summary -> count]} {incr failed $count; set counted 1}
            if {[regexp {(\d+) errors?} $summary -> count]} {incr failed $count; set counted 1}
        }
    } else {
        # drop the line that exec adds when a suite exits with a status
        set lines [split [string trim $output] \n]
        if {[lindex $lines end] eq "child process exited abnormally"} {
            set lines [lrange $lines 0 end-1]
        }
        if {[regexp {^(\d+) passed, (\d+) failed} [lindex $lines end] -> good bad]} {
            incr passed $good
            incr failed $bad
            set counted 1
        }
    }

    # a suite that crashed or printed no count fails
    if {!$counted || ($status && ![regexp {failed} $output])} {
        incr failed
        lappend broken $name
        puts "== $name: no closing count or a crash, counted as one failure"
    }
}

if {[llength $broken]} {puts "suites that broke: $broken"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
