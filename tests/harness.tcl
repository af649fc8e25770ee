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
    return [illquad_at $::root $arguments]
}

# run the bin/illquad of a copy of the project, giving status, stdout and stderr
proc illquad_at {folder arguments} {
    set output_file [file join $::work stdout.txt]
    set error_file [file join $::work stderr.txt]
    set status [catch {exec tclsh [file join $folder bin illquad] {*}$arguments > $output_file 2> $error_file} problem options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    } elseif {$status} {
        set status -1
    }
    return [list $status [string trim [read_text $output_file]] [string trim [read_text $error_file]]]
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
