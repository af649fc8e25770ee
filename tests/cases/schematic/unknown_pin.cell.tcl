# Mirror with a pin its symbol lacks

source [file join [file dirname [info script]] .. .. .. xschem example.params]

port IREF in
port VSS inout

device M1 sky130_fd_pr/nfet_01v8 {D IREF G IREF S VSS B VSS Q VSS} [list L $nmos_length W $nmos_width nf 1]
