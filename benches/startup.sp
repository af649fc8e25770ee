* Power-up bench of the vdba block

* supply ramp from 0 V, inputs and z following it
vdd vdd 0 pwl(0 0 20u {vdd})
bcm cm 0 v=v(vdd)/2
bp p 0 v=v(vdd)/2+0.3*v(vdd)/{vdd}
bn n 0 v=v(vdd)/2+0.3*v(vdd)/{vdd}

* device under test, z held at VCM
xdut p n z bn bp sp sn vdd 0 vdba
vz z cm 0

.control
set num_threads=1

* every node starts at 0 V
tran 0.1u 100u uic
meas tran idd_settled avg i(vdd) from=90u to=100u
meas tran bn_settled avg v(bn) from=90u to=100u
let idd_ua = -idd_settled*1e6
let bn_v = bn_settled
echo "idd_ua = $&idd_ua"
echo "bn_v = $&bn_v"
.endc
.end
