# Low-pass biquad

source [file join [file dirname [info script]] vdba.params]
source [file join [file dirname [info script]] biquad_lp.params]

port VIN in
port VOUT out
port VCM in
port VDD inout
port VSS inout

source [file join [file dirname [info script]] unit_chain.tcl]

# Place a capacitor as parallel units
proc units {name top bottom count side} {
    for {set i 1} {$i <= $count} {incr i} {
        device $name$i sky130_fd_pr/cap_mim_m3_1 [list c0 $top c1 $bottom] [list W $side L $side MF 1]
    }
}

# VDBA: VP on node b, VN on the filtered replica, z held at VCM by the TIA
instance XDUT vdba {VP b VN vn Z z BN bn BP bp SP sp SN sn VDD VDD VSS VSS}
instance XTIA tia {VCM VCM Z z W VOUT BN bn BP bp VDD VDD VSS VSS}

# Level shift into node a and the n-input reference
instance XLS level_shift {VIN VIN A a VCM VCM PG pg VDD VDD VSS VSS BP bp}
instance XREP vn_ref {VCM VCM PG pg VN vn VDD VDD VSS VSS}

# Filter: R1 from VIN to a, R2 from a to b, C3 from b to VSS, C4 from VOUT to a
chain R1_ VIN a $r1_units
chain R2_ a b $r2_units
units C3_ b VSS $cap_units $cap_side
units C4_ VOUT a $cap_units $cap_side

# Lead across the degeneration, for the lag of Gm and the TIA at f0
device CL sky130_fd_pr/cap_mim_m3_1 {c0 sp c1 sn} [list W $lead_side L $lead_side MF 1]
