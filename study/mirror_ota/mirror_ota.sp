* Current-mirror OTA with a constant-gm reference, the topology rejected before attempt 1
.param wu=4 lu=1 mref=4 rb=20k wsk=2 lsk=2 nsk=6 rdeg=8k wl=10 ll=0.15 wm=4 lm=2 vcore=1.2 r5=12k wpr=4 lpr=2
.param rl0=471 rend=525
vdd vdd 0 1.8
vp p 0 dc {vcore} ac 1 sin({vcore} 0.2 100k)
vn n 0 {vcore}
* reference
xm1 nr nr 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}
xm2 pg nr sr 0 sky130_fd_pr__nfet_01v8 w={wu*mref} l={lu}
xrb sr 0 0 sky130_fd_pr__res_high_po_0p69 l={(rb-rend)/rl0}
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lpr}
xp2 nr pg vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lpr}
xp3 nb pg vdd vdd sky130_fd_pr__pfet_01v8 w={wpr} l={lpr}
xm3 nb nb 0 0 sky130_fd_pr__nfet_01v8 w={wsk} l={lsk}
* pair: 2 devices a side, each 3 units
x1 d1 p s1 0 sky130_fd_pr__nfet_01v8 w={3*wu} l={lu}
x1b d1 p s1 0 sky130_fd_pr__nfet_01v8 w={3*wu} l={lu}
x2 d2 n s2 0 sky130_fd_pr__nfet_01v8 w={3*wu} l={lu}
x2b d2 n s2 0 sky130_fd_pr__nfet_01v8 w={3*wu} l={lu}
xrd s1 s2 0 sky130_fd_pr__res_high_po_0p69 l={(rdeg-rend)/rl0}
x3 s1 nb 0 0 sky130_fd_pr__nfet_01v8 w={wsk*nsk} l={lsk}
x4 s2 nb 0 0 sky130_fd_pr__nfet_01v8 w={wsk*nsk} l={lsk}
x5 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
x6 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
x7 y d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
x8 z d2 vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l={ll}
x9 y y 0 0 sky130_fd_pr__nfet_01v8 w={wm} l={lm}
x10 z y 0 0 sky130_fd_pr__nfet_01v8 w={wm} l={lm}
vz z 0 0.9
hz zout 0 vz 1
* R5 probe
vr5 r5a 0 1
xr5 r5a 0 0 sky130_fd_pr__res_high_po_0p69 l={(r5-rend)/rl0}
.control
set num_threads=1
op
let idd = -i(vdd)
let r5v = -1/i(vr5)
let gm1 = @m.x1.msky130_fd_pr__nfet_01v8[gm]
let gmb1 = @m.x1.msky130_fd_pr__nfet_01v8[gmbs]
let id1 = @m.x1.msky130_fd_pr__nfet_01v8[id]
let idr = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let gmid = gm1/id1
set r5val = $&r5v
print idd v(s1) v(d1) v(nb) r5v gm1 gmb1 id1 idr gmid
ac lin 1 1e5 1e5
let gmz = -real(i(vz))
let k = gmz*$r5val
print gmz k
noise v(zout) vp lin 2 1meg 1.001meg
setplot noise1
let nv = inoise_spectrum[0]*1e9
print nv
tran 20n 40u 20u
let lo = vecmin(v(s1))
let dmin = vecmin(v(d1)-v(s1))
print lo dmin
fourier 100k i(vz)
.endc
.end
