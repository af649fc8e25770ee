# Transimpedance stage of the low-pass filter

source [file join [file dirname [info script]] vdba.params]
source [file join [file dirname [info script]] tia.params]

port VCM in
port Z inout
port W out
port BN in
port BP in
port VDD inout
port VSS inout

source [file join [file dirname [info script]] unit_chain.tcl]

# Copy the vdba's bias diode into the tail
device MT sky130_fd_pr/nfet_01v8 {D t G BN S VSS B VSS} [list L $tail_length W $tail_width nf $tail_fingers]

# Place the input pair, Z on the mirror's diode side
device M1 sky130_fd_pr/nfet_01v8 {D a G Z S t B VSS} [list L $pair_length W $pair_width nf $pair_fingers]
device M2 sky130_fd_pr/nfet_01v8 {D g G VCM S t B VSS} [list L $pair_length W $pair_width nf $pair_fingers]

# Load the pair with a degenerated pfet mirror, each body on its own source
device MP1 sky130_fd_pr/pfet_01v8 {D a G a S m1 B m1} [list L $load_length W $load_width nf $load_fingers]
device MP2 sky130_fd_pr/pfet_01v8 {D g G a S m2 B m2} [list L $load_length W $load_width nf $load_fingers]
chain RLA VDD m1 $load_units
chain RLB VDD m2 $load_units

# Drive the output pfet's gate from g through the nfet half of a floating class AB pair
#
# A pfet control device would need its gate below VSS at ss -40 C, so only
# the nfet half is drawn. Its current stays near 0.2 uA, because it steps
# the first stage's current when the output pfet turns off.
device MAB sky130_fd_pr/nfet_01v8 {D gp G vb S g B VSS} [list L $control_length W [expr {$control_width*$control_fingers}] nf $control_fingers]
device MCP sky130_fd_pr/pfet_01v8 {D gp G BP S VDD B VDD} [list L $control_source_length W $control_source_width nf 1]
device MCN sky130_fd_pr/nfet_01v8 {D g G BN S VSS B VSS} [list L $control_sink_length W $control_sink_width nf 1]

# Set the quiescent current with a replica of the output nfet and the control device
device MSP sky130_fd_pr/pfet_01v8 {D vb G BP S VDD B VDD} [list L $stack_source_length W $stack_source_width nf 1]
device MSU sky130_fd_pr/nfet_01v8 {D vb G vb S r B VSS} [list L $control_length W [expr {$control_width*$stack_upper_fingers}] nf $stack_upper_fingers]
device MSL sky130_fd_pr/nfet_01v8 {D r G r S VSS B VSS} [list L $out_n_length W $stack_lower_width nf 1]

# Drive W from both output devices
device MN sky130_fd_pr/nfet_01v8 {D W G g S VSS B VSS} [list L $out_n_length W $out_n_width nf $out_n_fingers]
device MP sky130_fd_pr/pfet_01v8 {D W G gp S VDD B VDD} [list L $out_p_length W $out_p_width nf $out_p_fingers]

# Compensate: Miller capacitor with its zero resistor, and the output pfet's gate held to VDD
device CC sky130_fd_pr/cap_mim_m3_1 {c0 cn c1 W} [list W $miller_side L $miller_side MF 1]
chain RZ g cn $zero_units
device CG sky130_fd_pr/cap_mim_m3_1 {c0 gp c1 VDD} [list W $gate_cap_side L $gate_cap_side MF 1]

# Feed W back to Z through R5 and its capacitor
chain R5 W Z $r5_units
device CF sky130_fd_pr/cap_mim_m3_1 {c0 Z c1 W} [list W $feedback_side L $feedback_side MF 1]
