# Level shift of the low-pass filter

source [file join [file dirname [info script]] vdba.params]
source [file join [file dirname [info script]] level_shift.params]

port VIN inout
port A out
port VCM in
port PG out
port VDD inout
port VSS inout
port BP in

source [file join [file dirname [info script]] unit_chain.tcl]

# Divide VCM down to V_X
#
# The divider draws from VCM the current that vn_ref returns to it, so the VCM
# pin carries no DC current.
chain RDT VCM vx $divider_top_units
chain RDB vx VSS $divider_bottom_units

# Force V_X across R_X with a pfet pair, whose inputs sit near 0.3 V
#
# The pair's bodies are on its tail, which keeps the tail about 60 mV lower
# and leaves the tail device 0.32 V at ss -40 C and 1.71 V.
device MT sky130_fd_pr/pfet_01v8 {D tail G BP S VDD B VDD} [list L $amp_tail_length W $amp_tail_width nf 1]
device M1 sky130_fd_pr/pfet_01v8 {D d1 G sx S tail B tail} [list L $amp_pair_length W $amp_pair_width nf 1]
device M2 sky130_fd_pr/pfet_01v8 {D pgu G vx S tail B tail} [list L $amp_pair_length W $amp_pair_width nf 1]
device M3 sky130_fd_pr/nfet_01v8 {D d1 G d1 S VSS B VSS} [list L $amp_load_length W $amp_load_width nf 1]
device M4 sky130_fd_pr/nfet_01v8 {D pgu G d1 S VSS B VSS} [list L $amp_load_length W $amp_load_width nf 1]
device CC sky130_fd_pr/pfet_01v8 {D VDD G pgu S VDD B VDD} [list L $amp_compensation_length W $amp_compensation_width nf 1]

# Generator branch: pfet, nfet diode of the sink's gate line, R_X
#
# The generator needs no start-up. With no current in the branch, sx sits at
# VSS below V_X, and the amplifier, biased from BP, pulls the pfet's gate down.
device MP sky130_fd_pr/pfet_01v8 {D ng G pgu S sp B VDD} [list L $pfet_length W $pfet_finger_width nf 1]
chain RP VDD sp $generator_degeneration_units
device MN sky130_fd_pr/nfet_01v8 {D ng G ng S sx B VSS} [list L $nfet_length W $nfet_finger_width nf 1]
chain RX sx VSS $rx_units

# Filter the gate line
chain RF pgu PG $gate_filter_units
device CF sky130_fd_pr/pfet_01v8 {D VDD G PG S VDD B VDD} \
    [list L $gate_cap_length W [expr {$gate_cap_width * $gate_cap_fingers}] nf $gate_cap_fingers]

# Source into node A
device MS sky130_fd_pr/pfet_01v8 {D A G PG S ss B VDD} \
    [list L $pfet_length W [expr {$pfet_finger_width * $source_fingers}] nf $source_fingers]
chain RS VDD ss $source_degeneration_units

# Sink at VIN
device MK sky130_fd_pr/nfet_01v8 {D VIN G ng S sk B VSS} \
    [list L $nfet_length W [expr {$nfet_finger_width * $sink_fingers}] nf $sink_fingers]
chain RK sk VSS $sink_degeneration_units
