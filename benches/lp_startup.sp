* Power-up bench of the low-pass block

* run length, several time constants of the slowest bias filter
.param tstop=5m
.csparam tstop={tstop}

* supply ramp from 0 V, VCM and VIN following it
vdd vdd 0 pwl(0 0 20u {vdd})
bcm cm 0 v=v(vdd)/2
bin in 0 v=v(vdd)/2

* device under test and the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

.control
set num_threads=1

* every node starts at 0 V; read the last tenth of the run
let tstep = tstop/5000
let tsettled = 0.9*tstop
tran $&tstep $&tstop uic
meas tran idd_settled avg i(vdd) from=$&tsettled to=$&tstop
meas tran vcore_settled avg v(xdut.b) from=$&tsettled to=$&tstop
meas tran vout_settled avg v(out) from=$&tsettled to=$&tstop
let idd_ua = -idd_settled*1e6
let vcore_v = vcore_settled
let vout_v = vout_settled
echo "idd_ua = $&idd_ua"
echo "vcore_v = $&vcore_v"
echo "vout_v = $&vout_v"
.endc
.end
