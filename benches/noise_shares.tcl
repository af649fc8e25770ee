# Noise shares by device from an ngspice 'print all'

# read each device's total output noise density
proc read_contributions {path} {
    if {![file exists $path]} {error "noise shares: no file $path"}
    set handle [open $path r]
    set devices [dict create]
    set total ""
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            close $handle
            error "noise shares: unreadable line '$line'"
        }
        if {$name eq "onoise_spectrum"} {
            set total $value
        } elseif {[regexp {^onoise\.m\.x[^.]*\.(.+)\.msky130_fd_pr__[a-z0-9_]+$} $name -> device]} {
            dict set devices $device [expr {$value*$value}]
        } elseif {[regexp {^onoise_r\.x[^.]*\.(.+)\.x0\.(rbody|rhead)$} $name -> device part]} {
            if {![dict exists $devices $device]} {dict set devices $device 0.0}
            dict set devices $device [expr {[dict get $devices $device] + $value*$value}]
        }
    }
    close $handle
    if {$total eq "" || $total <= 0} {error "noise shares: $path has no onoise_spectrum"}
    if {[dict size $devices] == 0} {error "noise shares: $path names no device"}
    return [list $total $devices]
}

# share of each device in the output noise power, greatest first
proc noise_shares {path} {
    lassign [read_contributions $path] total devices
    set rows {}
    dict for {device power} $devices {
        lappend rows [list $device [expr {100.0*$power/($total*$total)}]]
    }
    return [lsort -real -decreasing -index 1 $rows]
}

# sum of the shares of each group, whose patterns match device names
#
# A pattern that matches no device fails, so that a renamed device is never
# read as a share of 0 %.
proc group_shares {rows groups} {
    set sums {}
    dict for {group patterns} $groups {
        set counted {}
        set sum 0.0
        foreach pattern $patterns {
            set found 0
            foreach row $rows {
                lassign $row device share
                if {![string match $pattern $device]} continue
                incr found
                if {$device in $counted} continue
                lappend counted $device
                set sum [expr {$sum + $share}]
            }
            if {!$found} {error "noise shares: no device $pattern of group $group"}
        }
        lappend sums $group $sum
    }
    return $sums
}

# groups too small to show device by device
set share_groups {
    tail_filter {xgm.xrf* xgm.xcf}
    tail_sink {xgm.xmk}
    reference {xref.*}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set rows [noise_shares [lindex $argv 0]]
        set groups [group_shares $rows $share_groups]
    } problem]} {
        puts stderr $problem
        exit 1
    }
    set sum 0.0
    foreach row $rows {
        lassign $row device share
        set sum [expr {$sum + $share}]
        if {$share >= 0.05} {puts [format "share_%s = %.2f" [string map {. _} $device] $share]}
    }
    puts [format "share_sum = %.2f" $sum]
    foreach {group share} $groups {
        puts [format "group_%s = %.3f" $group $share]
    }
}
