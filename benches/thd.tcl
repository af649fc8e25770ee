# Harmonic distortion of a sampled waveform

namespace eval thd {}

# read a two-column wrdata file
proc thd::read_wrdata {path} {
    if {![file exists $path]} {
        error "thd: no waveform file $path"
    }
    set times {}
    set values {}
    set handle [open $path r]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            close $handle
            error "thd: line $number of $path is not 'time value': $line"
        }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    close $handle
    return [list $times $values]
}

# amplitude of each harmonic over whole periods
proc thd::harmonics {times values fundamental count} {
    set period [expr {1.0/$fundamental}]
    set start [lindex $times 0]
    set span [expr {[lindex $times end] - $start}]
    set periods [expr {int($span/$period + 1e-6)}]
    if {$periods < 1} {
        error "thd: record of [format %.3g $span] s holds no whole period of [format %.3g $period] s"
    }

    # keep samples of the whole periods, dropping the closing one
    set stop [expr {$start + $periods*$period}]
    set kept_t {}
    set kept_v {}
    foreach t $times v $values {
        if {$t < $stop - 1e-6*$period} {
            lappend kept_t $t
            lappend kept_v $v
        }
    }
    set samples [llength $kept_t]
    if {$samples < 4*$count*$periods} {
        error "thd: $samples samples are too few for $count harmonics"
    }

    # correlate against each harmonic
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set real 0.0
        set imag 0.0
        set omega [expr {2.0*$pi*$k*$fundamental}]
        foreach t $kept_t v $kept_v {
            set phase [expr {$omega*($t - $start)}]
            set real [expr {$real + $v*cos($phase)}]
            set imag [expr {$imag + $v*sin($phase)}]
        }
        lappend result [expr {2.0*hypot($real, $imag)/$samples}]
    }
    return $result
}

# total harmonic distortion in dB, harmonics 2 to count
proc thd::db {times values fundamental {count 9}} {
    set amplitudes [thd::harmonics $times $values $fundamental $count]
    set first [lindex $amplitudes 0]
    if {$first <= 0.0} {
        error "thd: no fundamental at $fundamental Hz"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude*$amplitude}]
    }
    if {$power <= 0.0} {
        error "thd: no harmonic power, the waveform is not a real simulation"
    }
    return [expr {10.0*log10($power/($first*$first))}]
}

# print thd_db of one file
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh thd.tcl FILE FUNDAMENTAL_HZ ?HARMONICS? ?NAME?"
        exit 2
    }
    lassign $argv path fundamental count name
    if {$count eq ""} {set count 9}
    if {$name eq ""} {set name thd_db}
    if {[catch {
        lassign [thd::read_wrdata $path] times values
        set figure [thd::db $times $values $fundamental $count]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "%s = %.3f" $name $figure]
}
