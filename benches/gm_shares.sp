* Noise shares of the vdba transconductor at 1 MHz

* supply, common mode and core level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
.param vcore={vdd/2+0.3}

* drive VP with the AC stimulus
vp p 0 dc {vcore} ac 1
vn n 0 {vcore}

* hold z at VCM
xdut p n z bn bp sp sn vdd 0 vdba
vz z cm 0
hz zout 0 vz 1

.control
* keep one thread a run, since signoff runs the corners side by side
set num_threads=1
set nfet = ".msky130_fd_pr__nfet_01v8"
set pfet = ".msky130_fd_pr__pfet_01v8"
set gm = "[gm]"
set gmbs = "[gmbs]"
set id = "[id]"

* print what the noise model needs: side currents, drops and device gm
op
let id_side_ua = (@m.xdut.xgm.xm1a$nfet$id + @m.xdut.xgm.xm1b$nfet$id)*1e6
let gm_side_us = (@m.xdut.xgm.xm1a$nfet$gm + @m.xdut.xgm.xm1b$nfet$gm)*1e6
let gmbs_side_us = (@m.xdut.xgm.xm1a$nfet$gmbs + @m.xdut.xgm.xm1b$nfet$gmbs)*1e6
let degeneration_drop_v = v(sp) - v(xdut.xgm.t)
let id_mirror_ua = abs(@m.xdut.xgm.xmp2$pfet$id)*1e6
let gm_mirror_us = @m.xdut.xgm.xmp2$pfet$gm*1e6
let mirror_drop_v = v(vdd) - v(xdut.xgm.m2)
let pair_vgs_v = v(p) - v(sp)
let pair_vds_v = v(z) - v(sp)
let pair_vbs_v = v(xdut.xgm.t) - v(sp)
echo "id_side_ua = $&id_side_ua"
echo "gm_side_us = $&gm_side_us"
echo "gmbs_side_us = $&gmbs_side_us"
echo "degeneration_drop_v = $&degeneration_drop_v"
echo "id_mirror_ua = $&id_mirror_ua"
echo "gm_mirror_us = $&gm_mirror_us"
echo "mirror_drop_v = $&mirror_drop_v"
echo "pair_vgs_v = $&pair_vgs_v"
echo "pair_vds_v = $&pair_vds_v"
echo "pair_vbs_v = $&pair_vbs_v"

* read Gm at 1 kHz
ac lin 1 1e3 1e3
let gm_us = real(-i(vz))*1e6
echo "gm_us = $&gm_us"

* take each device's contribution at 1 MHz
noise v(zout) vp lin 1 1e6 1e6 1
setplot noise1
print all > gm_shares.txt
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
.endc
.end
