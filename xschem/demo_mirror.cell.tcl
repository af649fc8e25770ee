# Filtered nfet mirror

source [file join [file dirname [info script]] example.params]

port IREF in
port IOUT out
port VSS inout

device M1 sky130_fd_pr/nfet_01v8 {D IREF G GATE S VSS B VSS} [list L $nmos_length W $nmos_width nf 1]
device M2 sky130_fd_pr/nfet_01v8 {D IOUT G GATE S VSS B VSS} [list L $nmos_length W $nmos_width nf 1]
device R1 sky130_fd_pr/res_high_po_0p69 {P IREF M GATE B VSS} [list L $filter_length]
device C1 sky130_fd_pr/cap_mim_m3_1 {c0 GATE c1 VSS} [list W $filter_cap_width L $filter_cap_length]
