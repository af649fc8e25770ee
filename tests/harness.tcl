# Test counters and check

set passed 0
set failed 0

# count one case and print its line
proc check {name condition detail} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {incr passed; puts "ok   $name"} else {incr failed; puts "FAIL $name: $detail"}
}
