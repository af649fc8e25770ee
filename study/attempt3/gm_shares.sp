* Noise shares of the vdba transconductor at 1 MHz

* supply, common mode and core level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
.param vcore={vdd/2+0.3}

* inputs, VP carrying the AC and THD stimulus
vp p 0 dc {vcore} ac 1 sin({vcore} 0.2 100k)
vn n 0 {vcore}

* device under test, z held at VCM
xdut p n z bn bp sp sn vdd 0 vdba
vz z cm 0
hz zout 0 vz 1

* design R5 at this corner, 0.1 V across it
vr5 r5p cm 0.1
xr5 r5p cm 0 vdba_r5

.control
set num_threads=1

* spot noise at 1 MHz with each device's contribution
op
noise v(zout) vp lin 1 1e6 1e6 1
setplot noise1
print all > gm_shares.txt
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
.endc
.end
