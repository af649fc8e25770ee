# Folded-cascode transconductor of the VDBA

source [file join [file dirname [info script]] vdba.params]

port VP in
port VN in
port Z out
port BN in
port SP inout
port SN inout
port VDD inout
port VSS inout

# series chain of unit resistor segments
proc chain {name from to units} {
    global res_length
    set nodes [list $from]
    for {set i 1} {$i < $units} {incr i} {lappend nodes [string tolower $name]$i}
    lappend nodes $to
    for {set i 0} {$i < $units} {incr i} {
        device $name[expr {$i + 1}] sky130_fd_pr/res_high_po_0p69 \
            [list P [lindex $nodes $i] M [lindex $nodes [expr {$i + 1}]] B VSS] [list L $res_length]
    }
}

# top-source bias
device MB1 sky130_fd_pr/nfet_01v8 {D pt G BN S VSS B VSS} [list L $sink_length W $top_bias_sink_width nf 1]
chain RTB VDD at $top_bias_units
device MPT sky130_fd_pr/pfet_01v8 {D pt G pt S at B VDD} [list L $top_bias_length W $top_bias_width nf 1]

# input pair, cross-quad with dummies
device M1A sky130_fd_pr/nfet_01v8 {D f1 G VP S SP B VSS} [list L $pair_length W $pair_width nf $pair_fingers]
device M1B sky130_fd_pr/nfet_01v8 {D f1 G VP S SP B VSS} [list L $pair_length W $pair_width nf $pair_fingers]
device M2A sky130_fd_pr/nfet_01v8 {D f2 G VN S SN B VSS} [list L $pair_length W $pair_width nf $pair_fingers]
device M2B sky130_fd_pr/nfet_01v8 {D f2 G VN S SN B VSS} [list L $pair_length W $pair_width nf $pair_fingers]
foreach dummy {MD1 MD2 MD3 MD4} {
    device $dummy sky130_fd_pr/nfet_01v8 {D VSS G VSS S VSS B VSS} [list L $pair_length W $pair_width nf $pair_fingers]
}

# degeneration and sinks
chain RD SP SN $degeneration_units
device MK1 sky130_fd_pr/nfet_01v8 {D SP G BN S VSS B VSS} [list L $sink_length W $sink_width nf $sink_fingers]
device MK2 sky130_fd_pr/nfet_01v8 {D SN G BN S VSS B VSS} [list L $sink_length W $sink_width nf $sink_fingers]

# degenerated top sources
chain RTP VDD a1 $top_units
chain RTN VDD a2 $top_units
device MT1 sky130_fd_pr/pfet_01v8 {D f1 G pt S a1 B VDD} [list L $top_length W $top_width nf $top_fingers]
device MT2 sky130_fd_pr/pfet_01v8 {D f2 G pt S a2 B VDD} [list L $top_length W $top_width nf $top_fingers]

# cascodes, gates on VSS because their own Vsg holds the fold nodes near 1.2 V
device MC1 sky130_fd_pr/pfet_01v8 {D Z G VSS S f1 B VDD} [list L $cascode_length W $cascode_width nf $cascode_fingers]
device MC2 sky130_fd_pr/pfet_01v8 {D c2 G VSS S f2 B VDD} [list L $cascode_length W $cascode_width nf $cascode_fingers]

# degenerated nfet mirror into z
device MM1 sky130_fd_pr/nfet_01v8 {D c2 G c2 S b1 B VSS} [list L $mirror_length W $mirror_width nf $mirror_fingers]
device MM2 sky130_fd_pr/nfet_01v8 {D Z G c2 S b2 B VSS} [list L $mirror_length W $mirror_width nf $mirror_fingers]
chain RMP b1 VSS $mirror_units
chain RMN b2 VSS $mirror_units
