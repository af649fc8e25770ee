* Bench of the TIA around an ideal current into Z

* reference supply, the TIA's own supply and the common mode
vdd vdd 0 {vdd}
vtia vtia 0 {vdd}
vcm cm 0 dc {vdd/2} ac 0
xref bn bp vdd 0 cgm_ref

* current into Z; 2 pF at W, and 10 pF into 5 kOhm for C4 and node A
xdut cm z w bn bp vtia 0 tia
iz 0 z dc 0 ac 0 sin(0 1u 100k)
cload w 0 2p
cnode w a 10p
rnode a 0 5k

* measure this corner's R5 with 0.1 V across it
vr5 r5p cm 0.1
xr5 r5p cm 0 vdba_r5

.control
set num_threads=1

* operating point
op
let idd_ua = -i(vtia)*1e6
let r5_ohm = 0.1/(-i(vr5))
echo "idd_ua = $&idd_ua"
echo "r5_ohm = $&r5_ohm"
let tail_ua = @m.xdut.xmt.msky130_fd_pr__nfet_01v8[id]*1e6
let quiescent_ua = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[id]*1e6
echo "tail_ua = $&tail_ua"
echo "quiescent_ua = $&quiescent_ua"

* write each source's noise at W at 1 MHz, with the gain from VCM to W
noise v(w) vcm lin 1 1e6 1e6 1
print all > tia_noise.txt

* read Vw/Iz at 1 kHz and its lag at 1.59 MHz
alter iz acmag=1
ac lin 1 1e3 1e3
let zt_ohm = mag(v(w))
echo "zt_ohm = $&zt_ohm"
ac lin 1 1.59e6 1.59e6
let lag_deg = 180/pi*cph(-v(w))
echo "lag_deg = $&lag_deg"

* swing W by 0.32 V at 100 kHz and keep the last ten periods
let amplitude = 0.32/op1.r5_ohm
alter @iz[sin] = [ 0 $&amplitude 100k ]
tran 20n 120u 20u
linearize v(w)
wrdata tia_thd.txt v(w)
.endc
.end
