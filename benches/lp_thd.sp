* THD bench of the low-pass block

* supply, common mode and 0.4 Vpp at 100 kHz about VCM
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
vin in 0 dc {vdd/2} sin({vdd/2} 0.2 100k)

* device under test and the sampling load
xdut in out cm vdd 0 biquad_lp
cload out 0 2p

.control
set num_threads=1

* run thirteen periods and keep the last ten
tran 50n 130u 30u
linearize v(out)
wrdata lp_thd.txt v(out)
.endc
.end
