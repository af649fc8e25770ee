# Two filtered mirrors and a pfet mirror

source [file join [file dirname [info script]] example.params]

port IREF in
port ISOURCE out
port ISINK out
port VDD inout
port VSS inout

instance X1 demo_mirror {IREF IREF IOUT MIRROR VSS VSS}
instance X2 demo_mirror {IREF IREF IOUT ISINK VSS VSS}
device M1 sky130_fd_pr/pfet_01v8 {D MIRROR G MIRROR S VDD B VDD} [list L $pmos_length W $pmos_width nf 1]
device M2 sky130_fd_pr/pfet_01v8 {D ISOURCE G MIRROR S VDD B VDD} [list L $pmos_length W $pmos_width nf 2]
