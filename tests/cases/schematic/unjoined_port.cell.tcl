# Mirror with a port that no pin reaches

source [file join [file dirname [info script]] .. .. .. xschem example.params]

port IREF in
port IOUT out
port VSS inout

device M1 sky130_fd_pr/nfet_01v8 {D IREF G IREF S VSS B VSS} [list L $nmos_length W $nmos_width nf 1]
