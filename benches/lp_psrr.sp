* Supply rejection bench of the low-pass block

* supply, common mode and input at VCM
vdd vdd 0 dc {vdd} ac 0
vcm cm 0 {vdd/2}
vin in 0 dc {vdd/2} ac 1

* device under test and the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

.control
set num_threads=1

* gain from VIN at 100 kHz
ac lin 1 100e3 100e3
let from_input = mag(v(out))

* gain from VDD at 100 kHz, VCM held
alter vin acmag=0
alter vdd acmag=1
ac lin 1 100e3 100e3
let from_supply = mag(v(out))
let psrr_db = 20*log10(ac1.from_input/from_supply)
echo "psrr_db = $&psrr_db"
.endc
.end
