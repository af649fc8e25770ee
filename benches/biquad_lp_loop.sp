* Loop environment of the low-pass filter's TIA

* supply, common mode and the input at VCM
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vin in 0 {vdd/2}

* the filter with its 2 pF load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p
.end
