# Test counters and check

set passed 0
set failed 0

# count one case and print its line
proc check {name condition detail} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {incr passed; puts "ok   $name"} else {incr failed; puts "FAIL $name: $detail"}
}

# run bin/illquad in the test's folder, giving status, stdout and stderr
proc illquad {arguments} {
    set output_file [file join $::work stdout.txt]
    set error_file [file join $::work stderr.txt]
    set status [catch {exec tclsh [file join $::root bin illquad] {*}$arguments > $output_file 2> $error_file} problem options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    } elseif {$status} {
        set status -1
    }
    set texts {}
    foreach path [list $output_file $error_file] {
        set channel [open $path]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts]
}

# text of a file
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# text of a file of the test's cases folder
proc read_case {name} {
    return [read_text [file join $::cases $name]]
}
