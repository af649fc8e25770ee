# n-input reference of the low-pass filter

source [file join [file dirname [info script]] vdba.params]
source [file join [file dirname [info script]] level_shift.params]

port VCM in
port PG in
port VN out
port VDD inout
port VSS inout

source [file join [file dirname [info script]] unit_chain.tcl]

# Copy I_LS through a scaled R1 from VCM
device MR sky130_fd_pr/pfet_01v8 {D rep G PG S sr B VDD} \
    [list L $pfet_length W [expr {$pfet_finger_width * $replica_fingers}] nf $replica_fingers]
chain RD VDD sr $replica_degeneration_units
chain RR rep VCM $replica_units

# Filter the replica into VN
#
# RR is most of the filter's resistance, which puts the corner near 30 kHz. A
# lower corner passes more of the gate line's noise, which node b and the
# replica carry alike and which cancels at the pair only below the corner.
chain RF rep VN $vn_filter_units
device CN sky130_fd_pr/nfet_01v8 {D VSS G VN S VSS B VSS} \
    [list L $vn_cap_length W [expr {$vn_cap_width * $vn_cap_fingers}] nf $vn_cap_fingers]
