* Stand-in vdba of the tail-filter test: R 10k from BN to bt, C 1.32629u on bt

.subckt vdba VP VN Z BN BP SP SN VDD VSS
RBP BP VSS 10k
RUP VDD BN 20k
RDOWN BN VSS 10k
XGM BN VSS stand_in_gm
.ends

.subckt stand_in_gm BN VSS
RF BN bt 10k
CF bt VSS 1.32629u
XCF VSS BN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
XMK VSS BN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
.ends
