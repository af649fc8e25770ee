* Two-pole loop of known gain, broken at net y, a port of the subcircuit
.subckt amp y vss
* inverting gain of 100 from p, first pole at 1 MHz at the input
rp y p 1k
cp p vss 159.15494309p
e1 o1 vss p vss -100
* second pole at 20 MHz, buffered
rq o1 q 1k
cq q vss 7.9577471546p
e2 o vss q vss 1
* output resistance into the load at y
ro o y 1k
rl y vss 9k
.ends
