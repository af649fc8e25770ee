* Netlist reader case: biquad_lp flat as an extraction writes it, R1 5 units, R2 4, C3 4, C4 3
.subckt biquad_lp VIN VOUT VCM VDD VSS
X7 r2_mid2 a_n480_1200# VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X3 a_n80_400# VIN VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X12 b VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X0 a_n80_400# a_n80_800# VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X9 a__1 r2_mid1 VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X15 a VOUT sky130_fd_pr__cap_mim_m3_1 w = 35.2 l = 35.2
X1 a_n80_1200# a_n80_800# VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X8 b__3 a_n480_1200# VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X13 VSS b sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X2 a_n80_1200# a_n80_1600# VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X10 r2_mid1 r2_mid2 VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X4 a_n80_1600# a VSS
+ sky130_fd_pr__res_high_po_1p41 l=7.6
X11 b VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X14 b__1 VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X16 VOUT a sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X17 a VOUT sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
X18 VOUT z sky130_fd_pr__cap_mim_m3_1 w=16 l=16
X19 VOUT xtia_r5_1 VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X20 xtia_r5_1 xtia_r5_2 VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X21 xtia_r5_2 z VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X22 xvdba_xgm_a xvdba_xgm_g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
X23 sp sn sky130_fd_pr__cap_mim_m3_1 w=46.9 l=46.9
X24 VIN xls_ng xls_nls VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6
X25 VCM xref_rr1 VSS sky130_fd_pr__res_high_po_1p41 l=7.6
X26 xref_rr1 vn VSS sky130_fd_pr__res_high_po_1p41 l=7.6
R0 a a__1 1.5
R1 b b__1 0.8
R2 b b__3 1.1
C0 a VSS 12.5f
C1 a_n80_800# VSS 0.9f
C2 b VSS 14.1f
.ends
