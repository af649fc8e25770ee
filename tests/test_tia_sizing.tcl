# Tests of the TIA sizing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches tia.tcl]
set cases [file join $root tests cases tia_sizing]
set work [file join $root build tests tia_sizing]
file delete -force $work
file mkdir $work
set listed 0
lappend auto_path [file join $root lib]
package require illquad
set corner_names [dict keys $illquad::vdba::corners]

# tolerance of each prediction against the bench, as {kind value}
#
# Each is about 1.4 to 1.7 times the worst error of the design at any corner
# where the model holds (figures in the sizing guide, section Sizing the TIA):
# supply 3.6 %, noise 5.7 %, unity-gain frequency 11.9 %, lag 0.30 deg, and
# phase margin 5.2 deg at tt and the cold corners.
set tolerances {
    idd_ua {relative 0.05 idd_ua}
    noise_nv {relative 0.08 noise_nv}
    unity_mhz {relative 0.18 loop_unity_mhz}
    margin_deg {absolute 8.0 loop_margin_deg}
    lag_deg {absolute 0.5 lag_deg}
}

# whether every line of an output is a line of progress
proc only_progress {output} {
    foreach line [split $output \n] {
        if {$line ne "" && ![regexp {^tia: [^\n]+, [0-9.]+ s$} $line]} {return 0}
    }
    return 1
}

# a refused run: the status, one line on stderr naming the fragment, only progress on stdout
proc refused_run {name result fragment {wanted 2}} {
    lassign $result status output errors
    check $name {
        $status == $wanted && [only_progress $output] && [llength [split $errors \n]] == 1
        && [string first $fragment $errors] >= 0
    } "status $status, stdout '[string range $output 0 200]', stderr '$errors'"
}

# a copy of the parts of the project that bin/illquad tia reads, its tables linked
#
# The caches are copied, so that a case damages only the copy's own; only
# the tables that a case damages are files of the copy's own.
proc scratch_copy {name own_tables} {
    set folder [file join $::work $name]
    file mkdir [file join $folder benches] [file join $folder signoff] [file join $folder xschem] [file join $folder build tables]
    file copy [file join $::root bin] [file join $::root lib] $folder
    foreach file {noise_model.tcl loop.tcl} {
        file copy [file join $::root benches $file] [file join $folder benches]
    }
    file copy [file join $::root signoff vdba.limits.toml] [file join $folder signoff]
    file copy [file join $::root xschem vdba.params] [file join $folder xschem]
    foreach cache {resistor narrow overlap} {
        file copy [file join $::root build tables $cache] [file join $folder build tables]
    }
    foreach table [glob -directory [file join $::root build tables] *.lut] {
        if {[file tail $table] ni $own_tables} {
            file link -symbolic [file join $folder build tables [file tail $table]] $table
        }
    }
    return $folder
}

# sizes of a params file, as a dict
proc read_params {path} {
    set sizes {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^set ([a-z_0-9]+) (\S+)$} $line -> name value]} {dict set sizes $name $value}
    }
    return $sizes
}

puts "-- worst supply and least phase margin, in both orders"
foreach {first a second b wanted} {
    tt 59.9 ff_hot 60.0 ff_hot
    tt 60.0 ff_hot 59.9 tt
} {
    foreach {one x two y} [list $first $a $second $b $second $b $first $a] {
        set predictions [dict create $one [list idd_ua $x] $two [list idd_ua $y]]
        lassign [illquad::tia::worst_supply $predictions] corner current
        check "worst supply of $one $x uA, then $two $y uA, is $wanted" {$corner eq $wanted && $current == 60.0} "$corner $current"
    }
}
foreach {first a second b wanted} {
    ss_hot 61.0 ff_hot 60.9 ff_hot
    ss_hot 60.9 ff_hot 61.0 ss_hot
} {
    foreach {one x two y} [list $first $a $second $b $second $b $first $a] {
        set predictions [dict create $one [list margin_deg $x] $two [list margin_deg $y]]
        lassign [illquad::tia::least_margin $predictions] corner margin
        check "least margin of $one $x deg, then $two $y deg, is $wanted" {$corner eq $wanted && $margin == 60.9} "$corner $margin"
    }
}
foreach {proc key} {worst_supply idd_ua least_margin margin_deg} {
    set status [catch {illquad::tia::$proc [dict create tt [list $key 12x]]} message]
    check "$proc of a garbled figure fails" {$status == 1 && [string match "*not a number*" $message]} $message
    set status [catch {illquad::tia::$proc {}} message]
    check "$proc of no predictions fails" {$status == 1} $message
}

puts "-- the bench's readers of its log and its noise"
set figures [tia_bench::read_figures [read_case log_known.txt]]
check "a log with each figure once is read" {[dict get $figures lag_deg] == -6.09 && [dict size $figures] == 6} $figures
foreach {input fragment} {
    log_no_lag.txt "no figure lag_deg"
    log_garbled.txt "tail_ua is not a number"
    log_twice.txt "idd_ua is printed twice"
    log_error.txt "ngspice says: Error: no such vector t"
} {
    set status [catch {tia_bench::read_figures [read_case $input]} message]
    check "the log $input fails" {$status == 1 && [string match "*$fragment*" $message]} $message
}
set noise [tia_bench::read_noise [file join $cases noise_known.txt]]
check "the known noise gives 24 nV/rtHz for the amplifier and 10 nV/rtHz for R5" {
    abs([dict get $noise noise_nv] - 24.0) < 1e-6 && abs([dict get $noise noise_r5_nv] - 10.0) < 1e-6
} $noise
foreach {input fragment} {
    noise_no_r5.txt "has no noise of R5"
    noise_garbled.txt "onoise_spectrum is not a number"
    no_such_noise.txt "no file"
} {
    set status [catch {tia_bench::read_noise [file join $cases $input]} message]
    check "the noise file $input fails" {$status == 1 && [string match "*$fragment*" $message]} $message
}

puts "-- the design's own targets, just inside and just past"
set asked $illquad::tia::targets
set budget [expr {[dict get $asked noise_share]/[dict get $asked noise_transfer]*1e9}]
set figures [dict create margin_deg 66.5 noise_nv [expr {$budget - 0.01}]]
foreach device [dict keys $illquad::tia::margin_devices] {
    dict set figures margin_${device}_mv 30.0
}
foreach {key value corner good fragment} [list \
        margin_deg 66.01 tt 1 "" \
        margin_deg 65.99 tt 0 "the loop's phase margin at tt is 66.0 deg, under the 66 deg asked" \
        margin_deg nan tt 0 "the loop's phase margin at tt is nan" \
        noise_nv [expr {$budget + 0.01}] ss_hot 0 "the noise at ss_hot is" \
        noise_nv [expr {$budget + 0.01}] ss_cold 1 "" \
        margin_m2_mv 0.1 ff_hot 1 "" \
        margin_m2_mv -0.1 ff_hot 0 "M2, the pair's output side, leaves saturation at ff_hot: Vds - Vdsat comes to -0.1 mV" \
        margin_mp2_mv -0.1 tt 0 "MP2, the load's output side, leaves saturation at tt"] {
    set status [catch {illquad::tia::judge $corner [dict replace $figures $key $value] $asked} message]
    check "$key $value at $corner is [expr {$good ? {met} : {refused}}]" {
        $status == !$good && ($good || [string match "$fragment*" $message])
    } $message
}
set both [dict replace $figures margin_m1_mv -5.0 margin_mt_mv -80.0]
set status [catch {illquad::tia::judge tt $both $asked} message]
check "with two devices out of saturation, the first is named" {$status == 1 && [string match "M1, *-5.0 mV" $message]} $message

puts "-- bad input: exit 2, one line on stderr, nothing written"
foreach line [split [read_case bad_input.txt] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match "#*" $line]} continue
    lassign [lmap field [split $line |] {string trim $field}] name arguments fragment
    set arguments [string map [list "{work}" $work] $arguments]
    if {[string first --out $arguments] < 0} {
        lappend arguments --out [file join $work tia.params]
    }
    file delete -force [file join $work tia.params]
    puts "running bin/illquad tia $arguments"
    refused_run "$name is refused" [illquad [concat tia $arguments]] $fragment
    check "$name writes nothing" {![file exists [file join $work tia.params]]} "found [file join $work tia.params]"
}

puts "-- a damaged vdba params file stops the run with exit 1"
set copy [scratch_copy vdba {}]
foreach {name input fragment} {
    garbled vdba_garbled.params "not a 'set name number' line: set ref_resistor_units 1x1"
    "without r5_units" vdba_no_r5.params "has no r5_units"
} {
    file copy -force [file join $cases $input] [file join $copy xschem vdba.params]
    refused_run "a vdba params file $name is refused" [illquad_at $copy [list tia --out [file join $work tia.params]]] $fragment 1
}
file delete [file join $copy xschem vdba.params]
refused_run "a missing vdba params file is refused" [illquad_at $copy [list tia --out [file join $work tia.params]]] "no vdba params file" 1

puts "-- damaged caches: one line naming the file and how to rebuild it"
set copy [scratch_copy caches {}]
set narrow [file join $copy build tables narrow tt run.log]
regexp -line {^reference = (\S+)$} [read_text $narrow] -> reference
set channel [open $narrow w]
puts -nonewline $channel [string map [list "{reference}" $reference] [read_case narrow_garbled.txt]]
close $channel
set result [illquad_at $copy [list tia --out [file join $work tia.params]]]
refused_run "a garbled narrow device cache is refused" $result "gives stack_source = 8.2x1E-07, not a current above zero"
check "its message names the file and the command that clears it" {
    [string first $narrow [lindex $result 2]] >= 0 && [string first "rm -r [file dirname $narrow]" [lindex $result 2]] >= 0
} [lindex $result 2]
file delete -force [file dirname $narrow]
set overlap [file join $copy build tables overlap tt run.log]
file copy -force [file join $cases overlap_no_line.txt] $overlap
set result [illquad_at $copy [list tia --out [file join $work tia.params]]]
refused_run "a gate-drain capacitance cache without its lines is refused" $result "has no line 'nfet_1 = VALUE'"
check "its message names the command that clears it" {[string first "rm -r [file dirname $overlap]" [lindex $result 2]] >= 0} [lindex $result 2]
check "the narrow device cache deleted before is rebuilt" {
    [regexp -line {^stack_source = \S+$} [read_text $narrow]]
} [read_text $narrow]

puts "-- missing and truncated tables: one line naming the command that builds them"
set table pfet_01v8_ss_hot.lut
set copy [scratch_copy tables [list $table]]
set result [illquad_at $copy [list tia --out [file join $work tia.params]]]
refused_run "a missing table is refused" $result "build it with bin/illquad lut --device pfet_01v8 --corner ss_hot"
set lines [split [read_text [file join $root build tables $table]] \n]
set channel [open [file join $copy build tables $table] w]
puts -nonewline $channel [join [lrange $lines 0 999] \n]
close $channel
set result [illquad_at $copy [list tia --out [file join $work tia.params]]]
refused_run "a truncated table is refused" $result \
    "$table is truncated: it has no end line; rebuild it with bin/illquad lut --device pfet_01v8 --corner ss_hot"

puts "-- the params file against the one that illquad writes"
set written [file join $work tia.params]
puts "running bin/illquad tia --out $written"
lassign [illquad [list tia --out $written]] status output errors
check "illquad tia runs" {$status == 0} $errors
check "illquad tia prints one line of progress per corner, in order" {
    [lmap line [split $output \n] {
        if {![regexp {^tia: ([a-z_]+) done, \d+ of \d+, [0-9.]+ s$} $line -> corner]} continue
        set corner
    }] eq $corner_names
} $output
if {$status == 0} {
    set fresh [read_text $written]
    check "the first line says the file is generated and by which command" {
        [lindex [split $fresh \n] 0] eq "# generated by illquad from its gm/ID tables: bin/illquad tia"
    } [lindex [split $fresh \n] 0]
    check "xschem/tia.params is the file that illquad writes" {[read_text [file join $root xschem tia.params]] eq $fresh} \
        "they differ; run bin/illquad tia"
}

puts "-- predictions against the bench on the schematic, at every corner"
set misses {}
foreach line [split [read_text [file join $root signoff pending]] \n] {
    if {[regexp {^illquad:miss:predict_tia_([a-z_0-9]+)\s} $line -> name]} {lappend misses $name}
}
set sizes [read_params [file join $root xschem tia.params]]
set worst {}
foreach corner $corner_names {
    dict with illquad::vdba::corners $corner {}
    set folder [file join $work bench $corner]
    file mkdir $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [illquad::lut::sweep::models $process $temp $res $cap]
    puts $channel ".param vdd=1.8"
    close $channel
    if {[catch {
        set measured [tia_bench::run $folder $header [lmap name {tia vdba vdba_r5} {file join $root netlist $name.spice}]]
        set predicted [illquad::tia::predict $sizes $corner]
    } problem]} {
        check "$corner: the bench and the prediction run" 0 $problem
        continue
    }
    set line [format "%-8s" $corner]
    dict for {name entry} $tolerances {
        lassign $entry kind bound figure
        set wanted [dict get $predicted $name]
        set got [dict get $measured $figure]
        set error [expr {$kind eq "relative" ? $wanted/$got - 1.0 : $wanted - $got}]
        append line [format "  %s %.4g/%.4g" $name $wanted $got]
        if {![dict exists $worst $name] || abs($error) > abs([lindex [dict get $worst $name] 1])} {
            dict set worst $name [list $corner $error [expr {abs($error) <= $bound}]]
        }
    }
    puts $line
}
dict for {name entry} $worst {
    lassign $entry corner error good
    lassign [dict get $tolerances $name] kind bound
    set shown [expr {$kind eq "relative" ? [format "%+.2f %%" [expr {100*$error}]] : [format "%+.3f" $error]}]
    if {$good} {
        check "$name within [expr {$kind eq "relative" ? "[expr {100*$bound}] %" : $bound}] at every corner (worst $shown at $corner)" \
            {$name ni $misses} "listed as illquad:miss:predict_tia_$name, but within"
    } elseif {$name in $misses} {
        incr listed
        puts "miss $name: worst at $corner, error $shown (listed as illquad:miss:predict_tia_$name)"
    } else {
        check "$name within tolerance at every corner" 0 "worst at $corner, error $shown"
    }
}

puts "$listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
