* Simulation case: kit passives around controlled sources, R1 5 units, R2 4, C3 4, C4 3
* K is 100 uS times six res_high_po units and an nfet in triode, so it moves with the corner.
.subckt biquad_lp VIN VOUT VCM VDD VSS
XR1_1 VIN r1_1 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_2 r1_1 r1_2 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_3 r1_2 r1_3 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_4 r1_3 r1_4 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_5 r1_4 a VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_1 a r2_1 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_2 r2_1 r2_2 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_3 r2_2 r2_3 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_4 r2_3 b VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XC3_1 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC3_2 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC3_3 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC3_4 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4_1 VOUT a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4_2 VOUT a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4_3 VOUT a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
gsense VSS k b VCM 100u
XK_1 k k_1 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XK_2 k_1 k_2 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XK_3 k_2 k_3 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XK_4 k_3 k_4 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XK_5 k_4 k_5 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XK_6 k_5 m VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XMK m VDD VCM VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1
ebuffer VOUT VCM k VCM 1
.ends
