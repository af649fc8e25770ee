# Tests of the loop-gain probe

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches loop.tcl]
set cases [file join $root tests cases loop]
set work [file join $root build tests loop]
file delete -force $work
file mkdir $work

source [file join $root tests harness.tcl]

# points of T = a/((1 + jf/p1)(1 + jf/p2)) on a log grid
proc two_pole {gain first second} {
    set points {}
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {1e3*10**($i/20.0)}]
        set x1 [expr {$f/$first}]
        set x2 [expr {$f/$second}]
        set re [expr {$gain*(1 - $x1*$x2)/((1 + $x1**2)*(1 + $x2**2))}]
        set im [expr {-$gain*($x1 + $x2)/((1 + $x1**2)*(1 + $x2**2))}]
        lappend points [list $f $re $im]
    }
    return $points
}

# Rewriting the netlist
set text [loop::rewrite [read_case netlist.spice] vdba_gm g {XMF:3 XMFS:1}]
check "follower source moves to the driver side" {[string match "*XMF VDD a g_drive VSS*" $text]} $text
check "sink drain moves to the driver side" {[string match "*XMFS g_drive BN VSS VSS*" $text]} $text
check "pfet gate stays on the load side" {[string match "*XMP1 a g m1 m1*" $text]} $text
check "probe inserted before the first .ends only" {[regexp -all {vloop_probe g g_drive} $text] == 1
    && [string first vloop_probe $text] < [string first ".subckt other" $text]} $text
check "other subcircuit untouched" {[string match "*XMF g g g g*" $text]} $text
set status [catch {loop::rewrite [read_case netlist.spice] vdba_gm g {XMF:3 XMX:1}} message]
check "missing instance refused" {$status == 1 && [string match "*no instance XMX:1*" $message]} $message
set status [catch {loop::rewrite [read_case netlist.spice] vdba_gm g {XMF:2}} message]
check "pin on another net refused" {$status == 1 && [string match "*is a, not g*" $message]} $message
set status [catch {loop::rewrite [read_case netlist.spice] vdba_gm g {XMF:9}} message]
check "pin out of range refused" {$status == 1 && [string match "*has no node 9*" $message]} $message
set status [catch {loop::rewrite [read_case netlist.spice] nosuch g {XMF:3}} message]
check "missing subcircuit refused" {$status == 1 && [string match "*no subcircuit nosuch*" $message]} $message

# Margin of a two-pole loop against its hand figure
#
# With gain 100 and poles at 1 MHz and 100 MHz, |T| = 1 where
# (1 + x1^2)(1 + x2^2) = 10^4, at 78.6 MHz, and the margin is
# 180 - atan(78.6) - atan(0.786) = 52.56 degrees; with the poles at
# 1 MHz and 10 MHz it is 180 - atan(30.83) - atan(3.083) = 19.83 degrees.
foreach {second expected_unity expected_margin} {100e6 78.6e6 52.56 10e6 30.83e6 19.83} {
    set figures [loop::margin [two_pole 100 1e6 $second]]
    check "margin of poles at 1 MHz and [format %g $second] Hz is $expected_margin deg" {
        abs([dict get $figures margin_deg] - $expected_margin) < 0.5
        && abs([dict get $figures unity_hz]/$expected_unity - 1) < 0.02
        && abs([dict get $figures dc_db] - 40.0) < 0.01
    } $figures
}

# loops that give no margin
set status [catch {loop::margin [two_pole 0.5 1e6 10e6]} message]
check "loop gain below 0 dB refused" {$status == 1 && [string match "*below 0 dB*" $message]} $message
set status [catch {loop::margin [lrange [two_pole 100 1e6 10e6] 0 40]} message]
check "sweep that ends above 0 dB refused" {$status == 1 && [string match "*stays above 0 dB*" $message]} $message
set inverted [lmap point [two_pole 100 1e6 10e6] {lassign $point f re im; list $f [expr {-$re}] [expr {-$im}]}]
set status [catch {loop::margin $inverted} message]
check "positive feedback refused" {$status == 1 && [string match "*not as a negative feedback loop*" $message]} $message

# gain files that must be refused
set status [catch {loop::read_gain [file join $cases garbled_gain.txt]} message]
check "garbled gain file refused" {$status == 1 && [string match "*line 2*" $message]} $message
set status [catch {loop::read_gain [file join $cases short_gain.txt]} message]
check "one-point gain file refused" {$status == 1} $message
set status [catch {loop::read_gain [file join $cases no_such_gain.txt]} message]
check "missing gain file refused" {$status == 1 && [string match "*no loop gain file*" $message]} $message

# Known loop through ngspice against its hand figure
#
# The loop of known_cells.spice is 100 times a first pole of 1 kOhm into
# 159 pF, loaded by the 9 kOhm and the pole's branch at y, a second pole at
# 20 MHz, and 1 kOhm out into y. Solving the complex divider by hand for
# |T| = 1 gives 27.71 MHz and a margin of 36.90 degrees, and 39.08 dB at DC.
puts "-- known loop through ngspice"
set status [catch {
    loop::run $work [file join $cases empty_header.spice] [file join $cases known_cells.spice] \
        [file join $cases known_bench.sp] amp xamp y {ro:2}
} figures]
check "known loop runs" {$status == 0} $figures
if {$status == 0} {
    check "known loop DC gain 39.08 dB" {abs([dict get $figures dc_db] - 39.085) < 0.05} $figures
    check "known loop unity gain at 27.71 MHz" {abs([dict get $figures unity_hz]/27.714e6 - 1) < 0.01} $figures
    check "known loop margin 36.90 deg" {abs([dict get $figures margin_deg] - 36.90) < 0.5} $figures
    puts [format "     dc %.3f dB, unity %.3f MHz, margin %.2f deg" [dict get $figures dc_db] \
        [expr {[dict get $figures unity_hz]/1e6}] [dict get $figures margin_deg]]
}
# the same loop broken at a net that is a port of the subcircuit, which has no name inside the instance
set status [catch {
    loop::run $work [file join $cases empty_header.spice] [file join $cases port_cells.spice] \
        [file join $cases port_bench.sp] amp xamp y {ro:2}
} figures]
check "known loop broken at a port runs" {$status == 0} $figures
if {$status == 0} {
    check "known loop broken at a port gives the same margin, 36.90 deg" {
        abs([dict get $figures margin_deg] - 36.90) < 0.5 && abs([dict get $figures unity_hz]/27.714e6 - 1) < 0.01
    } $figures
}
set status [catch {
    loop::run $work [file join $cases empty_header.spice] [file join $cases no_such_cells.spice] \
        [file join $cases known_bench.sp] amp xamp y {ro:2}
} message]
check "missing netlist refused" {$status == 1 && [string match "*no file*" $message]} $message

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
