# Tests of the tail-gate filter deck

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root benches noise_model.tcl]
set cases [file join $root tests cases tail_filter]
set work [file join $root build tests tail_filter]
file delete -force $work
file mkdir $work

source [file join $root tests harness.tcl]

set pi [expr {acos(-1.0)}]
set figure_names {bn_v tail_gate_v capacitor_pf tail_gate_pf dc_transfer_db corner_hz transfer_1meg_db}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# read the deck's figures, refusing a log with an error or a figure without a number
proc read_figures {path} {
    if {![file exists $path]} {
        error "no log $path"
    }
    set figures {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[regexp {^(Error|ERROR|Fatal)|failed!$|simulation\(s\) aborted} $line]} {
            error "$path: $line"
        }
        if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: '$value'"
        }
        dict set figures $name $value
    }
    foreach name $::figure_names {
        if {![dict exists $figures $name]} {error "$path: no figure $name"}
    }
    return $figures
}

# run the deck at tt on a stand-in vdba, as signoff would with its cells
#
# Without ngbehavior=hsa ngspice reads the kit's nf and W otherwise, as in
# the measurement tests.
proc run_case {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set deck [split [read_text [file join $::root benches tail_filter.sp]] \n]
    set cells [file join $::cases $name.spice]
    if {![file exists $cells]} {
        error "no stand-in $cells"
    }
    write_text [file join $folder run.sp] [join [list "* tail filter on $name" \
        [noise_model::tt_header 27] ".param vdd=1.8" ".include $cells" \
        {*}[lrange $deck 1 end]] \n]
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} problem]
    set figures [read_figures [file join $folder run.log]]
    if {$status} {
        error "ngspice failed on $name: $problem"
    }
    return $figures
}

# Known first-order filters against 1/(2 pi R C)
#
# The sweep runs from 10 Hz to 10 GHz, so a corner of 12 Hz or 8 GHz is
# read, and one of 8 Hz or 12 GHz is not.
foreach {name resistance capacitance} {
    known_rc 10e3 1.5915e-9
    bottom_inside 10e3 1.32629e-6
    top_inside 1e3 19.894e-15
} {
    set expected [expr {1.0/(2*$pi*$resistance*$capacitance)}]
    puts [format "-- %s: R %g Ohm, C %g F, corner %.5g Hz by hand" $name $resistance $capacitance $expected]
    if {[catch {run_case $name} figures]} {
        check "$name runs" 0 $figures
        continue
    }
    set corner [dict get $figures corner_hz]
    puts [format "     corner %.5g Hz" $corner]
    check "$name corner within 1 % of [format %.4g $expected] Hz" {abs($corner/$expected - 1) < 0.01} $figures
}
set figures [run_case known_rc]
check "known_rc passes DC" {abs([dict get $figures dc_transfer_db]) < 0.01} $figures
check "known_rc is -40.0 dB at 1 MHz, a hundred times its corner" \
    {abs([dict get $figures transfer_1meg_db] + 40.0) < 0.05} $figures
check "known_rc passes BN's level to the tail gate" \
    {abs([dict get $figures tail_gate_v] - [dict get $figures bn_v]) < 1e-6} $figures

# corners outside the sweep, and stand-ins that lack what the deck reads
foreach {name pattern} {
    bottom_past "*out of interval*"
    top_past "*out of interval*"
    no_tail_gate "*xdut.xgm.bt*"
    no_capacitor "*xdut.xgm.xcf*"
    garbled "*Error on line*"
    no_such_cells "*no stand-in*"
} {
    set status [catch {run_case $name} message]
    check "$name fails" {$status == 1 && [string match $pattern $message]} $message
}

# The vdba at tt through signoff, against its resistor and gate capacitances
#
# The resistors' own capacitance only lowers the corner, so it must lie at or
# below 1/(2 pi R C) with C the capacitor and the tail's gate, and above half
# of it. The unit is 2.03 kOhm at tt, and 2 % covers its rounding.
puts "-- vdba at tt: signoff sim signoff/vdba_check.toml tail_filter --schematic --corner tt"
set out [file join $work signoff]
set command [list signoff sim signoff/vdba_check.toml tail_filter --schematic --corner tt --samples 0 -j 1 --out $out]
set status [catch {exec {*}$command 2>@1} output]
check "signoff sim runs the deck" {$status == 0} $output
if {$status == 0} {
    if {[catch {read_figures [file join $out spec tail_filter tt run.log]} figures]} {
        check "vdba run prints every figure" 0 $figures
    } else {
        check "vdba run prints every figure" 1 ""
        if {![regexp -line {^set tail_filter_units (\d+)$} [read_text xschem/vdba.params] -> units]} {
            error "no tail_filter_units in xschem/vdba.params"
        }
        set resistance [expr {$units*2.03e3}]
        set capacitance [expr {([dict get $figures capacitor_pf] + [dict get $figures tail_gate_pf])*1e-12}]
        set bound [expr {1.0/(2*$pi*$resistance*$capacitance)}]
        set corner [dict get $figures corner_hz]
        puts [format "     corner %.4g Hz, 1/(2 pi R C) %.4g Hz with R %.4g Ohm and C %.4g F" \
            $corner $bound $resistance $capacitance]
        check "vdba corner between half of and 1/(2 pi R C)" {$corner > 0.5*$bound && $corner < 1.02*$bound} $figures
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
