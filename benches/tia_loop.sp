* Loop environment of the TIA

* supply and common mode
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
xref bn bp vdd 0 cgm_ref

* 2 pF at W, and 10 pF into 5 kOhm for C4 and node A; Z carries only R5 and Cf
xdut cm z w bn bp vdd 0 tia
cload w 0 2p
cnode w a 10p
rnode a 0 5k
.end
