# illquad gm/ID tables: build and lookup

namespace eval illquad::lut {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable folder [file join $root build tables]
    variable required {w l vgs vds vsb id_w gm_id gds_id gmbs_gm cgg_w cjd_w vth vdsat thermal flicker_w}
    variable header_keys {kit device corner temperature widths columns units rows}
    variable logarithmic {id_w gds_id flicker_w}
    variable tables
    variable cache
    variable run
}

# file name of one table
proc illquad::lut::file_name {device corner} {
    return [string map {sky130_fd_pr__ ""} $device]_$corner.lut
}

# load, check and cache the table of a device and corner from the tables folder
proc illquad::lut::table {device corner} {
    variable folder
    variable cache
    set device [string map {sky130_fd_pr__ ""} $device]
    if {$device ni $illquad::lut::sweep::devices} {
        illquad::refuse "unknown device '$device' (use [join $illquad::lut::sweep::devices { or }])"
    }
    if {![dict exists $illquad::lut::sweep::corners $corner]} {
        illquad::refuse "unknown corner '$corner' (use [join [dict keys $illquad::lut::sweep::corners] {, }])"
    }
    set path [file join $folder [file_name $device $corner]]
    if {[info exists cache($path)]} {
        return $cache($path)
    }

    # name the command that rebuilds a missing or damaged table
    #
    # make tables only compares file times, so it leaves a damaged table in place.
    set rebuild "bin/illquad lut --device $device --corner $corner"
    if {[catch {load $path} token options]} {
        if {[dict get $options -errorcode] eq {ILLQUAD INPUT}} {
            illquad::refuse "$token; [expr {[file exists $path] ? "rebuild" : "build"}] it with $rebuild"
        }
        return -options $options $token
    }
    set meta [meta $token]
    if {[dict get $meta device] ne "sky130_fd_pr__$device" || [dict get $meta corner] ne $corner} {
        illquad::refuse "table $path holds [dict get $meta device] at [dict get $meta corner], not $device at $corner; rebuild it with $rebuild"
    }
    set cache($path) $token
    return $token
}

# header figures of a loaded table
proc illquad::lut::meta {token} {
    variable tables
    if {![info exists tables($token)]} {
        illquad::refuse "no loaded table '$token'"
    }
    return [dict get $tables($token) meta]
}

# read one table file, refusing whatever would give a wrong lookup
proc illquad::lut::load {path} {
    variable tables
    variable required
    variable header_keys
    variable logarithmic
    set kit $illquad::lut::sweep::kit
    if {![file isfile $path]} {
        illquad::refuse "no table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]

    # check the end line first, so that a cut row reads as truncation
    if {[lindex $lines end] ne "# end"} {
        illquad::refuse "table $path is truncated: it has no end line"
    }

    # read the header
    set meta {}
    set data {}
    set number 0
    foreach line [lrange $lines 0 end-1] {
        incr number
        if {[string match "#*" $line]} {
            if {[regexp {^# ([a-z_]+) (.+)$} $line -> key value]} {
                dict set meta $key $value
            }
            continue
        }
        lappend data $number $line
    }
    foreach key $header_keys {
        if {![dict exists $meta $key]} {
            illquad::refuse "table $path has no '$key' line in its header"
        }
    }
    if {[dict get $meta kit] ne $kit} {
        illquad::refuse "table $path was swept for kit [dict get $meta kit], not $kit"
    }
    set columns [dict get $meta columns]
    foreach name $required {
        if {$name ni $columns} {
            illquad::refuse "table $path has no column $name"
        }
    }
    if {[llength [dict get $meta units]] != [llength $columns]} {
        illquad::refuse "table $path gives [llength [dict get $meta units]] units for [llength $columns] columns"
    }
    set wanted [dict get $meta rows]
    if {![string is integer -strict $wanted] || $wanted < 1} {
        illquad::refuse "table $path has a bad row count '$wanted'"
    }

    # read the rows
    set count [llength $columns]
    foreach name {w l vds vsb vgs} {
        set at($name) [lsearch -exact $columns $name]
    }
    set points {}
    foreach {number line} $data {
        if {[regexp -nocase {[a-df-z]} $line] || [catch {llength $line} size] || $size != $count
                || [catch {::tcl::mathop::+ {*}$line} sum] || !(abs($sum) < 1e300)} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $count} {
                illquad::refuse "table $path line $number has [llength $fields] fields, not $count: '$line'"
            }
            illquad::refuse "table $path line $number has a field that is not a number: '$line'"
        }
        dict lappend points [list [lindex $line $at(w)] [lindex $line $at(l)] [lindex $line $at(vds)] [lindex $line $at(vsb)]] $line
    }
    if {[llength $data]/2 != $wanted} {
        illquad::refuse "table $path is truncated: [expr {[llength $data]/2}] rows of $wanted"
    }

    # check that the grid is whole and that its widths are the header's
    set grid {}
    foreach axis {w l vds vsb} position {0 1 2 3} {
        dict set grid $axis [lsort -real -unique [lmap key [dict keys $points] {lindex $key $position}]]
    }
    set widths [dict get $meta widths]
    if {[catch {lsort -real -unique $widths} sorted] || $sorted != [dict get $grid w]} {
        illquad::refuse "table $path gives widths '$widths' in its header but holds rows at W [join [dict get $grid w] {, }] um"
    }
    set curves {}
    foreach w [dict get $grid w] {
        foreach l [dict get $grid l] {
            foreach vds [dict get $grid vds] {
                foreach vsb [dict get $grid vsb] {
                    set key [list $w $l $vds $vsb]
                    set where "W $w um, L $l um, Vds $vds V, Vsb $vsb V"
                    if {![dict exists $points $key]} {
                        illquad::refuse "table $path has no rows at $where"
                    }
                    set rows [lsort -real -index $at(vgs) [dict get $points $key]]
                    if {[llength $rows] < 2} {
                        illquad::refuse "table $path has one Vgs only at $where"
                    }
                    set previous {}
                    foreach row $rows {
                        if {[lindex $row $at(vgs)] eq $previous} {
                            illquad::refuse "table $path gives Vgs $previous twice at $where"
                        }
                        set previous [lindex $row $at(vgs)]
                    }
                    set curve [curve $rows $columns]

                    # check the geometric columns whole, and find the line only on a miss
                    foreach name $logarithmic {
                        set values [dict get $curve lists $name]
                        if {[::tcl::mathfunc::min {*}$values] <= 0} {
                            set row [lindex $rows [lsearch -real $values [::tcl::mathfunc::min {*}$values]]]
                            set number [lindex $data [expr {[lsearch -exact $data $row] - 1}]]
                            illquad::refuse "table $path line $number has $name [lindex $row [lsearch -exact $columns $name]], which must be above zero"
                        }
                    }
                    dict set curves $key $curve
                }
            }
        }
    }
    set token [file normalize $path]
    set tables($token) [dict create meta $meta grid $grid curves $curves columns $columns path $path]
    return $token
}

# one curve of a table: its columns as lists over Vgs, and the start of the branch above the gm/ID peak
#
# The branch is the run of falling gm/ID that ends at the highest Vgs. Its
# start is the last peak, not the greatest gm/ID: the pfet's gm/ID falls,
# rises again and then falls for good at short L and at the cold corners,
# and only the last fall is moderate and strong inversion.
proc illquad::lut::curve {rows columns} {
    set lists {}
    set position 0
    foreach name $columns {
        dict set lists $name [lmap row $rows {lindex $row $position}]
        incr position
    }
    set gm_ids [dict get $lists gm_id]
    set peak [expr {[llength $gm_ids] - 1}]
    while {$peak > 0 && [lindex $gm_ids $peak-1] > [lindex $gm_ids $peak]} {
        incr peak -1
    }
    return [dict create lists $lists peak $peak size [llength $rows]]
}

# one column of a curve at a fraction between two rows
#
# ID/W and the flicker density grow exponentially with Vgs below threshold,
# so they are interpolated in log, and gds/ID with them; the other columns
# are linear.
proc illquad::lut::between {curve column index fraction} {
    variable logarithmic
    set values [dict get $curve lists $column]
    set low [lindex $values $index]
    if {$fraction == 0} {
        return $low
    }
    set high [lindex $values $index+1]
    if {$column in $logarithmic} {
        return [expr {$low*($high/$low)**$fraction}]
    }
    return [expr {$low + ($high - $low)*$fraction}]
}

# row and fraction of a curve at a gm/ID on its branch above the peak
proc illquad::lut::find_gm_id {curve gm_id where} {
    set values [dict get $curve lists gm_id]
    set peak [dict get $curve peak]
    set top [lindex $values $peak]
    set least [lindex $values end]
    if {$gm_id > $top} {
        illquad::refuse "gm/ID [format %g $gm_id] is above the table's peak [format %.4g $top] at $where"
    }
    if {$gm_id < $least} {
        illquad::refuse "gm/ID [format %g $gm_id] is below the table's least [format %.4g $least] at $where"
    }
    set size [dict get $curve size]
    for {set index $peak} {$index < $size - 1} {incr index} {
        set high [lindex $values $index]
        set low [lindex $values $index+1]
        if {$gm_id >= $low} {
            return [list $index [expr {($high - $gm_id)/($high - $low)}]]
        }
    }
    return [list [expr {$size - 2}] 1.0]
}

# row and fraction of a curve at a Vgs
proc illquad::lut::find_vgs {curve vgs where} {
    set values [dict get $curve lists vgs]
    if {$vgs < [lindex $values 0] || $vgs > [lindex $values end]} {
        illquad::refuse "Vgs [format %g $vgs] V is outside the table's [lindex $values 0] V to [lindex $values end] V at $where"
    }
    set size [dict get $curve size]
    for {set index 0} {$index < $size - 1} {incr index} {
        set high [lindex $values $index+1]
        if {$vgs <= $high} {
            set low [lindex $values $index]
            return [list $index [expr {($vgs - $low)/($high - $low)}]]
        }
    }
}

# the two grid values around a value and the weight of the upper one
proc illquad::lut::bracket {values value name unit} {
    set first [lindex $values 0]
    set last [lindex $values end]
    if {$value < $first || $value > $last} {
        illquad::refuse "$name [format %g $value] $unit is outside the table's $first $unit to $last $unit"
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$value == $low} {
            return [list $low $low 0.0]
        }
        if {$value <= $high} {
            if {$value == $high} {
                return [list $high $high 0.0]
            }
            return [list $low $high [expr {($value - $low)/($high - $low)}]]
        }
    }
    return [list $last $last 0.0]
}

# the grid lengths around L, refusing an L whose neighbours lie in different model bins
#
# The kit fits each range of L between its bin edges apart, and no law of L
# carries a column across an edge: between the grid's 0.15 um and 0.5 um,
# across the edges at 0.18 um and 0.25 um, columns missed by up to 56 %.
proc illquad::lut::length_bracket {lengths l} {
    lassign [bracket $lengths $l L um] low high weight
    set crossed {}
    foreach edge $illquad::lut::sweep::length_bins {
        if {$weight > 0 && $edge > $low && $edge < $high} {
            lappend crossed "$edge um"
        }
    }
    if {[llength $crossed]} {
        illquad::refuse "L [format %g $l] um lies between the table's $low um and $high um, across the edges of the kit's model bins at [join $crossed { and }]: use $low um or $high um"
    }
    return [list $low $high $weight]
}

# whether the device is saturated at the lower Vds of the bracket, at both Vsb
proc illquad::lut::saturated {curves finger length vds b_low b_high b_weight finder target} {
    foreach bulk [lsort -unique [list $b_low $b_high]] weight [list [expr {1.0 - $b_weight}] $b_weight] {
        if {$weight == 0} continue
        set curve [dict get $curves [list $finger $length $vds $bulk]]
        lassign [$finder $curve $target "W $finger um, L $length um, Vds $vds V, Vsb $bulk V"] index fraction
        if {[between $curve vdsat $index $fraction] >= $vds} {
            return 0
        }
    }
    return 1
}

# one column at a point of the grid's W, L, Vds and Vsb, by a finder on each curve
#
# ID/W, gds/ID and the flicker density are geometric (linear in log) between
# grid values of Vds and Vsb, the other columns linear. Below threshold ID/W
# falls as exp(-Vsb*(n-1)/(n*UT)) at a fixed Vgs, and gds/ID falls by up to a
# factor of five from Vds 0.3 V to 0.5 V as the channel leaves the triode
# edge: linear in Vds missed gds/ID by 22 to 29 % at Vds 0.4 V, where
# geometric keeps it within 2 %. Where the device is saturated at the lower
# Vds of the bracket, ID/gds (the Early voltage plus Vds - Vdsat) is linear in
# Vds, so gds/ID is harmonic there. At L 1 um, W 8 um, Vsb 0.1 V, gm/ID 8, 11
# and 15, Vds 0.25 to 1.05 V, nfet and pfet at tt and ss_hot, harmonic missed
# by 4.7 % at most (gm/ID 11, Vds 0.25 V, nfet at ss_hot) where geometric
# missed by up to 19 %; at gm/ID 8 and Vds 0.25 V, below saturation at
# 0.2 V, harmonic missed by 18 %, so geometric stays there.
#
# Between the grid's lengths each column is a power of L (linear in log L of
# log value) where both neighbours are above zero, and linear in log L
# otherwise. Long-channel ID/W and gds/ID go as 1/L and Cgg/W nearly as L, and
# a power law follows both. In sweeps at L 0.75, 1.2, 1.75 and 3 um (gm/ID 6
# to 15, nfet and pfet, tt and ss_hot) it kept ID/W within 2.1 %, Cgg/W within
# 0.6 % and the flicker density within 4.3 %, where linear in 1/L missed by
# 5.3 %, 12 % and 69 %; gds/ID missed by up to 20 % either way at L 0.75 um.
#
# Between the two finger widths each column is linear in 1/W: the narrow-width
# shift of the threshold and the drain junction's sidewall per um of width
# both go as 1/W.
proc illquad::lut::interpolate {token l vds vsb column finder target {width 8}} {
    variable tables
    variable logarithmic
    set table $tables($token)
    set columns [dict get $table columns]
    if {$column ni $columns} {
        illquad::refuse "no column '$column' (use [join $columns {, }])"
    }
    foreach {name value} [list L $l Vds $vds Vsb $vsb "finger width" $width] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            illquad::refuse "$name must be a number, got '$value'"
        }
    }
    lassign [lmap value [list $l $vds $vsb $target $width] {expr {double($value)}}] l vds vsb target width
    set grid [dict get $table grid]
    lassign [bracket [dict get $grid w] $width "finger width" um] w_low w_high
    lassign [length_bracket [dict get $grid l] $l] l_low l_high l_weight
    lassign [bracket [dict get $grid vds] $vds Vds V] d_low d_high d_weight
    lassign [bracket [dict get $grid vsb] $vsb Vsb V] b_low b_high b_weight
    set geometric [expr {$column in $logarithmic}]
    set curves [dict get $table curves]

    # combine Vds and Vsb at each grid width and length
    set at_grid {}
    foreach finger [lsort -unique [list $w_low $w_high]] {
        foreach length [lsort -unique [list $l_low $l_high]] {
            set law [expr {$geometric ? "geometric" : "linear"}]
            if {$column eq "gds_id" && $d_weight > 0 && [saturated $curves $finger $length $d_low $b_low $b_high $b_weight $finder $target]} {
                set law harmonic
            }
            set sum 0.0
            foreach drain [list $d_low $d_high] drain_weight [list [expr {1.0 - $d_weight}] $d_weight] {
                foreach bulk [list $b_low $b_high] bulk_weight [list [expr {1.0 - $b_weight}] $b_weight] {
                    if {$drain_weight*$bulk_weight == 0} continue
                    set curve [dict get $curves [list $finger $length $drain $bulk]]
                    set where "W $finger um, L $length um, Vds $drain V, Vsb $bulk V"
                    lassign [$finder $curve $target $where] index fraction
                    set value [between $curve $column $index $fraction]
                    switch $law {
                        geometric {set value [expr {log($value)}]}
                        harmonic {set value [expr {1.0/$value}]}
                    }
                    set sum [expr {$sum + $drain_weight*$bulk_weight*$value}]
                }
            }
            switch $law {
                geometric {set sum [expr {exp($sum)}]}
                harmonic {set sum [expr {1.0/$sum}]}
            }
            dict set at_grid $finger $length $sum
        }
    }

    # combine the lengths as a power of L
    set by_width {}
    dict for {finger by_length} $at_grid {
        set low [dict get $by_length $l_low]
        set high [dict get $by_length $l_high]
        if {$l_weight == 0} {
            dict set by_width $finger $low
            continue
        }
        set position [expr {log($l/$l_low)/log(double($l_high)/$l_low)}]
        if {$low > 0 && $high > 0} {
            dict set by_width $finger [expr {$low*($high/$low)**$position}]
        } else {
            dict set by_width $finger [expr {$low + ($high - $low)*$position}]
        }
    }

    # combine the widths linearly in 1/W
    set low [dict get $by_width $w_low]
    if {$w_low == $w_high} {
        return $low
    }
    set high [dict get $by_width $w_high]
    set position [expr {(1.0/$width - 1.0/$w_low)/(1.0/$w_high - 1.0/$w_low)}]
    return [expr {$low + ($high - $low)*$position}]
}

# a column at L (um), gm/ID (1/V), Vds and Vsb (V) and finger width (um), on the branch above the gm/ID peak
proc illquad::lut::at_gm_id {token l gm_id vds vsb column {width 8}} {
    meta $token
    if {![string is double -strict $gm_id] || [regexp -nocase {nan|inf} $gm_id]} {
        illquad::refuse "gm/ID must be a number, got '$gm_id'"
    }
    return [interpolate $token $l $vds $vsb $column illquad::lut::find_gm_id $gm_id $width]
}

# a column at L (um), Vgs, Vds and Vsb (V) and finger width (um)
proc illquad::lut::at_vgs {token l vgs vds vsb column {width 8}} {
    meta $token
    if {![string is double -strict $vgs] || [regexp -nocase {nan|inf} $vgs]} {
        illquad::refuse "Vgs must be a number, got '$vgs'"
    }
    return [interpolate $token $l $vds $vsb $column illquad::lut::find_vgs $vgs $width]
}

# build the tables, keeping a given number of ngspice runs going
#
# Each run is one device, corner, length and finger width, so that the runs
# are short and the cores stay busy to the end. Returns the number of tables
# not written.
proc illquad::lut::build {out jobs devices corners} {
    variable run
    set lengths $illquad::lut::sweep::lengths
    set widths $illquad::lut::sweep::widths
    array unset run
    set run(out) $out
    set run(queue) {}
    foreach device $devices {
        foreach corner $corners {
            foreach width $widths {
                foreach length $lengths {
                    lappend run(queue) [list $device $corner $length $width]
                }
            }
            set run(rows,$device,$corner) {}
            set run(left,$device,$corner) [expr {[llength $lengths]*[llength $widths]}]
        }
    }
    # check the kit's model files before any run
    foreach corner $corners {
        illquad::lut::sweep::models [lindex [dict get $illquad::lut::sweep::corners $corner] 0] 27
    }
    set run(total) [llength $run(queue)]
    set run(done) 0
    set run(running) 0
    set run(failed) {}
    set run(finished) 0
    set started [clock milliseconds]
    puts "lut: $run(total) runs of ngspice, $jobs at a time, into $out"
    flush stdout
    file mkdir [file join $out runs]
    while {$run(running) < $jobs && [llength $run(queue)]} {
        start
    }
    if {$run(running)} {
        vwait illquad::lut::run(finished)
    }
    set seconds [expr {([clock milliseconds] - $started)/1000.0}]
    set written [expr {[llength $devices]*[llength $corners] - [llength $run(failed)]}]
    puts [format "lut: %d tables written, %d failed, in %.1f s" $written [llength $run(failed)] $seconds]
    return [llength $run(failed)]
}

# start the next run of the queue
proc illquad::lut::start {} {
    variable run
    set job [lindex $run(queue) 0]
    set run(queue) [lrange $run(queue) 1 end]
    lassign $job device corner length width
    set directory [file join $run(out) runs ${device}_${corner}_l${length}_w$width]
    file mkdir $directory
    set channel [open [file join $directory lut.sp] w]
    puts -nonewline $channel [illquad::lut::sweep::deck $device $corner $length $width]
    close $channel
    set pipe [open |[list sh -c {cd "$1" && exec ngspice -b lut.sp > lut.log 2>&1} sh $directory] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list illquad::lut::finish $pipe $job $directory [clock milliseconds]]
    incr run(running)
}

# collect one run, write its table when its last length is in, and start the next run
proc illquad::lut::finish {pipe job directory started} {
    variable run
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} problem]
    incr run(running) -1
    incr run(done)
    lassign $job device corner length width
    set seconds [expr {([clock milliseconds] - $started)/1000.0}]
    set log [file join $directory lut.log]
    if {!$status} {
        set status [catch {illquad::lut::sweep::rows $log $device $corner $length $width} rows]
        set problem $rows
    } else {
        set problem "ngspice failed ($problem), see $log"
    }
    if {$status} {
        puts "lut: \[$run(done)/$run(total)\] FAIL $device $corner L $length um W $width um: $problem"
        if {"$device $corner" ni $run(failed)} {lappend run(failed) "$device $corner"}
    } else {
        puts [format "lut: \[%d/%d\] %s %s L %s um W %s um, %d rows, %.1f s" $run(done) $run(total) \
            $device $corner $length $width [llength $rows] $seconds]
        lappend run(rows,$device,$corner) {*}$rows
        file delete -force $directory
    }
    incr run(left,$device,$corner) -1

    # write the table of a device and corner whose runs are all in
    if {$run(left,$device,$corner) == 0} {
        set path [file join $run(out) [file_name $device $corner]]
        if {"$device $corner" in $run(failed)} {
            file delete $path
            puts "lut: no table $path, a run failed"
        } else {
            illquad::lut::sweep::write $path $device $corner $run(rows,$device,$corner)
            puts "lut: wrote $path, [llength $run(rows,$device,$corner)] rows"
        }
        unset run(rows,$device,$corner)
    }
    flush stdout
    if {[llength $run(queue)]} {
        start
    } elseif {$run(running) == 0} {
        set run(finished) 1
    }
}

# illquad lut: read the options and build the tables
proc illquad::lut::run {arguments} {
    variable folder
    set given [illquad::read_options $arguments {jobs.arg out.arg device.arg corner.arg} {}]
    set jobs [expr {[dict exists $given jobs] ? [dict get $given jobs] : [processors]}]
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 256} {
        illquad::refuse "--jobs must be a whole number from 1 to 256, got '$jobs'"
    }
    set devices $illquad::lut::sweep::devices
    if {[dict exists $given device]} {
        set devices [string map {sky130_fd_pr__ ""} [dict get $given device]]
        if {$devices ni $illquad::lut::sweep::devices} {
            illquad::refuse "unknown device '[dict get $given device]' (use [join $illquad::lut::sweep::devices { or }])"
        }
    }
    set corners [dict keys $illquad::lut::sweep::corners]
    if {[dict exists $given corner]} {
        set corners [dict get $given corner]
        if {![dict exists $illquad::lut::sweep::corners $corners]} {
            illquad::refuse "unknown corner '$corners' (use [join [dict keys $illquad::lut::sweep::corners] {, }])"
        }
    }
    set out [expr {[dict exists $given out] ? [dict get $given out] : $folder}]
    if {[file exists $out] && ![file isdirectory $out]} {
        illquad::refuse "--out must name a folder, got '$out'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[auto_execok ngspice] eq ""} {
        return -code error -errorcode {ILLQUAD RUN} "ngspice is not on the path"
    }
    file mkdir $out
    if {[build $out $jobs $devices $corners]} {
        return -code error -errorcode {ILLQUAD RUN} "some tables were not written"
    }
}

# number of processors, one where it cannot be read
proc illquad::lut::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}
