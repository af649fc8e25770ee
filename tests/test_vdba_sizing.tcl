# Tests of the vdba sizing

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches predictions.tcl]
source [file join $root tests harness.tcl]
set cases [file join $root tests cases vdba_sizing]
set work [file join $root build tests vdba_sizing]
file delete -force $work
file mkdir $work
set listed 0
lappend auto_path [file join $root lib]
package require illquad
set corner_names [dict keys $illquad::vdba::corners]

# whether every line of an output is a line of progress
proc only_progress {output} {
    foreach line [split $output \n] {
        if {![regexp {^vdba: [a-z_]+ done, \d+ of \d+, [0-9.]+ s$} $line]} {return 0}
    }
    return 1
}

# progress lines of an output, as their corners
proc progress_corners {output} {
    return [lmap line [split $output \n] {
        if {![regexp {^vdba: ([a-z_]+) done, \d+ of \d+, [0-9.]+ s$} $line -> corner]} continue
        set corner
    }]
}

# a refused run: exit 2, one line on stderr naming the fragment, only progress on stdout
proc refused_run {name result fragment} {
    lassign $result status output errors
    check $name {
        $status == 2 && [only_progress $output] && [llength [split $errors \n]] == 1
        && [string first $fragment $errors] >= 0
    } "status $status, stdout '[string range $output 0 200]', stderr '$errors'"
}

# a copy of the parts of the project that bin/illquad reads, its tables linked
#
# Only the tables that a case damages are files of the copy's own, so that
# the case never writes through a link into the project's tables.
proc scratch_copy {name own_tables} {
    set folder [file join $::work $name]
    file mkdir [file join $folder benches] [file join $folder signoff] [file join $folder build tables]
    file copy [file join $::root bin] [file join $::root lib] $folder
    file copy [file join $::root benches noise_model.tcl] [file join $::root benches loop.tcl] [file join $folder benches]
    file copy [file join $::root signoff vdba.limits.toml] [file join $folder signoff]
    file copy [file join $::root build tables resistor] [file join $folder build tables]
    foreach table [glob -directory [file join $::root build tables] *.lut] {
        if {[file tail $table] ni $own_tables} {
            file link -symbolic [file join $folder build tables [file tail $table]] $table
        }
    }
    return $folder
}

# run a bench through signoff on the schematic in a folder, keeping its logs under out
#
# signoff sim also exits non-zero when a row is missed, which is not this
# test's concern; only a missed row may explain a non-zero exit.
proc schematic_bench {folder config bench out} {
    set command [list signoff sim $config $bench --schematic --samples 0 -j 2 --out $out]
    if {[catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $folder {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS" || $code != 1 || ![regexp {(?n)^row \S+, missed} $output]} {
            error "[join $command] in $folder failed: $output"
        }
    }
    return $output
}


puts "-- worst supply corner, in both orders"
foreach {first a second b wanted} {
    tt 199.9 ff_hot 200.0 ff_hot
    tt 200.0 ff_hot 199.9 tt
    ff_hot 199.9 tt 200.0 tt
    ff_hot 200.0 tt 199.9 ff_hot
} {
    set predictions [dict create $first [list idd_ua $a] $second [list idd_ua $b]]
    lassign [illquad::vdba::worst_supply $predictions] corner current
    check "worst supply of $first $a uA, then $second $b uA, is $wanted" {$corner eq $wanted && $current == 200.0} "$corner $current"
}
set status [catch {illquad::vdba::worst_supply {tt {idd_ua 12x}}} message]
check "garbled supply fails" {$status == 1 && [string match "*not a number*" $message]} $message
set status [catch {illquad::vdba::worst_supply {}} message]
check "no predictions fails" {$status == 1} $message

puts "-- k row of the specification"
set row [illquad::vdba::k_row $illquad::vdba::limits]
check "the k row of signoff/vdba.limits.toml is 1.50 to 1.675" {$row eq {1.50 1.675}} $row
set row [illquad::vdba::k_row [file join $cases limits_k_last.toml]]
check "a k row that ends the file is read, and k_mismatch is not taken for it" {$row eq {1.52 1.66}} $row
foreach {name input fragment} {
    "a specification without a k row fails" limits_no_k.toml "has no k row"
    "a garbled k row fails" limits_garbled_k.toml "has no number for max"
    "a missing specification fails" no_such.toml "no specification"
} {
    set status [catch {illquad::vdba::k_row [file join $cases $input]} message]
    check $name {$status == 1 && [string match "*$fragment*" $message]} $message
}

puts "-- physical currents, the k row and saturation, just inside and just past"
foreach {value good} {1e-9 1 -1e-9 0 0 0 nan 0 12x 0} {
    set status [catch {illquad::vdba::physical tt [dict create "supply current" $value]} message]
    check "a supply current of $value A is [expr {$good ? {physical} : {refused}}]" {
        $status == !$good && ($good || [string match "the supply current at tt *not physical" $message])
    } $message
}
set figures [dict create k 1.58]
foreach device [dict keys $illquad::vdba::swing_devices] {
    dict set figures vds_margin_${device}_mv 50.0
}
foreach {k good} {1.4999 0 1.5001 1 1.6749 1 1.6751 0 nan 0} {
    set status [catch {illquad::vdba::judge ss_cold [dict replace $figures k $k] {1.50 1.675}} message]
    check "k $k at ss_cold is [expr {$good ? {within} : {outside}}] the row" {
        $status == !$good && ($good || [string match "k * at ss_cold is outside the k row*1.50 to 1.675" $message])
    } $message
}
foreach {device margin good} {xm1a -0.1 0 xm1a 0.1 1 xmp1 -0.1 0 xmfs nan 0} {
    set status [catch {illquad::vdba::judge ff_hot [dict replace $figures vds_margin_${device}_mv $margin] {1.50 1.675}} message]
    check "$device $margin mV over Vdsat at ff_hot is [expr {$good ? {saturated} : {refused}}]" {
        $status == !$good && ($good || [string match "$device, *leaves saturation at ff_hot*" $message])
    } $message
}
set both [dict replace $figures vds_margin_xm1a_mv -5.0 vds_margin_xmp2_mv -80.0]
set status [catch {illquad::vdba::judge tt $both {1.50 1.675}} message]
check "with two devices out of saturation, one is named" {$status == 1 && [string match "xm1a, *5.0 mV*" $message]} $message

puts "-- an asked x against the design's own, each side and in both orders"
set own [illquad::vdba::size $illquad::vdba::targets]
set design_x [dict get [illquad::vdba::predict $own tt] x]
check "the design's own x at tt is within 2 % of its target 1.85" {abs($design_x/1.85 - 1.0) <= 0.02} $design_x
foreach {excess good} {-0.021 0 -0.019 1 0.019 1 0.021 0} {
    set asked [expr {$design_x/(1.0 + $excess)}]
    set targets [dict replace $illquad::vdba::targets degeneration_x $asked x_asked 1]
    set status [catch {illquad::vdba::size $targets} result]
    check [format "--x %.4f, %+.1f %% from the design's %.4f, is %s" $asked [expr {-100*$excess}] $design_x \
            [expr {$good ? "met" : "refused"}]] {
        $good ? ($status == 0 && $result eq $own)
            : ($status == 1 && [string match "x * is not in reach at Gm 260.6 uS: whole degeneration units give x 1.84 with 1 unit a side" $result])
    } $result
}
foreach order {{1.5 1.85} {1.85 1.5}} {
    set outcomes {}
    foreach x $order {
        set targets [dict replace $illquad::vdba::targets degeneration_x $x x_asked 1]
        set status [catch {illquad::vdba::size $targets} result]
        dict set outcomes $x [list $status $result]
    }
    check "--x [join $order {, then --x }]: 1.5 is refused and 1.85 gives the design's own sizes" {
        [lindex [dict get $outcomes 1.5] 0] == 1 && [string match "x 1.5 is not in reach*x 1.84*" [lindex [dict get $outcomes 1.5] 1]]
        && [lindex [dict get $outcomes 1.85] 0] == 0 && [lindex [dict get $outcomes 1.85] 1] eq $own
    } $outcomes
}

puts "-- bad input: exit 2, one line on stderr, nothing written"
foreach line [split [read_case bad_input.txt] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match "#*" $line]} continue
    lassign [lmap field [split $line |] {string trim $field}] name arguments fragment
    set arguments [string map [list "{work}" $work] $arguments]
    file delete -force [file join $work vdba.params]
    refused_run "$name is refused" [illquad $arguments] $fragment
    check "$name writes nothing" {![file exists [file join $work vdba.params]]} "found [file join $work vdba.params]"
}

puts "-- a damaged resistor cache: one line naming the file and how to rebuild it"
set copy [scratch_copy resistor {}]
set cache [file join $copy build tables resistor tt]
foreach {name input fragment} {
    negative resistor_negative.txt "gives unit_ohm = -2028.22, not a resistance above zero"
    nan resistor_nan.txt "gives unit_ohm = nan, not a resistance above zero"
    garbled resistor_garbled.txt "gives unit_ohm = 2028.2x2, not a resistance above zero"
    "without its line" resistor_no_line.txt "has no line 'unit_ohm = VALUE'"
} {
    file copy -force [file join $cases $input] [file join $cache run.log]
    set result [illquad_at $copy vdba]
    refused_run "a cache $name is refused" $result $fragment
    check "the message of a cache $name names the file and the command that clears it" {
        [string first "[file join $cache run.log]" [lindex $result 2]] >= 0
        && [string first "rm -r $cache" [lindex $result 2]] >= 0
    } [lindex $result 2]
}
regexp {\(rm -r (\S+)\)} [lindex $result 2] -> named
file delete -force $named
lassign [illquad_at $copy [list vdba --gm 500u]] status output errors
set rebuilt [expr {[file exists [file join $cache run.log]] ? [read_text [file join $cache run.log]] : ""}]
check "after the named folder is deleted, the next run rebuilds the cache" {
    [regexp -line {^unit_ohm = 2028.22$} $rebuilt] && $status == 2 && [string match "*out of reach*" $errors]
} "status $status, stderr '$errors', cache '[string range $rebuilt 0 300]'"

puts "-- a truncated table: one line naming the command that rebuilds it"
set table nfet_01v8_tt.lut
set copy [scratch_copy truncated [list $table]]
set original [file join $root build tables $table]
set lines [split [read_text $original] \n]
set channel [open [file join $copy build tables $table] w]
puts -nonewline $channel [join [lrange $lines 0 999] \n]
close $channel
set result [illquad_at $copy vdba]
refused_run "a truncated table is refused" $result \
    "$table is truncated: it has no end line; rebuild it with bin/illquad lut --device nfet_01v8 --corner tt"
if {[regexp {rebuild it with (bin/illquad lut .*)$} [lindex $result 2] -> command]} {
    puts "running $command --jobs 2 in [file tail $copy]"
    set status [catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $copy tclsh {*}$command --jobs 2 2>@1} output]
    check "the named command rebuilds the table as it was" {
        $status == 0 && [read_text [file join $copy build tables $table]] eq [read_text $original]
    } [string range $output end-400 end]
} else {
    check "the message names a command" 0 [lindex $result 2]
}

puts "-- target sets against the schematic gm and check benches"
set misses {}
foreach line [split [read_text [file join $root signoff pending]] \n] {
    if {[regexp {^illquad:miss:predict_([a-z_0-9]+)\s} $line -> name]} {lappend misses $name}
}
foreach line [split [read_case targets.txt] \n] {
    set line [string trim $line]
    if {$line eq "" || [string match "#*" $line]} continue
    lassign [lmap field [split $line |] {string trim $field}] set options
    set options [split $options]
    set options [lsearch -all -inline -not -exact $options ""]
    set asked [lindex [illquad::vdba::read_targets $options {}] 0]
    puts "-- target set $set: bin/illquad vdba $options"
    set folder [file join $work $set]
    file mkdir $folder

    # size, predict and write the params, the own set into the project itself
    set json [file join $folder vdba.json]
    set extra [expr {$set eq "own" ? {--supply-budget 213.2u} : {}}]
    lassign [illquad [concat vdba $options $extra --out $json]] status output errors
    check "$set: illquad vdba runs" {$status == 0} $errors
    check "$set: illquad vdba prints one line of progress per corner, in order" {
        [progress_corners $output] eq $corner_names
    } [progress_corners $output]
    if {$set eq "own"} {
        check "own: a budget of 213.2 uA holds the 213.07 uA of ff_hot" {$status == 0} $errors
        set project $root
        set written [file join $folder vdba.params]
    } else {
        set project [file join $folder project]
        file mkdir $project
        foreach part {Makefile xschem netlist benches signoff} {
            file copy [file join $root $part] $project
        }
        set written [file join $project xschem vdba.params]
    }
    lassign [illquad [concat params $options --out $written]] status output errors
    check "$set: illquad params runs" {$status == 0} $errors
    if {$status != 0} continue
    if {$set eq "own"} {
        set committed [read_text [file join $root xschem vdba.params]]
        set fresh [read_text $written]
        check "own: first line says the file is generated and by which command" {
            [string match "# generated by illquad*bin/illquad params" [lindex [split $fresh \n] 0]]
        } [lindex [split $fresh \n] 0]
        check "own: xschem/vdba.params is the file that illquad writes" {$committed eq $fresh} \
            "they differ; run bin/illquad params"
    } else {
        set status [catch {exec sh -c {cd "$1" && make netlist} sh $project 2>@1} output]
        check "$set: make netlist runs in the copy, and its netlist differs from the project's" {
            $status == 0 && [read_text [file join $project netlist vdba.spice]] ne [read_text [file join $root netlist vdba.spice]]
        } [string range $output end-400 end]
    }

    # run both benches and compare
    if {[catch {
        set gm [predictions::read_bench [schematic_bench $project signoff/vdba.toml gm [file join $folder gm]]]
        schematic_bench $project signoff/vdba_check.toml check [file join $folder check]
        set margins [predictions::read_check [file join $folder check]]
        set rows {}
        set worst {}
        foreach {bench measured} [list gm $gm check $margins] {
            lassign [predictions::compare [predictions::read_predictions $json $bench] $measured $bench] bench_rows bench_worst
            predictions::report $bench_rows $bench
            set worst [dict merge $worst $bench_worst]
        }
    } problem]} {
        check "$set: predictions and both benches compare" 0 $problem
        continue
    }
    dict for {name entry} $worst {
        lassign $entry corner error good
        if {$good} {
            check "$set: $name within tolerance at every corner" {$name ni $misses} "listed as illquad:miss:predict_$name, but within"
        } elseif {$name in $misses} {
            incr listed
            puts "miss $name: worst at $corner, error [predictions::shown $name $error] (listed as illquad:miss:predict_$name)"
        } else {
            check "$set: $name within tolerance at every corner" 0 "worst at $corner, error [predictions::shown $name $error]"
        }
    }

    # the sizing against its own targets at tt
    #
    # The mirror's degeneration is the whole count of units nearest the asked
    # drop, so the drop lies within half a unit of it; R_B is the count whose
    # Gm lies nearest the asked Gm, so Gm lies within half a unit of R_B, as
    # Gm goes as 1/R_B, and the Gm tolerance of the prediction.
    set sizes [json::json2dict [read_text $json]]
    set units [dict get $sizes sizes mirror_units]
    set drop [dict get $margins tt mirror_drop_v]
    set wanted [dict get $asked mirror_drop]
    check [format "%s: mirror drop %.4f V at tt, %d units, within half a unit of the asked %.3g V" $set $drop $units $wanted] {
        abs($drop - $wanted) <= $drop/(2.0*$units)
    } [format "off by %.4f V, half a unit is %.4f V" [expr {$drop - $wanted}] [expr {$drop/(2.0*$units)}]]
    set rb [dict get $sizes sizes ref_resistor_units]
    set bench_gm [expr {[dict get $gm tt gm_us]*1e-6}]
    set bound [expr {1.0/(2.0*$rb) + [lindex [dict get $predictions::tolerances gm_us] 2]}]
    check [format "%s: Gm %.2f uS at tt, R_B %d units, within %.1f %% of the asked %.4g uS" $set [expr {$bench_gm*1e6}] $rb \
            [expr {100*$bound}] [expr {[dict get $asked gm]*1e6}]] {
        abs($bench_gm/[dict get $asked gm] - 1.0) <= $bound
    } [format "off by %+.2f %%" [expr {100*($bench_gm/[dict get $asked gm] - 1.0)}]]
}

puts "$listed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
