# Own cell multiplied by m= instead of repeated

source [file join [file dirname [info script]] .. .. .. xschem example.params]

port IREF in
port IOUT out
port VSS inout

instance X1 demo_mirror {IREF IREF IOUT IOUT VSS VSS} {m 2}
