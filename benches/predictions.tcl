# illquad predictions against the schematic benches

package require json

namespace eval predictions {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # figure, the bench that measures it, kind of tolerance, tolerance
    #
    # Each tolerance is about 1.5 times the worst error of the three target
    # sets of the sizing test (own, second and third) at any corner, rounded
    # up: k and Gm 1.23 %, supply 3.42 %, noise 1.63 %, phase 0.121 deg,
    # input capacitance 6.2 %, x 1.87 %, and the Vds margins 1.5 mV (xm1a),
    # 20.5 mV (xm2a), 13.7 mV (xmk), 26.4 mV (xmp1), 17.2 mV (xmp2), 15.6 mV
    # (xmf) and 18.6 mV (xmfs). The supply keeps its earlier 5 % and the
    # phase its earlier 0.2 deg. The errors are systematic, the noise for
    # one being 1.0 % to 1.6 % low at every corner of every set, so a fault
    # of the model that moves a figure by more than its tolerance shows.
    variable tolerances {
        k                  {gm relative 0.02}
        gm_us              {gm relative 0.02}
        idd_ua             {gm relative 0.05}
        noise_nv           {gm relative 0.025}
        phase_deg          {gm absolute 0.2}
        cin_pf             {gm relative 0.10}
        x                  {check relative 0.03}
        vds_margin_xm1a_mv {check absolute 3}
        vds_margin_xm2a_mv {check absolute 35}
        vds_margin_xmk_mv  {check absolute 25}
        vds_margin_xmp1_mv {check absolute 40}
        vds_margin_xmp2_mv {check absolute 30}
        vds_margin_xmf_mv  {check absolute 25}
        vds_margin_xmfs_mv {check absolute 30}
    }
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}
}

# figures of one bench, in the order of the tolerances
proc predictions::names {bench} {
    variable tolerances
    set names {}
    dict for {name entry} $tolerances {
        if {[lindex $entry 0] eq $bench} {lappend names $name}
    }
    if {![llength $names]} {
        error "predictions: no figures of a bench '$bench'"
    }
    return $names
}

# figures of every corner from the output of signoff sim ... gm
proc predictions::read_bench {text} {
    variable corners
    set wanted [names gm]
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^gm ([a-z_0-9]+): (.*)$} $line -> corner rest]} continue
        if {$corner ni $corners} continue
        foreach pair [split $rest ,] {
            set pair [string trim $pair]
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $pair -> name value]} {
                error "predictions: gm line of $corner not understood at '$pair'"
            }
            if {$name in $wanted} {
                if {![string is double -strict $value]} {
                    error "predictions: $name of $corner is not a number: '$value'"
                }
                dict set figures $corner $name $value
            }
        }
    }
    foreach corner $corners {
        foreach name $wanted {
            if {![dict exists $figures $corner $name]} {
                error "predictions: the gm bench gave no $name at $corner"
            }
        }
    }
    return $figures
}

# figures of every corner from the logs of signoff sim ... check --out FOLDER
#
# x is (gm + gmbs)·Rd/2 of the VP side, from both of its devices and both
# degeneration halves; the mirror drop is kept for the sizing's own checks.
proc predictions::read_check {folder} {
    variable corners
    set figures {}
    foreach corner $corners {
        set log [file join $folder spec check $corner run.log]
        if {![file isfile $log]} {
            error "predictions: no check log $log"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set read {}
        foreach line [split $text \n] {
            if {[regexp {^\s*((Error|ERROR|Fatal|FATAL)\y|error:)|simulation\(s\) aborted|Timestep too small} $line]} {
                error "predictions: $log: $line"
            }
            if {![regexp {^([a-z][a-z0-9_]*) = (.*)$} [string trim $line] -> name value]} continue
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "predictions: $name at $corner is not a number: '$value'"
            }
            dict set read $name $value
        }
        foreach name {gm_xm1a_us gm_xm1b_us gmbs_xm1a_us gmbs_xm1b_us rd_ohm mirror_drop_v} {
            if {![dict exists $read $name]} {
                error "predictions: the check bench gave no $name at $corner"
            }
        }
        dict with read {
            dict set figures $corner x [expr {($gm_xm1a_us + $gm_xm1b_us + $gmbs_xm1a_us + $gmbs_xm1b_us)*1e-6*$rd_ohm/2.0}]
        }
        dict set figures $corner mirror_drop_v [dict get $read mirror_drop_v]
        foreach name [names check] {
            if {$name eq "x"} continue
            if {![dict exists $read $name]} {
                error "predictions: the check bench gave no $name at $corner"
            }
            dict set figures $corner $name [dict get $read $name]
        }
    }
    return $figures
}

# predictions of every corner from illquad's JSON, the figures of one bench
proc predictions::read_predictions {path {bench gm}} {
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
        foreach name [names $bench] {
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
    lassign [dict get $tolerances $name] bench kind tolerance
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

# rows of every figure of a bench at every corner, and the worst error of each figure
proc predictions::compare {predicted measured {bench gm}} {
    variable corners
    set rows {}
    set worst {}
    foreach name [names $bench] {
        foreach corner $corners {
            foreach {figures source} [list $predicted predictions $measured "the $bench bench"] {
                if {![dict exists $figures $corner $name]} {
                    error "predictions: $source give no $name at $corner"
                }
            }
            set value [dict get $predicted $corner $name]
            set measure [dict get $measured $corner $name]
            lassign [judge $name $value $measure] error good
            lappend rows [list $name $corner $value $measure $error $good]
            if {![dict exists $worst $name] || abs($error) > abs([lindex [dict get $worst $name] 1])} {
                dict set worst $name [list $corner $error $good]
            }
        }
    }
    return [list $rows $worst]
}

# error as printed: percent or the figure's own unit
proc predictions::shown {name error} {
    variable tolerances
    if {[lindex [dict get $tolerances $name] 1] eq "absolute"} {
        return [format "%+.3f" $error]
    }
    return [format "%+.2f %%" [expr {100*$error}]]
}

# print the comparison
proc predictions::report {rows {bench gm}} {
    puts [format "%-18s %-8s %12s %12s %10s  %s" figure corner predicted "$bench bench" error verdict]
    foreach row $rows {
        lassign $row name corner value measure error good
        puts [format "%-18s %-8s %12.5g %12.5g %10s  %s" $name $corner $value $measure [shown $name $error] \
            [expr {$good ? "within" : "MISS"}]]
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
