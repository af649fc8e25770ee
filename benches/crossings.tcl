# Crossings of the specification's ranges

namespace eval crossings {}

# rows of a block that signoff/pending holds open, as spec rows or stretch rows
proc crossings::open_rows {pending block} {
    if {![file exists $pending]} {
        error "crossings: no pending list $pending"
    }
    set channel [open $pending]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set key [lindex [string trim $line] 0]
        if {[regexp "^${block}:spec:(\[a-z0-9_\]+)\$" $key -> row]
                || [regexp "^illquad:stretch:${block}:(\[a-z0-9_\]+)\$" $key -> row]} {
            lappend rows $row
        }
    }
    return $rows
}

# judge one bench's output from signoff sim, returning a list of problems
#
# A row may miss at a crossing only where it is open in CI too. A run that
# printed no row, a row that was not measured, a line about a row that is
# not understood and an exit status other than 0 or 1 all count as a bench
# that could not run.
proc crossings::problems {output status open} {
    set problems {}
    if {$status ni {0 1}} {
        lappend problems "signoff sim ended with status $status"
    }
    set rows 0
    set missed_open 0
    foreach line [split $output \n] {
        if {![string match "row *" $line]} continue
        incr rows
        if {![regexp {^row ([a-z0-9_]+), (met|missed|not measured):} $line -> row state]} {
            lappend problems "line not understood: $line"
        } elseif {$state eq "not measured"} {
            lappend problems "row $row was not measured"
        } elseif {$state eq "missed" && $row ni $open} {
            lappend problems "row $row missed, and it is met in CI"
        } elseif {$state eq "missed"} {
            incr missed_open
        }
    }
    if {$rows == 0} {
        lappend problems "no row was judged"
    }
    if {$status == 1 && $missed_open == 0 && ![llength $problems]} {
        lappend problems "signoff sim failed with no missed row"
    }
    return $problems
}

# run each bench at the crossings, print it and judge it
proc crossings::main {argv} {
    set usage "usage: tclsh benches/crossings.tcl CONFIG BLOCK CORNERS BENCH ?BENCH ...?"
    if {[llength $argv] < 4} {
        puts stderr $usage
        return 2
    }
    set benches [lassign $argv config block corners]
    set open [crossings::open_rows signoff/pending $block]
    puts "crossings: rows of $block open on signoff/pending: [expr {[llength $open] ? [join $open {, }] : {none}}]"
    set failed {}
    foreach bench $benches {
        puts "== crossings: $bench at $corners"
        set command [list signoff sim $config $bench --corner $corners --samples 0 \
            --out build/crossings/$bench]
        set status [catch {exec {*}$command 2>@1} output options]
        if {$status} {
            lassign [dict get $options -errorcode] kind process code
            set status [expr {$kind eq "CHILDSTATUS" ? $code : 127}]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        puts $output
        set problems [crossings::problems $output $status $open]
        if {[llength $problems]} {
            lappend failed $bench
            foreach problem $problems {puts "crossings: $bench: $problem"}
        } else {
            puts "crossings: $bench: every row met, or open in CI too"
        }
    }
    if {[llength $failed]} {
        puts "crossings: FAIL in [join $failed {, }]"
        return 1
    }
    puts "crossings: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
