* Loop environment of the vdba mirror

* supply, common mode and core level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
.param vcore={vdd/2+0.3}
vp p 0 {vcore}
vn n 0 {vcore}

* hold z at VCM
xdut p n z bn bp sp sn vdd 0 vdba
vz z cm 0
.end
