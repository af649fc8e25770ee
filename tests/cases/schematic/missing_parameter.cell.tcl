# Mirror sized by a variable that the params file lacks

source [file join [file dirname [info script]] .. .. .. xschem example.params]

port IREF in
port VSS inout

device M1 sky130_fd_pr/nfet_01v8 {D IREF G IREF S VSS B VSS} [list L $nmos_length W $cascode_width nf 1]
