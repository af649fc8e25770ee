* Power-up bench of the low-pass block's V/R generator

* supply ramp from 0 V, VCM and VIN following it at vdd/2
vdd vdd 0 pwl(0 0 20u {vdd})
bcm cm 0 v=v(vdd)/2
bin in 0 v=v(vdd)/2

* device under test with the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

.control
set num_threads=1

* every node starts at 0 V
*
* The generator's amplifier slews the gate-line filter (about 35 pF behind 100
* resistor units) down from VDD, and node b comes within 1 mV of its final level
* 83 us to 157 us after the ramp starts, so the run is three times the longest.
tran 0.1u 500u uic
meas tran vb_settled avg v(xdut.b) from=450u to=500u
meas tran vcm_settled avg v(cm) from=450u to=500u
let vls_v = vb_settled-vcm_settled
echo "vls_v = $&vls_v"
.endc
.end
