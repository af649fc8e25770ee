# Device of a kit that is not installed

source [file join [file dirname [info script]] .. .. .. xschem example.params]

port IREF in
port VSS inout

device M1 nokit/nfet_01v8 {D IREF G IREF S VSS B VSS} [list L $nmos_length W $nmos_width nf 1]
