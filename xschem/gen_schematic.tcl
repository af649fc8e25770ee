# Schematic generator for xschem

set xschem_version {xschem version=3.4.7 file_version=1.2}
set column_margin 200
set row_margin 120

proc usage {} {
    puts stderr "usage: tclsh gen_schematic.tcl ?-o FOLDER? NAME.cell.tcl"
    exit 2
}

# Read xschem attribute strings

# xschem escapes backslashes and braces inside the braced fields of a file, and
# quotes inside an attribute value, so a template is unescaped once for each.
proc file_unescape {text} {
    regsub -all {\\(.)} $text {\1}
}

proc file_escape {text} {
    string map [list \\ \\\\ \{ \\\{ \} \\\}] $text
}

proc parse_attributes {text} {
    set result {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        while {$i < $length && [string is space [string index $text $i]]} {incr i}
        set start $i
        while {$i < $length && [string index $text $i] ne "=" && ![string is space [string index $text $i]]} {incr i}
        set key [string range $text $start [expr {$i - 1}]]
        if {$i >= $length || [string index $text $i] ne "="} continue
        incr i
        set value {}
        set quoted [expr {[string index $text $i] eq "\""}]
        if {$quoted} {incr i}
        while {$i < $length} {
            set char [string index $text $i]
            if {$char eq "\\" && $i + 1 < $length} {
                incr i
                append value [string index $text $i]
            } elseif {$quoted && $char eq "\""} {
                incr i
                break
            } elseif {!$quoted && [string is space $char]} {
                break
            } else {
                append value $char
            }
            incr i
        }
        dict set result $key $value
    }
    return $result
}

proc format_attributes {attributes} {
    set lines {}
    dict for {key value} $attributes {
        if {[regexp {^[^\s\"\\]+$} $value]} {
            lappend lines $key=$value
        } else {
            lappend lines "$key=\"[string map [list \\ \\\\ \" \\\"] $value]\""
        }
    }
    file_escape [join $lines \n]
}

# Read a symbol's pins, extent and template

proc read_symbol {path} {
    set channel [open $path]
    set elements [read $channel]
    close $channel
    if {[catch {llength $elements}]} {
        error "cannot parse symbol $path"
    }
    set pins {}
    set xs {}
    set ys {}
    set header {}
    set i 0
    while {$i < [llength $elements]} {
        set tag [lindex $elements $i]
        switch -- $tag {
            v - G - K - V - S - E - F {
                if {$tag eq "K"} {
                    set header [parse_attributes [file_unescape [lindex $elements $i+1]]]
                }
                incr i 2
            }
            L - B {
                lassign [lrange $elements $i+1 $i+6] layer x1 y1 x2 y2 attributes
                lappend xs $x1 $x2
                lappend ys $y1 $y2
                if {$tag eq "B" && $layer == 5} {
                    set pin [parse_attributes [file_unescape $attributes]]
                    lappend pins [dict get $pin name] \
                        [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] \
                             [expr {[dict exists $pin dir] ? [dict get $pin dir] : "inout"}]]
                }
                incr i 7
            }
            P {
                set count [lindex $elements $i+2]
                foreach {x y} [lrange $elements $i+3 [expr {$i + 2 + 2 * $count}]] {
                    lappend xs $x
                    lappend ys $y
                }
                incr i [expr {4 + 2 * $count}]
            }
            A {
                lassign [lrange $elements $i+2 $i+4] x y radius
                lappend xs [expr {$x - $radius}] [expr {$x + $radius}]
                lappend ys [expr {$y - $radius}] [expr {$y + $radius}]
                incr i 8
            }
            T {incr i 9}
            default {error "cannot parse symbol $path: unexpected element '$tag'"}
        }
    }
    if {[llength $xs] == 0} {
        error "symbol $path draws nothing"
    }
    set template {}
    if {[dict exists $header template]} {
        set template [parse_attributes [dict get $header template]]
    }
    dict create pins $pins template $template \
        extent [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Collect the description

set ports {}
set items {}
set symbols {}

proc check_name {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "$what '$name' is not a plain name (letters, digits, underscores)"
    }
}

proc check_unique {name} {
    foreach item $::items {
        if {[string equal -nocase [dict get $item name] $name]} {
            error "$name is placed twice"
        }
    }
}

proc check_pins {name symbol connections} {
    if {[llength $connections] % 2} {
        error "$name: pin [lindex $connections end] has no net"
    }
    set pins [dict get [dict get $::symbols $symbol] pins]
    dict for {pin net} $connections {
        if {![dict exists $pins $pin]} {
            error "$name: $symbol has no pin $pin (pins: [dict keys $pins])"
        }
        if {$net eq ""} {
            error "$name: pin $pin has no net"
        }
        check_name "$name: net of pin $pin" $net
    }
    if {[dict size $connections] * 2 != [llength $connections]} {
        error "$name: a pin is connected twice"
    }
    foreach pin [dict keys $pins] {
        if {![dict exists $connections $pin]} {
            error "$name: pin $pin has no net"
        }
    }
}

proc load_symbol {key path} {
    if {[dict exists $::symbols $key]} return
    if {![file readable $path]} {
        error "no symbol $key ($path)"
    }
    dict set ::symbols $key [read_symbol $path]
}

proc describe_port {name dir} {
    check_name port $name
    if {$dir ni {in out inout}} {
        error "port $name: direction '$dir' is none of in, out, inout"
    }
    if {[dict exists $::ports $name]} {
        error "port $name is declared twice"
    }
    dict set ::ports $name $dir
}

proc describe_device {name symbol connections parameters} {
    check_name device $name
    check_unique $name
    set symbol [regsub {\.sym$} $symbol {}]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    load_symbol $symbol [file join $::env(PDK_ROOT) sky130A libs.tech xschem $symbol.sym]
    check_pins $name $symbol $connections
    set attributes [dict get [dict get $::symbols $symbol] template]
    if {![dict exists $attributes name]} {
        error "$name: $symbol is no device symbol (its template has no name)"
    }
    if {[llength $parameters] % 2} {
        error "$name: parameter [lindex $parameters end] has no value"
    }
    dict set attributes name $name
    dict for {key value} $parameters {
        if {$key eq "name" || ![dict exists $attributes $key]} {
            error "$name: $symbol has no parameter $key\
                   (parameters: [lrange [dict keys $attributes] 1 end])"
        }
        if {$value eq ""} {
            error "$name: parameter $key is empty"
        }
        dict set attributes $key $value
    }
    lappend ::items [dict create name $name symbol $symbol reference $symbol.sym \
                         connections $connections attributes $attributes]
    return
}

proc describe_instance {name cell connections args} {
    if {[llength $args]} {
        error "$name: an instance of $cell takes no parameters; for m=N place N instances"
    }
    check_name instance $name
    check_unique $name
    if {![string match -nocase x* $name]} {
        error "instance $name: the name of a subcircuit instance begins with X"
    }
    set path {}
    foreach folder [list $::output_folder $::description_folder] {
        set path [file join $folder $cell.sym]
        if {[file readable $path]} break
    }
    load_symbol $cell $path
    check_pins $name $cell $connections
    lappend ::items [dict create name $name symbol $cell reference $cell.sym \
                         connections $connections attributes [dict create name $name]]
    return
}

proc safe_source {path} {
    set path [file normalize $path]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set script [read $channel]
    close $channel
    set outer [interp eval $::sandbox {info script}]
    interp eval $::sandbox [list info script $path]
    set code [catch {interp eval $::sandbox $script} result options]
    interp eval $::sandbox [list info script $outer]
    if {$code == 1 && !$::error_located} {
        set ::error_located 1
        set result "[file tail $path]:[dict get $options -errorline]: $result"
    }
    return -code $code $result
}

proc safe_file {subcommand args} {
    if {$subcommand ni {dirname join tail rootname extension}} {
        error "file $subcommand is not available to a cell description"
    }
    file $subcommand {*}$args
}

# Check the description as a whole

proc check_cell {} {
    if {[dict size $::ports] == 0} {
        error "the cell has no port"
    }
    if {[llength $::items] == 0} {
        error "the cell has no device"
    }
    set uses {}
    foreach item $::items {
        dict for {pin net} [dict get $item connections] {
            dict lappend uses $net "[dict get $item name].$pin"
        }
    }
    dict for {port dir} $::ports {
        if {![dict exists $uses $port]} {
            error "port $port is joined to no pin"
        }
    }
    dict for {net pins} $uses {
        if {[llength $pins] == 1 && ![dict exists $::ports $net]} {
            error "net $net joins only [lindex $pins 0]"
        }
    }

    # Refuse nets that differ in case only, since SPICE would join them.
    set seen {}
    foreach net [dict keys $uses] {
        set key [string tolower $net]
        if {[dict exists $seen $key]} {
            error "nets [dict get $seen $key] and $net differ in case only"
        }
        dict set seen $key $net
    }
}

# Write the schematic and the symbol

proc coordinate {value} {
    set value [expr {double($value)}]
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

proc snap {value} {
    expr {20 * int(ceil($value / 20.0))}
}

proc write_file {path text} {
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
}

proc header {comment type} {
    set text "v {$::xschem_version\n* $comment\n}\n"
    append text "G {}\nK {$type}\nV {}\nS {}\nE {}\n"
}

proc schematic_text {comment} {
    set text [header $comment {}]
    append text "T {$comment} 0 -160 0 0 0.4 0.4 {}\n"

    # place ports in a column
    set port_symbols {in ipin out opin inout iopin}
    set y 0
    set index 0
    dict for {port dir} $::ports {
        incr index
        append text "C {devices/[dict get $port_symbols $dir].sym} 0 $y 0 0 {name=p$index lab=$port}\n"
        incr y 40
    }

    # size the grid from the largest symbol
    set width 0
    set height 0
    foreach item $::items {
        lassign [dict get [dict get $::symbols [dict get $item symbol]] extent] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    set pitch_x [snap [expr {$width + $::column_margin}]]
    set pitch_y [snap [expr {$height + $::row_margin}]]
    set columns [expr {int(ceil(sqrt([llength $::items])))}]

    # place devices with a label on each pin
    set label 0
    set index 0
    foreach item $::items {
        set symbol [dict get $::symbols [dict get $item symbol]]
        lassign [dict get $symbol extent] x1 y1 x2 y2
        set x [expr {300 + $pitch_x * ($index % $columns) - [snap [expr {($x1 + $x2) / 2.0}]]}]
        set y [expr {$pitch_y * ($index / $columns) - [snap [expr {($y1 + $y2) / 2.0}]]}]
        incr index
        append text "C {[dict get $item reference]} $x $y 0 0 {[format_attributes [dict get $item attributes]]}\n"
        set pins [dict get $symbol pins]
        dict for {pin net} [dict get $item connections] {
            lassign [dict get $pins $pin] pin_x pin_y
            set flip [expr {$pin_x < ($x1 + $x2) / 2.0 ? 0 : 1}]
            incr label
            append text "C {devices/lab_pin.sym} [coordinate [expr {$x + $pin_x}]]\
                         [coordinate [expr {$y + $pin_y}]] 0 $flip {name=l$label lab=$net}\n"
        }
    }
    return $text
}

proc symbol_text {comment} {
    set left {}
    set right {}
    dict for {port dir} $::ports {
        if {$dir eq "in"} {lappend left $port} else {lappend right $port}
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set top [expr {-10 * ($rows - 1) - 20}]
    set bottom [expr {10 * ($rows - 1) + 20}]
    set text [header $comment "type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\""]
    append text "T {$comment} -80 [expr {$bottom + 30}] 0 0 0.1 0.1 {layer=13}\n"
    append text "L 4 -80 $top 80 $top {}\nL 4 80 $top 80 $bottom {}\n"
    append text "L 4 80 $bottom -80 $bottom {}\nL 4 -80 $bottom -80 $top {}\n"

    # draw the pins in port order, inputs on the left
    dict for {port dir} $::ports {
        set side [expr {$dir eq "in" ? -1 : 1}]
        set column [expr {$dir eq "in" ? $left : $right}]
        set y [expr {$top + 20 + 20 * [lsearch -exact $column $port]}]
        set pin_x [expr {100 * $side}]
        append text "L 4 [expr {80 * $side}] $y $pin_x $y {}\n"
        append text "B 5 [coordinate [expr {$pin_x - 2.5}]] [coordinate [expr {$y - 2.5}]]\
                     [coordinate [expr {$pin_x + 2.5}]] [coordinate [expr {$y + 2.5}]] {name=$port dir=$dir}\n"
        append text "T {$port} [expr {75 * $side}] [expr {$y - 6}] 0 [expr {$side > 0}] 0.2 0.2 {}\n"
    }
    append text "T {@symname} 0 [expr {$top - 25}] 0 0 0.25 0.25 {hcenter=true}\n"
    append text "T {@name} 0 [expr {$bottom + 5}] 0 0 0.2 0.2 {hcenter=true}\n"
    return $text
}

# Read the command line

set output_folder {}
if {[lindex $argv 0] eq "-o"} {
    if {[llength $argv] != 3} usage
    set output_folder [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] != 1} usage
set description [lindex $argv 0]
if {![regexp {^(.*)\.cell\.tcl$} [file tail $description] -> cell]} {
    puts stderr "gen_schematic: $description is not named NAME.cell.tcl"
    exit 2
}
set description_folder [file dirname $description]
if {$output_folder eq ""} {
    set output_folder $description_folder
}

# Run the description in a safe interpreter

set error_located 0
set sandbox [interp create -safe]
interp alias $sandbox source {} safe_source
interp alias $sandbox file {} safe_file
interp alias $sandbox port {} describe_port
interp alias $sandbox device {} describe_device
interp alias $sandbox instance {} describe_instance

if {[catch {safe_source $description; check_cell} message]} {
    puts stderr "gen_schematic: $cell: $message"
    exit 1
}

# Write the cell

set comment "generated by xschem/gen_schematic.tcl from $cell.cell.tcl, do not edit"
file mkdir $output_folder
write_file [file join $output_folder $cell.sch] [schematic_text $comment]
write_file [file join $output_folder $cell.sym] [symbol_text $comment]
puts "gen_schematic: wrote [file join $output_folder $cell].sch and .sym\
      ([dict size $ports] ports, [llength $items] devices)"
