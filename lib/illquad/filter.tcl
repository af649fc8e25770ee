# illquad biquad forms and solver

namespace eval illquad::filter {
    variable pi 3.141592653589793

    # ratio that each response solves when the gain is not the equal-component one
    variable ratios {
        lp {name C4/C3 kept "R1 = R2"}
        hp {name R3/R4 kept "C1 = C2"}
        bp {name R1/R3 kept "R3 = R4 and C2 = C3"}
    }

    # second ratio of LP and HP where K below 1 leaves the first one short of Q
    variable second_ratios {
        lp {name R2/R1}
        hp {name C1/C2}
    }

    # tolerance on the gain for the equal-component set
    variable equal_db 0.01

    # passives that the block builds: resistors in units of the vdba block's
    # res_high_po, capacitors of cap_mim_m3_1
    #
    # Below 5 pF the 0.15 pF that the vdba block adds at VP moves f0 by more
    # than 1.5 %; above 20 pF two capacitors take 20,000 um2, half of the
    # filter's area row.
    variable resistor_units {1 100}
    variable capacitance {5e-12 20e-12}
}

# supported range of resistors, capacitors and f0, with the VDBA's lag limit when its gm is the block's
proc illquad::filter::range {block} {
    variable pi
    variable resistor_units
    variable capacitance
    set unit [illquad::vdba_block::unit_ohm]
    lassign $resistor_units low high
    set r_min [expr {$low*$unit}]
    set r_max [expr {$high*$unit}]
    lassign $capacitance c_min c_max
    set f0_min [expr {1.0/(2*$pi*$r_max*$c_max)}]
    set f0_max [expr {sqrt(2.0)/(2*$pi*$r_min*$c_min)}]
    if {$block} {
        set f0_max [expr {min($f0_max, [illquad::vdba_block::f0_max])}]
    }
    return [dict create r_min $r_min r_max $r_max c_min $c_min c_max $c_max f0_min $f0_min f0_max $f0_max]
}

# equal-component K of a Q
proc illquad::filter::equal_k {response q} {
    if {$response eq "bp"} {
        return [expr {5.0 - sqrt(2.0)/$q}]
    }
    return [expr {3.0 - 1.0/$q}]
}

# equal-component gain of a K
proc illquad::filter::equal_gain {response k} {
    if {$response eq "bp"} {
        return [expr {$k/(5.0 - $k)}]
    }
    return $k
}

# f0, Q and gain of any component values, from the general forms
proc illquad::filter::predict {response components k} {
    variable pi
    dict for {name value} $components {
        set $name $value
    }
    switch -- $response {
        lp {
            set g1 [expr {1.0/$R1}]
            set g2 [expr {1.0/$R2}]
            set w0 [expr {sqrt($g1*$g2/($C3*$C4))}]
            set q [expr {sqrt($C3*$C4*$g1*$g2)/($C3*$g1 + $C3*$g2 + $C4*$g2*(1.0 - $k))}]
            set gain $k
        }
        hp {
            set g3 [expr {1.0/$R3}]
            set g4 [expr {1.0/$R4}]
            set w0 [expr {sqrt($g3*$g4/($C1*$C2))}]
            set q [expr {sqrt($C1*$C2*$g3*$g4)/($C1*$g3 + $C2*$g3 + $C2*$g4*(1.0 - $k))}]
            set gain $k
        }
        bp {
            set g1 [expr {1.0/$R1}]
            set g3 [expr {1.0/$R3}]
            set g4 [expr {1.0/$R4}]
            set w0 [expr {sqrt($g3*($g1 + $g4)/($C2*$C3))}]
            set sum [expr {$C2*$g1 + $C2*$g3 + $C2*$g4*(1.0 - $k) + $C3*$g1 + $C3*$g4}]
            set q [expr {sqrt($C2*$C3*$g3*($g1 + $g4))/$sum}]
            set gain [expr {$C2*$g1*$k/$sum}]
        }
    }
    return [dict create f0 [expr {$w0/(2*$pi)}] q $q gain $gain gain_db [expr {20*log10($gain)}]]
}

# K where the filter of a ratio loses its damping
proc illquad::filter::stability_limit {response ratio {second 1.0}} {
    switch -- $response {
        lp - hp {return [expr {1.0 + (1.0 + $second)/$ratio}]}
        bp {return [expr {2.0/$ratio + 3.0}]}
    }
}

# ratio m of LP or HP for a K and Q, from Q(K - 1)m + sqrt(m) - 2Q = 0, empty where none is positive
proc illquad::filter::lp_ratio {k q} {
    set a [expr {$q*($k - 1.0)}]
    if {abs($a) < 1e-12} {
        return [expr {(2.0*$q)**2}]
    }
    set discriminant [expr {1.0 + 8.0*$q*$q*($k - 1.0)}]
    if {$discriminant < 0} {
        return ""
    }

    # take the root of least spread where K below 1 gives two
    set roots {}
    foreach sign {1 -1} {
        set root [expr {(-1.0 + $sign*sqrt($discriminant))/(2.0*$a)}]
        if {$root > 0} {lappend roots [expr {$root*$root}]}
    }
    return [least_spread $roots]
}

# highest Q of LP or HP at a K below 1, with the kept pair equal and with both ratios free
proc illquad::filter::lp_q_limits {k} {
    return [list [expr {1.0/sqrt(8.0*(1.0 - $k))}] [expr {1.0/(2.0*sqrt(1.0 - $k))}]]
}

# both ratios of LP or HP at a K below 1
#
# With m the first ratio and p the second, Q = sqrt(m p)/(p + 1 + m(1 - K)).
# For each m the Q is highest at p = 1 + m(1 - K), so this takes that p and
# the least m that reaches Q.
proc illquad::filter::lp_ratios {k q} {
    set room [expr {1.0 - 4.0*$q*$q*(1.0 - $k)}]
    if {$k >= 1.0 || $room <= 0} {
        return ""
    }
    set m [expr {4.0*$q*$q/$room}]
    return [list $m [expr {1.0 + $m*(1.0 - $k)}]]
}

# ratio nearest to 1 on a log scale
proc illquad::filter::least_spread {ratios} {
    if {![llength $ratios]} {
        error "no ratio to choose from"
    }
    set best [lindex $ratios 0]
    foreach ratio [lrange $ratios 1 end] {
        if {abs(log($ratio)) < abs(log($best))} {set best $ratio}
    }
    return $best
}

# BP gain at f0 and K for R1/R3 = 1/r
proc illquad::filter::bp_point {r q} {
    set k [expr {2.0*$r + 3.0 - sqrt(1.0 + $r)/$q}]
    return [list $k [expr {$r*$k*$q/sqrt(1.0 + $r)}]]
}

# G1/G3 of BP for a gain at f0, by bisection where the gain rises with it
proc illquad::filter::bp_ratio {gain q} {
    set low 1e-9
    if {[lindex [bp_point $low $q] 0] <= 0} {
        set high 1e9
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {sqrt($low*$high)}]
            if {[lindex [bp_point $middle $q] 0] > 0} {set high $middle} else {set low $middle}
        }
        set low $high
    }
    set high [expr {max(1.0, 2.0*$low)}]
    while {[lindex [bp_point $high $q] 1] < $gain} {
        set high [expr {$high*2.0}]
        if {$high > 1e12} {
            illquad::refuse [format "no ratio R1/R3 down to 1e-12 gives a gain of %.6g at f0 with Q %.6g" $gain $q]
        }
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[lindex [bp_point $middle $q] 1] < $gain} {set low $middle} else {set high $middle}
    }
    return [expr {sqrt($low*$high)}]
}

# components for response, f0, Q and gain, with R or C given
proc illquad::filter::solve {response f0 q gain_db base_kind base_value} {
    variable pi
    variable ratios
    variable second_ratios
    variable equal_db
    set w0 [expr {2*$pi*$f0}]
    set gain [expr {pow(10.0, $gain_db/20.0)}]
    set equal_k [equal_k $response $q]
    set design ratio
    if {$equal_k > 0} {
        set equal_gain_db [expr {20*log10([equal_gain $response $equal_k])}]
        if {abs($gain_db - $equal_gain_db) <= $equal_db} {set design "equal components"}
    }

    # ratio and K, and a second ratio where the first falls short
    set second 1.0
    if {$design ne "ratio"} {
        set k $equal_k
        set ratio 1.0
        set x 1.0
    } elseif {$response in {lp hp}} {
        set k $gain
        set x [lp_ratio $k $q]
        if {$x eq ""} {
            set both [lp_ratios $k $q]
            if {$both eq ""} {
                lassign [lp_q_limits $k] kept_limit free_limit
                illquad::refuse [format "no design of this topology gives Q %.6g at K = %.6g: with K below 1, %s with %s reaches Q %.4g and with %s free too Q %.4g" \
                    $q $k [dict get $ratios $response name] [dict get $ratios $response kept] $kept_limit \
                    [dict get $second_ratios $response name] $free_limit]
            }
            lassign $both x second
            set design "two ratios"
        }
        set ratio $x
    } else {
        set x [bp_ratio $gain $q]
        set k [lindex [bp_point $x $q] 0]
        set ratio [expr {1.0/$x}]
    }

    # refuse a spread that no block can build, before it divides by zero
    foreach value [list $x $second] {
        if {!($value > 1e-9 && $value < 1e9)} {
            illquad::refuse [format "Q %.6g at K = %.6g needs the ratio %s = %.4g, far outside what the supported range of R and C allows" \
                $q $k [dict get $ratios $response name] $ratio]
        }
    }

    # values from f0 and the given R or C
    #
    # With two ratios the given R is R2 (LP) or R3 (HP) and the given C is
    # C3 (LP) or C2 (HP).
    switch -- $response {
        lp {
            set spread [expr {sqrt($second/$x)}]
            if {$base_kind eq "r"} {
                set r $base_value
                set c3 [expr {$spread/($w0*$r)}]
            } else {
                set c3 $base_value
                set r [expr {$spread/($w0*$c3)}]
            }
            set components [dict create R1 [expr {$r/$second}] R2 $r C3 $c3 C4 [expr {$x*$c3}]]
        }
        hp {
            set spread [expr {sqrt($x/$second)}]
            if {$base_kind eq "r"} {
                set r3 $base_value
                set c [expr {$spread/($w0*$r3)}]
            } else {
                set c $base_value
                set r3 [expr {$spread/($w0*$c)}]
            }
            set components [dict create C1 [expr {$second*$c}] C2 $c R3 $r3 R4 [expr {$r3/$x}]]
        }
        bp {
            set scale [expr {sqrt(1.0 + $x)}]
            if {$base_kind eq "r"} {
                set r $base_value
                set c [expr {$scale/($w0*$r)}]
            } else {
                set c $base_value
                set r [expr {$scale/($w0*$c)}]
            }
            set components [dict create R1 [expr {$r/$x}] C2 $c C3 $c R3 $r R4 $r]
        }
    }
    set result [dict create design $design k $k components $components \
        ratio [dict create name [dict get $ratios $response name] value $ratio \
            kept [dict get $ratios $response kept]] \
        equal_k $equal_k x $x]
    if {$design eq "two ratios"} {
        dict set result second [dict create name [dict get $second_ratios $response name] value $second]
    }
    return $result
}

# relative change of Q for a relative change of K
proc illquad::filter::q_sensitivity {response components k} {
    set step 1e-6
    set above [dict get [predict $response $components [expr {$k*(1 + $step)}]] q]
    set below [dict get [predict $response $components [expr {$k*(1 - $step)}]] q]
    set q [dict get [predict $response $components $k] q]
    return [expr {($above - $below)/(2*$step*$q)}]
}
