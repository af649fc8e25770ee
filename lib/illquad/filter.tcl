# illquad biquad forms and solver

namespace eval illquad::filter {
    variable pi 3.141592653589793

    # ratio that each response solves when the gain is not the equal-component one
    variable ratios {
        lp {name C4/C3 kept "R1 = R2"}
        hp {name R3/R4 kept "C1 = C2"}
        bp {name R1/R3 kept "R3 = R4 and C2 = C3"}
    }

    # tolerance on the gain for the equal-component set
    variable equal_db 0.01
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
proc illquad::filter::stability_limit {response ratio} {
    switch -- $response {
        lp - hp {return [expr {1.0 + 2.0/$ratio}]}
        bp {return [expr {2.0/$ratio + 3.0}]}
    }
}

# ratio m of LP or HP for a K and Q, from Q(K - 1)m + sqrt(m) - 2Q = 0
proc illquad::filter::lp_ratio {k q} {
    set a [expr {$q*($k - 1.0)}]
    if {abs($a) < 1e-12} {
        return [expr {(2.0*$q)**2}]
    }
    set discriminant [expr {1.0 + 8.0*$q*$q*($k - 1.0)}]
    if {$discriminant < 0} {
        illquad::refuse [format "no positive ratio gives Q %.6g at a gain of K = %.6g: K below 1 allows Q up to %.4g" \
            $q $k [expr {1.0/sqrt(8.0*(1.0 - $k))}]]
    }

    # take the root of least spread where K below 1 gives two
    set roots {}
    foreach sign {1 -1} {
        set root [expr {(-1.0 + $sign*sqrt($discriminant))/(2.0*$a)}]
        if {$root > 0} {lappend roots [expr {$root*$root}]}
    }
    return [least_spread $roots]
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
            illquad::refuse [format "no positive ratio gives a gain of %.6g at f0 with Q %.6g" $gain $q]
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
    variable equal_db
    set w0 [expr {2*$pi*$f0}]
    set gain [expr {pow(10.0, $gain_db/20.0)}]
    set equal_k [equal_k $response $q]
    set design ratio
    if {$equal_k > 0} {
        set equal_gain_db [expr {20*log10([equal_gain $response $equal_k])}]
        if {abs($gain_db - $equal_gain_db) <= $equal_db} {set design "equal components"}
    }

    # ratio and K
    if {$design ne "ratio"} {
        set k $equal_k
        set ratio 1.0
        set x 1.0
    } elseif {$response in {lp hp}} {
        set k $gain
        set x [lp_ratio $k $q]
        set ratio $x
    } else {
        set x [bp_ratio $gain $q]
        set k [lindex [bp_point $x $q] 0]
        set ratio [expr {1.0/$x}]
    }

    # values from f0 and the given R or C
    switch -- $response {
        lp {
            if {$base_kind eq "r"} {
                set r $base_value
                set c3 [expr {1.0/($w0*$r*sqrt($x))}]
            } else {
                set c3 $base_value
                set r [expr {1.0/($w0*$c3*sqrt($x))}]
            }
            set components [dict create R1 $r R2 $r C3 $c3 C4 [expr {$x*$c3}]]
        }
        hp {
            if {$base_kind eq "r"} {
                set r3 $base_value
                set c [expr {sqrt($x)/($w0*$r3)}]
            } else {
                set c $base_value
                set r3 [expr {sqrt($x)/($w0*$c)}]
            }
            set components [dict create C1 $c C2 $c R3 $r3 R4 [expr {$r3/$x}]]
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
    return [dict create design $design k $k components $components \
        ratio [dict create name [dict get $ratios $response name] value $ratio \
            kept [dict get $ratios $response kept]] \
        equal_k $equal_k x $x]
}

# relative change of Q for a relative change of K
proc illquad::filter::q_sensitivity {response components k} {
    set step 1e-6
    set above [dict get [predict $response $components [expr {$k*(1 + $step)}]] q]
    set below [dict get [predict $response $components [expr {$k*(1 - $step)}]] q]
    set q [dict get [predict $response $components $k] q]
    return [expr {($above - $below)/(2*$step*$q)}]
}
