.subckt vdba_gm VP VN Z BN SP SN VDD VSS
XMF VDD a g VSS sky130_fd_pr__nfet_01v8 l=0.5 w=20
XMFS g BN VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=16
XMP1 a g m1 m1 sky130_fd_pr__pfet_01v8 l=0.5 w=160
.ends
.subckt other g
XMF g g g g sky130_fd_pr__nfet_01v8 l=1 w=1
.ends
