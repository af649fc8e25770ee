# Constant-gm reference

source [file join [file dirname [info script]] vdba.params]

port BN out
port BP out
port VDD inout
port VSS inout

# beta multiplier
device MR1 sky130_fd_pr/nfet_01v8 {D nr G nr S VSS B VSS} [list L $ref_unit_length W $ref_unit_width nf 1]
device MR2 sky130_fd_pr/nfet_01v8 {D BP G nr S sr B VSS} [list L $ref_unit_length W $ref_ratio_width nf 1]
device MP1 sky130_fd_pr/pfet_01v8 {D BP G BP S VDD B VDD} [list L $ref_pfet_length W $ref_pfet_width nf 1]
device MP2 sky130_fd_pr/pfet_01v8 {D nr G BP S VDD B VDD} [list L $ref_pfet_length W $ref_pfet_width nf 1]

# R_B as unit segments
set nodes [list sr]
for {set i 1} {$i < $ref_resistor_units} {incr i} {lappend nodes rb$i}
lappend nodes VSS
for {set i 0} {$i < $ref_resistor_units} {incr i} {
    device RB[expr {$i + 1}] sky130_fd_pr/res_high_po_1p41 \
        [list P [lindex $nodes $i] M [lindex $nodes [expr {$i + 1}]] B VSS] [list L $res_length]
}

# nfet bias line for the sinks
device MP3 sky130_fd_pr/pfet_01v8 {D BN G BP S VDD B VDD} [list L $ref_pfet_length W $ref_pfet_width nf 1]
device MN3 sky130_fd_pr/nfet_01v8 {D BN G BN S VSS B VSS} [list L $bias_diode_length W $bias_diode_width nf 1]

# start-up: a diode from BP to nr conducts only while the reference is off
device MS1 sky130_fd_pr/nfet_01v8 {D BP G BP S nr B VSS} [list L $start_diode_length W $start_diode_width nf 1]

# bias line decoupling
device CN sky130_fd_pr/nfet_01v8 {D VSS G BN S VSS B VSS} [list L $decap_length W $decap_width nf 1]
device CP sky130_fd_pr/pfet_01v8 {D VDD G BP S VDD B VDD} [list L $decap_length W $decap_width nf 1]
