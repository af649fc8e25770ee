# VDBA block: transconductor and its constant-gm reference

source [file join [file dirname [info script]] vdba.params]

port VP in
port VN in
port Z out
port BN out
port BP out
port SP inout
port SN inout
port VDD inout
port VSS inout

instance XREF cgm_ref {BN BN BP BP VDD VDD VSS VSS}
instance XGM vdba_gm {VP VP VN VN Z Z BN BN SP SP SN SN VDD VDD VSS VSS}
