# Transconductor of the VDBA

source [file join [file dirname [info script]] vdba.params]

port VP in
port VN in
port Z out
port BN in
port SP inout
port SN inout
port VDD inout
port VSS inout

source [file join [file dirname [info script]] unit_chain.tcl]

# Place the input pair as a cross-quad with dummies
#
# VP drives the devices whose drains are z, VN those whose drains feed the mirror.
device M1A sky130_fd_pr/nfet_01v8 {D Z G VP S SP B t} [list L $pair_length W $pair_width nf $pair_fingers]
device M1B sky130_fd_pr/nfet_01v8 {D Z G VP S SP B t} [list L $pair_length W $pair_width nf $pair_fingers]
device M2A sky130_fd_pr/nfet_01v8 {D a G VN S SN B t} [list L $pair_length W $pair_width nf $pair_fingers]
device M2B sky130_fd_pr/nfet_01v8 {D a G VN S SN B t} [list L $pair_length W $pair_width nf $pair_fingers]
foreach dummy {MD1 MD2 MD3 MD4} {
    device $dummy sky130_fd_pr/nfet_01v8 {D t G t S t B t} [list L $pair_length W $pair_width nf $pair_fingers]
}

# Join both degeneration halves at one tail
#
# The tail's noise current divides equally into both sides, so it stays common mode.
chain RDP SP t $degeneration_half_units
chain RDN SN t $degeneration_half_units
device MK sky130_fd_pr/nfet_01v8 {D t G bt S VSS B VSS} [list L $sink_length W $tail_width nf $tail_fingers]

# Filter the tail's gate from the reference's noise
chain RF BN bt $tail_filter_units
device CF sky130_fd_pr/nfet_01v8 {D VSS G bt S VSS B VSS} [list L $tail_cap_length W $tail_cap_width nf $tail_cap_fingers]

# Mirror side n into z through degenerated pfets, each body on its own source
device MP1 sky130_fd_pr/pfet_01v8 {D a G g S m1 B m1} [list L $mirror_length W $mirror_width nf $mirror_fingers]
device MP2 sky130_fd_pr/pfet_01v8 {D Z G g S m2 B m2} [list L $mirror_length W $mirror_width nf $mirror_fingers]
chain RMP VDD m1 $mirror_units
chain RMN VDD m2 $mirror_units

# Hold node a one nfet Vgs above the mirror gates with a follower
device MF sky130_fd_pr/nfet_01v8 {D VDD G a S g B VSS} [list L $follower_length W $follower_width nf $follower_fingers]
device MFS sky130_fd_pr/nfet_01v8 {D g G BN S VSS B VSS} [list L $sink_length W $follower_sink_width nf 1]

# Split the poles of the mirror loop with a capacitor across the follower
device CC sky130_fd_pr/cap_mim_m3_1 {c0 a c1 g} [list W $compensation_width L $compensation_length MF 1]
