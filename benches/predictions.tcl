# illquad predictions against the gm bench

package require json

namespace eval predictions {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figure of the gm bench, kind of tolerance, tolerance
    variable tolerances {
        k        {relative 0.02}
        gm_us    {relative 0.03}
        idd_ua   {relative 0.05}
        noise_nv {relative 0.15}
        phase_deg {absolute 0.2}
        cin_pf   {relative 0.10}
    }
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
}

# figures of every corner from the output of signoff sim ... gm
proc predictions::read_bench {text} {
    variable tolerances
    variable corners
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^gm ([a-z_0-9]+): (.*)$} $line -> corner rest]} continue
        if {$corner ni $corners} continue
        foreach pair [split $rest ,] {
            set pair [string trim $pair]
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $pair -> name value]} {
                error "predictions: gm line of $corner not understood at '$pair'"
            }
            if {[dict exists $tolerances $name]} {
                if {![string is double -strict $value]} {
                    error "predictions: $name of $corner is not a number: '$value'"
                }
                dict set figures $corner $name $value
            }
        }
    }
    foreach corner $corners {
        foreach name [dict keys $tolerances] {
            if {![dict exists $figures $corner $name]} {
                error "predictions: the gm bench gave no $name at $corner"
            }
        }
    }
    return $figures
}

# predictions of every corner from illquad's JSON
proc predictions::read_predictions {path} {
    variable tolerances
    variable corners
    if {![file exists $path]} {
        error "predictions: no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::validate $text} valid] || !$valid || [catch {json::json2dict $text} design]} {
        error "predictions: $path is not JSON"
    }
    set figures {}
    foreach corner $corners {
        foreach name [dict keys $tolerances] {
            if {[catch {dict get $design predictions $corner $name} value] || ![string is double -strict $value]} {
                error "predictions: $path has no $name at $corner"
            }
            dict set figures $corner $name $value
        }
    }
    return $figures
}

# error of one figure and whether it is within tolerance
proc predictions::judge {name predicted measured} {
    variable tolerances
    lassign [dict get $tolerances $name] kind tolerance
    if {$kind eq "absolute"} {
        set error [expr {$predicted - $measured}]
    } else {
        if {$measured == 0} {
            error "predictions: measured $name is zero"
        }
        set error [expr {$predicted/$measured - 1.0}]
    }
    return [list $error [expr {abs($error) <= $tolerance}]]
}

# rows of every figure at every corner, and the worst error of each figure
proc predictions::compare {predicted measured} {
    variable tolerances
    variable corners
    set rows {}
    set worst {}
    foreach name [dict keys $tolerances] {
        foreach corner $corners {
            set value [dict get $predicted $corner $name]
            set bench [dict get $measured $corner $name]
            lassign [judge $name $value $bench] error good
            lappend rows [list $name $corner $value $bench $error $good]
            if {![dict exists $worst $name] || abs($error) > abs([lindex [dict get $worst $name] 1])} {
                dict set worst $name [list $corner $error $good]
            }
        }
    }
    return [list $rows $worst]
}

# print the comparison
proc predictions::report {rows} {
    variable tolerances
    puts [format "%-10s %-8s %12s %12s %10s  %s" figure corner predicted "gm bench" error verdict]
    foreach row $rows {
        lassign $row name corner value bench error good
        set kind [lindex [dict get $tolerances $name] 0]
        set shown [expr {$kind eq "absolute" ? [format "%+.3f" $error] : [format "%+.2f %%" [expr {100*$error}]]}]
        puts [format "%-10s %-8s %12.5g %12.5g %10s  %s" $name $corner $value $bench $shown [expr {$good ? "within" : "MISS"}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/predictions.tcl ILLQUAD.json GM_BENCH_OUTPUT"
        exit 2
    }
    lassign $argv json bench
    if {[catch {
        set channel [open $bench]
        set text [read $channel]
        close $channel
        lassign [predictions::compare [predictions::read_predictions $json] [predictions::read_bench $text]] rows worst
    } problem]} {
        puts stderr $problem
        exit 1
    }
    predictions::report $rows
    set misses [dict keys [dict filter $worst script {name entry} {expr {![lindex $entry 2]}}]]
    puts "predictions: [expr {[dict size $worst] - [llength $misses]}] of [dict size $worst] figures within tolerance at every corner"
    exit [expr {[llength $misses] > 0}]
}
