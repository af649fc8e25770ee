* Supply and noise shares of the low-pass block

* supply, common mode and input at VCM
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1

* device under test and the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

* copy of the top level of biquad_lp with one supply for each part
*
* The copy repeats the instances and passives of netlist/biquad_lp.spice. The
* post script fails when its parts' supplies add up to more than 0.1 % away
* from the block's own, so a copy that no longer matches the netlist is seen.
vdd_vdba vdd_vdba 0 {vdd}
vdd_tia vdd_tia 0 {vdd}
vdd_level_shift vdd_level_shift 0 {vdd}
vdd_vn_ref vdd_vn_ref 0 {vdd}
xparts in parts_out cm vdd_vdba vdd_tia vdd_level_shift vdd_vn_ref 0 biquad_lp_parts
cload_parts parts_out 0 2p

.subckt biquad_lp_parts VIN VOUT VCM VDD_VDBA VDD_TIA VDD_LEVEL_SHIFT VDD_VN_REF VSS
XDUT b vn z bn bp sp sn VDD_VDBA VSS vdba
XTIA VCM z VOUT bn bp VDD_TIA VSS tia
XLS VIN a VCM pg VDD_LEVEL_SHIFT VSS bp level_shift
XREP VCM pg vn VDD_VN_REF VSS vn_ref
XR1_1 r1_1 VIN VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_2 r1_2 r1_1 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_3 r1_3 r1_2 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_4 r1_4 r1_3 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR1_5 a r1_4 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_1 r2_1 a VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_2 r2_2 r2_1 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_3 r2_3 r2_2 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_4 r2_4 r2_3 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XR2_5 b r2_4 VSS sky130_fd_pr__res_high_po_1p41 L=7.6 mult=1 m=1
XC3_1 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC3_2 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC3_3 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC3_4 b VSS sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4_1 VOUT a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4_2 VOUT a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4_3 VOUT a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XC4_4 VOUT a sky130_fd_pr__cap_mim_m3_1 W=35.2 L=35.2 MF=1 m=1
XCL sp sn sky130_fd_pr__cap_mim_m3_1 W=46.9 L=46.9 MF=1 m=1
.ends

.control
set num_threads=1

* write the block's supply and each part's
op
let idd_ua = -i(vdd)*1e6
let idd_vdba_ua = -i(vdd_vdba)*1e6
let idd_tia_ua = -i(vdd_tia)*1e6
let idd_level_shift_ua = -i(vdd_level_shift)*1e6
let idd_vn_ref_ua = -i(vdd_vn_ref)*1e6
print idd_ua idd_vdba_ua idd_tia_ua idd_level_shift_ua idd_vn_ref_ua > lp_shares_supply.txt

* write each device's output noise from 1 kHz to 10 MHz
noise v(out) vin dec 20 1e3 10e6 1
setplot noise2
print all > lp_shares_noise.txt
.endc
.end
