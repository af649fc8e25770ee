# illquad's low-pass predictions against the ac bench

namespace eval agreement {
    # figure, tolerance on the ratio of prediction to bench
    variable tolerances {f0_ratio 0.05 q 0.10}
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
}

# figures of every corner from the output of signoff sim ... ac
proc agreement::read_bench {text} {
    variable tolerances
    variable corners
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^ac ([a-z_0-9]+): (.*)$} $line -> corner rest]} continue
        if {$corner ni $corners} continue
        foreach pair [split $rest ,] {
            set pair [string trim $pair]
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $pair -> name value]} {
                error "agreement: ac line of $corner not understood at '$pair'"
            }
            if {[dict exists $tolerances $name]} {
                if {![string is double -strict $value]} {
                    error "agreement: $name of $corner is not a number: '$value'"
                }
                dict set figures $corner $name $value
            }
        }
    }
    foreach corner $corners {
        foreach name [dict keys $tolerances] {
            if {![dict exists $figures $corner $name]} {
                error "agreement: the ac bench gave no $name at $corner"
            }
        }
    }
    return $figures
}

# rows of corner, figure, predicted, bench, error and verdict; and the worst error of each figure
proc agreement::compare {predicted bench} {
    variable tolerances
    variable corners
    set rows {}
    set worst {}
    foreach corner $corners {
        foreach {name tolerance} $tolerances {
            if {![dict exists $predicted $corner $name]} {
                error "agreement: no prediction of $name at $corner"
            }
            set value [dict get $predicted $corner $name]
            set measured [dict get $bench $corner $name]
            if {![string is double -strict $value] || $measured == 0} {
                error "agreement: $name at $corner cannot be compared: '$value' against '$measured'"
            }
            set error [expr {$value/$measured - 1.0}]
            set good [expr {abs($error) <= $tolerance}]
            lappend rows [list $corner $name $value $measured $error $good]
            if {![dict exists $worst $name] || abs($error) > abs([lindex [dict get $worst $name] 1])} {
                dict set worst $name [list $corner $error]
            }
        }
    }
    return [list $rows $worst]
}

# the table that make test prints
proc agreement::table {rows} {
    set lines [list [format "| %-8s | %-8s | %9s | %9s | %8s | %-7s |" corner figure illquad bench error verdict] \
        "|----------|----------|-----------|-----------|----------|---------|"]
    foreach row $rows {
        lassign $row corner name value measured error good
        lappend lines [format "| %-8s | %-8s | %9.4f | %9.4f | %+7.2f%% | %-7s |" $corner $name $value $measured \
            [expr {100*$error}] [expr {$good ? "agrees" : "MISS"}]]
    }
    return [join $lines \n]
}
