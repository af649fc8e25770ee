# Script cases and their counters

set passed 0
set failed 0

# a case passes unless its script raises an error; what it returns is printed
proc check {name script} {
    if {[catch {uplevel #0 $script} result] == 1} {
        incr ::failed
        puts "FAIL $name: $result"
    } else {
        incr ::passed
        puts "ok   $name$result"
    }
}

# a case that must raise an error whose message matches pattern
proc refused {name pattern script} {
    if {[catch {uplevel #0 $script} problem] != 1} {
        incr ::failed
        puts "FAIL $name: accepted, giving '$problem'"
    } elseif {![regexp -- $pattern $problem]} {
        incr ::failed
        puts "FAIL $name: refused for another reason: $problem"
    } else {
        incr ::passed
        puts "ok   $name (refused: [lindex [split $problem \n] 0])"
    }
}
