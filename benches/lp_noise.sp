* Noise bench of the low-pass block

* supply, common mode and input at VCM
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1

* device under test and the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

.control
set num_threads=1

* read the passband gain at 1 kHz
ac lin 1 1e3 1e3
let gain = mag(v(out))

* integrate the output noise from 1 kHz to 10 MHz
noise v(out) vin dec 20 1e3 10e6
let noise_uvrms = onoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"

* compare 0.4 Vpp at VIN, times the passband gain, in rms with the noise
let signal_vrms = 0.2/sqrt(2)*ac1.gain
let dr_db = 20*log10(signal_vrms/(noise_uvrms*1e-6))
echo "dr_db = $&dr_db"
.endc
.end
