* Transconductor of known polynomial distortion

.param amplitude=0.2 gain=100u square=0 cube=0.5

* 100 kHz sine into i = gain*(v + square*v^2 + cube*v^3)
vin in 0 sin(0 {amplitude} 100k)
bout out 0 i = {gain}*(v(in) + {square}*v(in)*v(in) + {cube}*v(in)*v(in)*v(in))
vout out 0 0

.control
set num_threads=1

* twelve periods at 100 kHz, the last ten kept, as the gm bench writes them
tran 50n 120u 20u
linearize i(vout)
wrdata cubic_thd.txt -i(vout)

* same without the cubic term
alterparam cube=0
reset
tran 50n 120u 20u
linearize i(vout)
wrdata sine_thd.txt -i(vout)

* square term alone
alterparam square=0.5
reset
tran 50n 120u 20u
linearize i(vout)
wrdata square_thd.txt -i(vout)
.endc
.end
