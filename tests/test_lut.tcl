# Tests of the gm/ID tables and their lookup

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require illquad
set cases [file join $root tests cases lut]
set work [file join $root build tests lut]
file delete -force $work
file mkdir $work
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

source [file join $root tests harness.tcl]

# a script that must be refused as bad input, with a message that matches a pattern
proc refused {name script pattern} {
    set status [catch {uplevel 1 $script} message options]
    set code [expr {$status == 1 ? [dict get $options -errorcode] : ""}]
    check $name {$status == 1 && $code eq {ILLQUAD INPUT} && [string match $pattern $message]} \
        "status $status, code '$code': $message"
}

# a lookup that must give the wanted value within 1e-5 of it
proc gives {name script wanted} {
    set status [catch {uplevel 1 $script} value]
    check $name {$status == 0 && [string is double -strict $value] && abs($value - $wanted) <= 1e-5*abs($wanted)} \
        "got '$value', wanted $wanted"
}

# relative difference of a value from its reference, and whether it is within a tolerance
#
# A value or reference that is not a finite number, or a reference of zero,
# cannot be compared and fails.
proc within {value reference tolerance} {
    foreach number [list $value $reference] {
        if {![string is double -strict $number] || [regexp -nocase {nan|inf} $number]} {
            return [list 0 "not a number: '$number'"]
        }
    }
    if {$reference == 0} {
        return [list 0 "reference is zero"]
    }
    set difference [expr {$value/$reference - 1.0}]
    return [list [expr {abs($difference) <= $tolerance}] $difference]
}

puts "-- comparison at each tolerance"
foreach {offset tolerance verdict} {
    1.019 0.02 pass 0.981 0.02 pass 1.021 0.02 fail 0.979 0.02 fail
    1.099 0.10 pass 0.901 0.10 pass 1.101 0.10 fail 0.899 0.10 fail
} {
    lassign [within [expr {3.7e-6*$offset}] 3.7e-6 $tolerance] good difference
    set wanted [expr {$verdict eq "pass"}]
    check "value [format %+.1f [expr {100*($offset - 1)}]] % off at [expr {100*$tolerance}] % must $verdict" {$good == $wanted} $difference
}
check "value that is not a number fails" {[lindex [within nan 1.0 0.02] 0] == 0} [within nan 1.0 0.02]
check "reference of zero fails" {[lindex [within 0.0 0.0 0.02] 0] == 0} [within 0.0 0.0 0.02]

puts "-- tables that must be refused"
refused "missing table file" {illquad::lut::load [file join $cases no_such.lut]} "no table *no_such.lut*"
refused "truncated table" {illquad::lut::load [file join $cases truncated.lut]} "*truncated.lut is truncated: it has no end line"
refused "table short of its row count" {illquad::lut::load [file join $cases short.lut]} "*short.lut is truncated: 50 rows of 56"
refused "garbled line" {illquad::lut::load [file join $cases garbled.lut]} "*garbled.lut line 20 has a field that is not a number*"
refused "table swept for kit nokit" {illquad::lut::load [file join $cases nokit.lut]} "*nokit.lut was swept for kit nokit, not sky130A"
refused "table without the gds_id column" {illquad::lut::load [file join $cases no_column.lut]} "*no_column.lut has no column gds_id"
refused "unknown device" {illquad::lut::table nfet_05v0 tt} "unknown device 'nfet_05v0'*"
refused "unknown corner" {illquad::lut::table nfet_01v8 fs_hot} "unknown corner 'fs_hot'*"

puts "-- branch above the gm/ID peak, on a small table"
set small [illquad::lut::load [file join $cases small.lut]]

# L 1 um, Vds 0.2 V, Vsb 0: gm/ID 20 25 22 24 16 9 5, falling, rising and falling again
gives "second fall is taken, not the first" {illquad::lut::at_gm_id $small 1 20 0.2 0 vgs} 0.35
gives "gm/ID at the last peak" {illquad::lut::at_gm_id $small 1 24 0.2 0 vgs} 0.3
refused "gm/ID between the last peak and the greatest is refused" \
    {illquad::lut::at_gm_id $small 1 24.5 0.2 0 vgs} "gm/ID 24.5 is above the table's peak 24 *"
gives "least gm/ID, at the last row" {illquad::lut::at_gm_id $small 1 5 0.2 0 vgs} 0.6
refused "gm/ID below the least is refused" {illquad::lut::at_gm_id $small 1 4.9 0.2 0 vgs} "gm/ID 4.9 is below the table's least 5 *"

# L 1 um, Vds 0.5 V, Vsb 0: gm/ID 10 24 26 20 15 9 5, the lower neighbour of the peak higher
gives "peak's lower neighbour higher: fall above the peak" {illquad::lut::at_gm_id $small 1 22 0.5 0 vgs} [expr {0.2 + 0.1*4.0/6.0}]

# L 1 um, Vds 0.2 V, Vsb 0.3 V: gm/ID 10 20 26 24 15 9 5, the upper neighbour of the peak higher
gives "peak's upper neighbour higher: fall above the peak" {illquad::lut::at_gm_id $small 1 22 0.2 0.3 vgs} [expr {0.3 + 0.1*2.0/9.0}]
gives "between the peak and its upper neighbour" {illquad::lut::at_gm_id $small 1 25 0.2 0.3 vgs} 0.25

# L 1 um, Vds 0.5 V, Vsb 0.3 V: gm/ID 10 26 26 20 15 9 5, a flat top
gives "flat top: its upper row is the peak" {illquad::lut::at_gm_id $small 1 26 0.5 0.3 vgs} 0.2
gives "flat top: fall above it" {illquad::lut::at_gm_id $small 1 23 0.5 0.3 vgs} 0.25

puts "-- interpolation between rows and grid values, on the small table"
gives "current density is exponential between rows" {illquad::lut::at_gm_id $small 1 20 0.2 0 id_w} [expr {1e-7*exp(3.5)}]
gives "current density is geometric in Vsb" {illquad::lut::at_vgs $small 1 0.3 0.2 0.15 id_w} [expr {2.00855e-06*0.5}]
gives "current density is geometric in Vds and Vsb together" {illquad::lut::at_vgs $small 1 0.3 0.35 0.15 id_w} [expr {2.00855e-06*0.5}]
gives "thermal is linear between rows" {illquad::lut::at_gm_id $small 1 20 0.2 0 thermal} 1.35
gives "Vth rising with Vsb and falling with Vds" {illquad::lut::at_vgs $small 2 0.3 0.3 0.1 vth} [expr {(0.5 + 0.1*0.1 - 0.05*0.3)*1.2}]
gives "gmbs/gm rising with Vds" {illquad::lut::at_vgs $small 2 0.3 0.3 0.1 gmbs_gm} 0.23
gives "gds/ID as 1/L between lengths" {illquad::lut::at_vgs $small [expr {sqrt(2)}] 0.3 0.2 0 gds_id} [expr {0.2/sqrt(2)}]
gives "Cgg/W as L between lengths" {illquad::lut::at_vgs $small [expr {sqrt(2)}] 0.3 0.2 0 cgg_w} [expr {1e-15*sqrt(2)}]
gives "Vth as a power of L between lengths" {illquad::lut::at_vgs $small [expr {sqrt(2)}] 0.3 0.2 0 vth} [expr {0.49*sqrt(1.2)}]
gives "grid value at the last length" {illquad::lut::at_vgs $small 2 0.3 0.5 0.3 cgg_w} 2e-15
refused "finger width of 12 um on a table of width 8 um" {illquad::lut::at_vgs $small 1 0.3 0.2 0 vth 12} "finger width 12 um is outside the table's 8 um to 8 um"
refused "finger width that is not a number" {illquad::lut::at_vgs $small 1 0.3 0.2 0 vth wide} "finger width must be a number, got 'wide'"
refused "unknown column" {illquad::lut::at_vgs $small 1 0.3 0.2 0 gain} "no column 'gain'*"
refused "L that is not a number" {illquad::lut::at_vgs $small abc 0.3 0.2 0 vth} "L must be a number, got 'abc'"
refused "Vgs outside the rows" {illquad::lut::at_vgs $small 1 0.7 0.2 0 vth} "Vgs 0.7 V is outside the table's *"

puts "-- sweep runs that must fail"
set saved [list $illquad::lut::sweep::vgs_points $illquad::lut::sweep::drain_voltages $illquad::lut::sweep::bulk_voltages]
set illquad::lut::sweep::vgs_points 2
set illquad::lut::sweep::drain_voltages 0.5
set illquad::lut::sweep::bulk_voltages 0
set status [catch {illquad::lut::sweep::rows [file join $cases run_good.txt] nfet_01v8 tt 1 8} rows]
check "run of two points gives two rows" {$status == 0 && [llength $rows] == 2} $rows
set status [catch {illquad::lut::sweep::rows [file join $cases run_error.txt] nfet_01v8 tt 1 8} message]
check "run with an ngspice error fails" {$status == 1 && [string match "*Error: *" $message]} $message
set status [catch {illquad::lut::sweep::rows [file join $cases run_missing.txt] nfet_01v8 tt 1 8} message]
check "run short of a point fails" {$status == 1 && [string match "*1 rows of 2" $message]} $message
set status [catch {illquad::lut::sweep::rows [file join $cases run_unlisted.txt] nfet_01v8 tt 1 8} message]
check "noise generator left out of the sum fails" {$status == 1 && [string match "*do not add up*" $message]} $message
set status [catch {illquad::lut::sweep::rows [file join $cases no_such.txt] nfet_01v8 tt 1 8} message]
check "missing run log fails" {$status == 1 && [string match "*no log*" $message]} $message
lassign $saved illquad::lut::sweep::vgs_points illquad::lut::sweep::drain_voltages illquad::lut::sweep::bulk_voltages

puts "-- the command"
set status [catch {exec tclsh [file join $root bin illquad] lut --jobs 0} message options]
set lines [llength [split [string trim $message] \n]]
check "illquad lut --jobs 0 exits 2 with one line" \
    {$status == 1 && [lindex [dict get $options -errorcode] 2] == 2 && $lines == 1} $message

puts "-- points outside the built tables"
set status [catch {illquad::lut::table nfet_01v8 tt} nfet_tt]
check "table nfet_01v8 tt loads" {$status == 0} $nfet_tt
if {$status == 0} {
    refused "gm/ID above the peak" {illquad::lut::at_gm_id $nfet_tt 1 45 0.5 0 vgs} "gm/ID 45 is above the table's peak *"
    refused "L of 5 um" {illquad::lut::at_gm_id $nfet_tt 5 11 0.5 0 vgs} "L 5 um is outside the table's 0.15 um to 4 um"
    refused "L of 0.1 um" {illquad::lut::at_gm_id $nfet_tt 0.1 11 0.5 0 vgs} "L 0.1 um is outside the table's 0.15 um to 4 um"
    refused "Vds above the grid" {illquad::lut::at_gm_id $nfet_tt 1 11 1.3 0 vgs} "Vds 1.3 V is outside the table's 0.1 V to 1.2 V"
    refused "Vds below the grid" {illquad::lut::at_gm_id $nfet_tt 1 11 0.05 0 vgs} "Vds 0.05 V is outside the table's 0.1 V to 1.2 V"
    refused "Vsb above the grid" {illquad::lut::at_gm_id $nfet_tt 1 11 0.5 0.7 vgs} "Vsb 0.7 V is outside the table's 0 V to 0.6 V"
    refused "L between the kit's bin edges" {illquad::lut::at_gm_id $nfet_tt 0.3 11 0.5 0 vgs} "L 0.3 um lies between the table's 0.15 um and 0.5 um, across the edges of the kit's model bins at 0.18 um and 0.25 um*"
    refused "finger width of 7 um" {illquad::lut::at_gm_id $nfet_tt 1 11 0.5 0 vgs 7} "finger width 7 um is outside the table's 8 um to 20 um"
    refused "finger width of 21 um" {illquad::lut::at_gm_id $nfet_tt 1 11 0.5 0 vgs 21} "finger width 21 um is outside the table's 8 um to 20 um"

    # check the width law against the two grid widths at a fixed Vgs
    set status [catch {
        lmap width {8 12 20} {illquad::lut::at_vgs $nfet_tt 1 0.8 0.5 0 vth $width}
    } values]
    if {$status == 0} {
        lassign $values narrow middle wide
        set wanted [expr {$narrow + ($wide - $narrow)*(1.0/12 - 1.0/8)/(1.0/20 - 1.0/8)}]
        check "Vth at W 12 um is linear in 1/W between 8 um and 20 um" {abs($middle - $wanted) <= 1e-9} "$values, wanted $wanted"
    } else {
        check "Vth at W 8, 12 and 20 um" 0 $values
    }
    # check the Vds law of gds/ID: harmonic where saturated at the lower Vds, geometric below
    foreach {gm_id vds low high law} {11 0.45 0.4 0.5 harmonic 6 0.25 0.2 0.3 geometric} {
        set status [catch {
            lmap drain [list $low $vds $high] {illquad::lut::at_gm_id $nfet_tt 1 $gm_id $drain 0 gds_id}
        } values]
        if {$status == 0} {
            lassign $values a middle b
            set wanted [expr {$law eq "harmonic" ? 2.0/(1.0/$a + 1.0/$b) : sqrt($a*$b)}]
            set vdsat [illquad::lut::at_gm_id $nfet_tt 1 $gm_id $low 0 vdsat]
            check "Vdsat [format %.3f $vdsat] V at gm/ID $gm_id is [expr {$law eq "harmonic" ? "below" : "above"}] Vds $low V" \
                {($vdsat < $low) == ($law eq "harmonic")} "the case does not test the $law law"
            check "gds/ID at gm/ID $gm_id, Vds $vds V is $law between $low V and $high V" {abs($middle - $wanted) <= 1e-9*$wanted} "$values, wanted $wanted"
        } else {
            check "gds/ID at gm/ID $gm_id around Vds $vds V" 0 $values
        }
    }
    set status [catch {list [illquad::lut::at_gm_id $nfet_tt 0.15 11 1.2 0.6 vgs] [illquad::lut::at_gm_id $nfet_tt 4 11 0.1 0 vgs]} values]
    check "ends of the grid are inside" {$status == 0} $values
}

# one device at one bias straight from ngspice, with the kit's own corner section
#
# Thermal and flicker are split here by the total PSD alone, at 1, 10 and
# 100 MHz: with S(f) = T + F*(1 MHz/f)^a the three give a, F and T, so this
# checks the tables' split by noise generator with no generator named.
proc direct {folder device corner length width vgs vds vsb} {
    set celsius [dict get {tt 27 tt_cold -40 tt_hot 125 ss_cold -40 ss_hot 125 ff_cold -40 ff_hot 125} $corner]
    set process [lindex [split $corner _] 0]
    set model sky130_fd_pr__$device
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set instance "@m.xm.m$model"
    file mkdir $folder
    set channel [open [file join $folder direct.sp] w]
    puts $channel "* One $device at $corner"
    puts $channel ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $process"
    puts $channel ".temp $celsius"
    puts $channel "vg g 0 dc [expr {$sign*$vgs}] ac 1"
    puts $channel "vd d 0 dc [expr {$sign*$vds}]"
    puts $channel "vb b 0 dc [expr {-$sign*$vsb}]"
    puts $channel "vsense d dd 0"
    puts $channel "xm dd g 0 b $model L=$length W=$width nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
    puts $channel "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1"
    puts $channel "hsense out 0 vsense 1"
    puts $channel ".control"
    puts $channel "* one thread, as in every run of the project"
    puts $channel "set num_threads=1"
    puts $channel "set numdgt=10"
    puts $channel "op"
    foreach name {id gm gds gmbs cgg capbd vth vdsat} {
        puts $channel "let $name = abs($instance\[$name\])"
        puts $channel "print $name"
    }
    puts $channel "noise v(out) vg dec 1 1e6 1e8"
    puts $channel "setplot noise1"
    foreach name {s1 s2 s3} index {0 1 2} {
        puts $channel "let $name = onoise_spectrum\[$index\]^2"
        puts $channel "print $name"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    if {[catch {exec sh -c "cd '$folder' && ngspice -b direct.sp > direct.log 2>&1"} problem]} {
        error "ngspice failed in $folder: $problem"
    }
    set channel [open [file join $folder direct.log]]
    set text [read $channel]
    close $channel
    set figures {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^([a-z0-9]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {id gm gds gmbs cgg capbd vth vdsat s1 s2 s3} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "ngspice gave no $name in $folder"
        }
        set $name [dict get $figures $name]
    }
    set ratio [expr {($s2 - $s3)/($s1 - $s2)}]
    if {!($ratio > 0 && $ratio < 1)} {
        error "the PSD does not fall as flicker plus white in $folder: $s1 $s2 $s3"
    }
    set flicker [expr {($s1 - $s2)/(1.0 - $ratio)}]
    set thermal [expr {$s1 - $flicker}]
    set kelvin [expr {$celsius + 273.15}]
    return [dict create \
        id_w [expr {$id/$width}] gm_id [expr {$gm/$id}] gds_id [expr {$gds/$id}] \
        gmbs_gm [expr {$gmbs/$gm}] cgg_w [expr {$cgg/$width}] cjd_w [expr {$capbd/$width}] vth $vth vdsat $vdsat \
        thermal [expr {$thermal/(4.0*1.380649e-23*$kelvin*$gm)}] flicker_w [expr {$flicker/$width}]]
}

# misses listed on signoff/pending as illquad:miss:lut_<device>_<column>
set misses {}
set channel [open [file join $root signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^illquad:miss:lut_([a-z]fet)_([a-z_]+)\s} $line -> device column]} {
        lappend misses "${device}_01v8 $column"
    }
}
close $channel
set listed 0

puts "-- second simulation: W 12 um, L 1.2 um, gm/ID 11, Vds 0.45 V, Vsb 0.15 V, each off the grid"
set length 1.2
set width 12
set gm_id 11
set vds 0.45
set vsb 0.15
set tolerances {
    id_w 0.02 gm_id 0.02 gds_id 0.02 gmbs_gm 0.02 cgg_w 0.02 cjd_w 0.02 vth 0.02 vdsat 0.02
    thermal 0.10 flicker_w 0.10
}
foreach device {nfet_01v8 pfet_01v8} {
    foreach corner {tt ss_hot} {
        set name "$device $corner"
        if {[catch {
            set table [illquad::lut::table $device $corner]
            set vgs [illquad::lut::at_gm_id $table $length $gm_id $vds $vsb vgs $width]
            set measured [direct [file join $work ${device}_$corner] $device $corner $length $width $vgs $vds $vsb]
        } problem]} {
            check "$name: second simulation runs" 0 $problem
            continue
        }
        puts [format "     %s: Vgs %.4f V from the table" $name $vgs]
        dict for {column tolerance} $tolerances {
            set looked [illquad::lut::at_gm_id $table $length $gm_id $vds $vsb $column $width]
            set reference [dict get $measured $column]
            lassign [within $looked $reference $tolerance] good difference
            set shown [expr {[string is double -strict $difference] ? [format "%+.2f %%" [expr {100*$difference}]] : $difference}]
            set line [format "%s %-9s table %-12.5g ngspice %-12.5g %s (limit %g %%)" $name $column $looked $reference $shown [expr {100*$tolerance}]]
            if {"$device $column" in $misses && !$good} {
                incr listed
                puts "MISS $line: listed as illquad:miss:lut_[lindex [split $device _] 0]_$column"
                continue
            }
            if {"$device $column" in $misses} {
                check $line 0 "listed on signoff/pending as a miss, but within"
                continue
            }
            check $line {$good} "off by more than [expr {100*$tolerance}] %"
        }
    }
}

puts "$listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
