* Netlist reader case: C4 to the output net named w, one unit each
.subckt biquad_lp VIN VOUT VCM VDD VSS
XR1 VIN a VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2 a b VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XC3 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4 w a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XTIA VCM z w bn bp VDD VSS tia
.ends
