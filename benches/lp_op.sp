* Operating-point bench of the low-pass block

* supply, common mode and input at VCM
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vin in 0 {vdd/2}

* device under test and the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
let vout_v = v(out)
echo "idd_ua = $&idd_ua"
echo "vout_v = $&vout_v"
.endc
.end
