* Tail-gate filter of the vdba transconductor

* supply, common mode and core level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
.param vcore={vdd/2+0.3}
vp p 0 {vcore}
vn n 0 {vcore}

* device under test, z held at VCM, an AC current into BN
xdut p n z bn bp sp sn vdd 0 vdba
vz z cm 0
ibn 0 bn dc 0 ac 1

.control
set num_threads=1
set nfet = ".msky130_fd_pr__nfet_01v8"
set cgg = "[cgg]"

* print the bias line and the gate capacitance on the tail gate
op
let bn_v = v(bn)
let tail_gate_v = v(xdut.xgm.bt)
let capacitor_pf = @m.xdut.xgm.xcf$nfet$cgg*1e12
let tail_gate_pf = @m.xdut.xgm.xmk$nfet$cgg*1e12
echo "bn_v = $&bn_v"
echo "tail_gate_v = $&tail_gate_v"
echo "capacitor_pf = $&capacitor_pf"
echo "tail_gate_pf = $&tail_gate_pf"

* take the transfer from BN to the tail gate, which does not depend on the injection
ac dec 50 10 10g
let transfer = mag(v(xdut.xgm.bt)/v(bn))
let transfer_db = db(transfer)
meas ac dc_transfer_db find transfer_db at=10
meas ac corner_hz when transfer_db=-3.0103 fall=1
meas ac transfer_1meg_db find transfer_db at=1e6
.endc
.end
