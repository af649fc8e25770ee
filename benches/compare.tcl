# Figure comparisons

namespace eval compare {}

# refuse anything but a finite number
#
# Tcl reads nan and inf as doubles, and a NaN difference would pass every
# tolerance test, so a value must also be written as a decimal and be finite.
proc compare::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [catch {expr {abs(double($value)) < Inf}} finite] || !$finite} {
        error "compare: $what is not a number: '$value'"
    }
    return $value
}

# figure within a relative tolerance of its reference, returning the difference
proc compare::relative {figure reference tolerance} {
    compare::number $figure figure
    compare::number $reference reference
    compare::number $tolerance tolerance
    if {$reference == 0.0} {
        error "compare: a relative difference needs a non-zero reference"
    }
    set difference [expr {($figure - $reference)/abs($reference)}]
    if {abs($difference) > $tolerance} {
        error [format "compare: %.6g differs from %.6g by %+.3f%%, more than %.3g%%" \
            $figure $reference [expr {100.0*$difference}] [expr {100.0*$tolerance}]]
    }
    return $difference
}

# figure within an absolute tolerance of its reference, returning the difference
proc compare::absolute {figure reference tolerance} {
    compare::number $figure figure
    compare::number $reference reference
    compare::number $tolerance tolerance
    set difference [expr {$figure - $reference}]
    if {abs($difference) > $tolerance} {
        error [format "compare: %.6g differs from %.6g by %+.4g, more than %.4g" \
            $figure $reference $difference $tolerance]
    }
    return $difference
}

# name and value of the least or greatest entry of a name-value list
proc compare::pick {values sense} {
    if {[llength $values] == 0 || [llength $values] % 2} {
        error "compare: no name-value pairs to pick from: '$values'"
    }
    set best_name ""
    set best_value ""
    foreach {name value} $values {
        compare::number $value "the value of $name"
        if {$best_name eq "" || ($sense eq "least" && $value < $best_value) \
                || ($sense eq "greatest" && $value > $best_value)} {
            set best_name $name
            set best_value $value
        }
    }
    return [list $best_name $best_value]
}

proc compare::least {values} {
    compare::pick $values least
}

proc compare::greatest {values} {
    compare::pick $values greatest
}
