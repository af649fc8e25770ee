# Schematic generator and netlist test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/tests/schematic
set cells {demo_mirror demo}
set case_folder tests/cases/schematic
set passed 0
set failed 0

proc check {name script} {
    if {[catch {uplevel #0 $script} problem]} {
        incr ::failed
        puts "FAIL $name: $problem"
    } else {
        incr ::passed
        puts "ok   $name"
    }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc same_value {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {$expected == $actual}]
    }
    string equal $expected $actual
}

# Read the descriptions into expectations
#
# Each description is sourced again here, in its own interpreter, so that the
# netlist is checked against the description rather than against the generator.

proc read_description {cell} {
    set reader [interp create]
    interp alias $reader port {} record_port $cell
    interp alias $reader device {} record_device $cell
    interp alias $reader instance {} record_instance $cell
    dict set ::expected $cell {ports {} items {}}
    $reader eval [list source [file join xschem $cell.cell.tcl]]
    interp delete $reader
}

proc record_port {cell name dir} {
    dict with ::expected $cell {lappend ports $name}
}

proc record_device {cell name symbol pins parameters} {
    dict with ::expected $cell {
        lappend items [dict create name $name symbol $symbol pins $pins parameters $parameters]
    }
}

proc record_instance {cell name subcell pins} {
    dict with ::expected $cell {
        lappend items [dict create name $name cell $subcell pins $pins]
    }
}

# Read the netlist into subcircuits

proc read_netlist {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set subcircuits {}
    set current {}
    foreach line $lines {
        set tokens [regexp -all -inline {[^\s=']+='[^']*'|\S+} $line]
        if {[llength $tokens] == 0 || [string match {\**} [lindex $tokens 0]]} continue
        set head [string tolower [lindex $tokens 0]]
        if {$head eq ".subckt"} {
            set current [lindex $tokens 1]
            if {[dict exists $subcircuits $current]} {
                error "subcircuit $current is written twice"
            }
            dict set subcircuits $current [dict create ports [lrange $tokens 2 end] lines {}]
        } elseif {$head eq ".ends"} {
            set current {}
        } elseif {$current eq ""} {
            error "line outside a subcircuit: $line"
        } else {
            dict with subcircuits $current {lappend lines $tokens}
        }
    }
    return $subcircuits
}

proc split_line {tokens} {
    set nets {}
    set parameters {}
    foreach token [lrange $tokens 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $token -> key value]} {
            dict set parameters $key [string trim $value ']
        } elseif {[dict size $parameters]} {
            error "[lindex $tokens 0]: node $token after the parameters"
        } else {
            lappend nets $token
        }
    }
    dict create name [lindex $tokens 0] nets [lrange $nets 0 end-1] \
        model [lindex $nets end] parameters $parameters
}

# Read the port order of the kit's model subcircuits

proc model_ports {model} {
    foreach path [glob -directory $::env(PDK_ROOT)/sky130A/libs.tech/combined -types f */*.spice] {
        foreach line [split [slurp $path] \n] {
            if {[regexp -nocase "^\\.subckt\\s+$model\\s+(.*)\$" $line -> rest]} {
                set ports {}
                foreach token $rest {
                    if {[string match *=* $token]} break
                    lappend ports $token
                }
                return $ports
            }
        }
    }
    error "the kit has no subcircuit $model"
}

# The kit's resistor symbol lists its M pin before P, so xschem writes P on
# the model's r1; netgen permutes r0 and r1 of a kit resistor.
set model_pins {
    sky130_fd_pr/nfet_01v8 {D d G g S s B b}
    sky130_fd_pr/pfet_01v8 {D d G g S s B b}
    sky130_fd_pr/res_high_po_0p69 {M r0 P r1 B sub}
    sky130_fd_pr/cap_mim_m3_1 {c0 c0 c1 c1}
}

proc check_device {subcircuit item} {
    set name [dict get $item name]
    set lines [dict get $subcircuit lines]
    set found [lsearch -index 0 -exact -nocase -all $lines X$name]
    if {[llength $found] != 1} {
        error "$name is written [llength $found] times"
    }
    set line [split_line [lindex $lines [lindex $found 0]]]
    set symbol [dict get $item symbol]
    set model sky130_fd_pr__[file tail $symbol]
    if {[dict get $line model] ne $model} {
        error "$name is a [dict get $line model], not a $model"
    }
    set ports [model_ports $model]
    if {[llength [dict get $line nets]] != [llength $ports]} {
        error "$name has [llength [dict get $line nets]] nodes, $model has [llength $ports]"
    }
    dict for {pin net} [dict get $item pins] {
        set position [lsearch -exact -nocase $ports [dict get $::model_pins $symbol $pin]]
        set actual [lindex [dict get $line nets] $position]
        if {$actual ne $net} {
            error "$name.$pin is on $actual, not on $net"
        }
    }
    dict for {key value} [dict get $item parameters] {
        if {![dict exists $line parameters $key]} {
            error "$name has no $key"
        }
        if {![same_value $value [dict get $line parameters $key]]} {
            error "$name has $key=[dict get $line parameters $key], not $value"
        }
    }
    if {![dict exists $line parameters m] || [dict get $line parameters m] != 1} {
        error "$name does not have m=1"
    }
}

proc check_instance {subcircuits item} {
    set name [dict get $item name]
    set cell [dict get $item cell]
    set lines [dict get $subcircuits $::checked_cell lines]
    set found [lsearch -index 0 -exact -nocase -all $lines $name]
    if {[llength $found] != 1} {
        error "$name is written [llength $found] times"
    }
    set line [split_line [lindex $lines [lindex $found 0]]]
    if {[dict get $line model] ne $cell} {
        error "$name is a [dict get $line model], not a $cell"
    }
    if {[dict size [dict get $line parameters]]} {
        error "$name carries [dict get $line parameters]"
    }
    set expected {}
    foreach port [dict get $subcircuits $cell ports] {
        lappend expected [dict get $item pins $port]
    }
    if {[dict get $line nets] ne $expected} {
        error "$name is on [dict get $line nets], not on $expected"
    }
}

# Check the tools

foreach tool {xschem ngspice make} {
    check "$tool is installed" {
        if {[auto_execok $tool] eq ""} {error "$tool is not on PATH"}
    }
}
check "PDK_ROOT names the kit" {
    if {![file isdirectory $env(PDK_ROOT)/sky130A/libs.tech/xschem]} {
        error "no sky130A xschem library under $env(PDK_ROOT)"
    }
}

# Generate and export in a scratch copy

file delete -force $work
file mkdir $work/xschem
foreach file {demo_mirror.cell.tcl demo.cell.tcl example.params xschemrc} {
    file copy xschem/$file $work/xschem/$file
}
check "make exports the netlist" {
    exec make -s -f xschem/netlist.mk XSCHEM_FOLDER=$work/xschem \
        NETLIST_FOLDER=$work/netlist NETLIST_LOG_FOLDER=$work/log $work/netlist/demo.spice
}
check "netlist begins with its generated line" {
    set first [lindex [split [slurp $work/netlist/demo.spice] \n] 0]
    if {![string match "* generated by xschem from $work/xschem/demo.sch *" $first]} {
        error "first line is '$first'"
    }
}
foreach cell $cells {
    foreach extension {sch sym} {
        check "committed $cell.$extension is current" {
            if {[slurp xschem/$cell.$extension] ne [slurp $work/xschem/$cell.$extension]} {
                error "xschem/$cell.$extension differs from a fresh one: run make netlist"
            }
        }
    }
}
check "committed netlist is current" {
    set strip {regsub -all -line {^\*(\*| generated).*$}}
    if {[{*}$strip [slurp netlist/demo.spice] {}] ne [{*}$strip [slurp $work/netlist/demo.spice] {}]} {
        error "netlist/demo.spice differs from a fresh one: run make netlist"
    }
}
check "schematic headers" {
    foreach cell $cells {
        foreach extension {sch sym} {
            set lines [split [slurp $work/xschem/$cell.$extension] \n]
            if {[lindex $lines 0] ne "v \{xschem version=3.4.7 file_version=1.2"} {
                error "$cell.$extension begins with '[lindex $lines 0]'"
            }
            if {![string match "* generated by xschem/gen_schematic.tcl from $cell.cell.tcl*" [lindex $lines 1]]} {
                error "$cell.$extension does not say that it is generated"
            }
        }
    }
}

# Check the netlist against the descriptions

set expected {}
set subcircuits {}
check "descriptions and netlist read" {
    foreach cell $cells {read_description $cell}
    set subcircuits [read_netlist $work/netlist/demo.spice]
    if {[lsort [dict keys $subcircuits]] ne [lsort $cells]} {
        error "subcircuits are [dict keys $subcircuits]"
    }
}
foreach cell $cells {
    set checked_cell $cell
    check "$cell port order" {
        set actual [dict get $subcircuits $cell ports]
        set wanted [dict get $expected $cell ports]
        if {$actual ne $wanted} {error "ports are $actual, not $wanted"}
    }
    check "$cell has no other element" {
        set written [llength [dict get $subcircuits $cell lines]]
        set described [llength [dict get $expected $cell items]]
        if {$written != $described} {error "$written elements written, $described described"}
        foreach tokens [dict get $subcircuits $cell lines] {
            if {![string match -nocase x* [lindex $tokens 0]]} {
                error "[lindex $tokens 0] is no subcircuit instance"
            }
        }
    }
    foreach item [dict get $expected $cell items] {
        set checked_item $item
        check "$cell [dict get $item name] pins and sizes" {
            if {[dict exists $checked_item cell]} {
                check_instance $subcircuits $checked_item
            } else {
                check_device [dict get $subcircuits $checked_cell] $checked_item
            }
        }
    }
}

# Check that wrong descriptions fail

set failures {
    unknown_pin {has no pin Q}
    missing_parameter {can't read "cascode_width": no such variable}
    netless_pin {M1: pin B has no net}
    unjoined_pin {M1: pin B has no net}
    unknown_parameter {has no parameter fingers}
    unknown_symbol {no symbol nokit/nfet_01v8}
    own_multiplier {takes no parameters}
    floating_net {net IOUT joins only M2.D}
    unjoined_port {port IOUT is joined to no pin}
    case_clash {nets VSS and vss differ in case only}
    absent {cannot read}
}
dict for {case message} $failures {
    check "generator refuses $case" {
        set code [catch {exec tclsh xschem/gen_schematic.tcl -o $work/xschem $case_folder/$case.cell.tcl} output]
        if {!$code} {error "exit 0"}
        if {[string first $message $output] < 0} {error "says '$output'"}
        if {[file exists $work/xschem/$case.sch] || [file exists $work/xschem/$case.sym]} {
            error "wrote a schematic"
        }
    }
}

# Simulate the netlist

set deck "demo operating point
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file normalize $work/netlist/demo.spice]
VDD vdd 0 1.8
VSS vss 0 0
IREF vdd iref 20u
VSINK vdd isink 0.9
VSOURCE isource 0 0.9
Xdut iref isource isink vdd vss demo
.control
set num_threads=1
op
print i(VSINK) i(VSOURCE)
.endc
.end
"
check "ngspice finds the operating point" {
    set channel [open $work/op.sp w]
    puts -nonewline $channel $deck
    close $channel
    if {[catch {exec ngspice -b $work/op.sp 2>@1} log]} {
        error "ngspice failed: [lindex [split $log \n] end]"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {error|warning} $line]} {error $line}
    }
    foreach source {vsink vsource} {
        if {![regexp "i\\($source\\) = (\\S+)" $log -> current]} {
            error "no current of $source printed"
        }
        puts "     i($source) = $current"
        if {abs($current - 10e-6) > 1e-6} {
            error "$source carries $current, not 10 uA within 10%"
        }
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
