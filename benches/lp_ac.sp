* AC bench of the low-pass block

* supply, common mode and input at VCM
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1

* device under test and the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

.control
set num_threads=1

* sweep VOUT/VIN from 1 kHz to 100 MHz
ac dec 100 1e3 100e6
let h_re = real(v(out))
let h_im = imag(v(out))
wrdata lp_ac.txt h_re h_im
.endc
.end
