* Design-review checks of the vdba block

* supply, common mode and core level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
.param vcore={vdd/2+0.3}

* inputs, VP swept over the 0.4 Vpp swing
vp p 0 {vcore}
vn n 0 {vcore}

* device under test, z held at VCM
xdut p n z bn bp sp sn vdd 0 vdba
vz z cm 0

.control
set num_threads=1

* ngspice reads $device[id] as an element of a list variable, so the model
* and the bracketed parameter of each probe are variables of their own
set nfet = ".msky130_fd_pr__nfet_01v8"
set pfet = ".msky130_fd_pr__pfet_01v8"
set id = "[id]"
set gm = "[gm]"
set gmbs = "[gmbs]"
set vds = "[vds]"
set vdsat = "[vdsat]"

* operating point of the pair
op
foreach device xm1a xm1b xm2a xm2b
  let gm_us = @m.xdut.xgm.$device$nfet$gm*1e6
  let gmbs_us = @m.xdut.xgm.$device$nfet$gmbs*1e6
  let id_ua = @m.xdut.xgm.$device$nfet$id*1e6
  echo "gm_{$device}_us = $&gm_us"
  echo "gmbs_{$device}_us = $&gmbs_us"
  echo "id_{$device}_ua = $&id_ua"
end
let startup_na = abs(@m.xdut.xref.xms1$nfet$id)*1e9
echo "startup_na = $&startup_na"
set core = "$&v(p)"
let bottom = v(p) - 0.2
let top = v(p) + 0.2

* sweep the swing, keeping each branch's current and drain voltages
foreach device xm1a xm1b xm2a xm2b xmk xmm1 xmm2
  save @m.xdut.xgm.$device$nfet$id @m.xdut.xgm.$device$nfet$vds @m.xdut.xgm.$device$nfet$vdsat
end
foreach device xmt1 xmt2 xmc1 xmc2
  save @m.xdut.xgm.$device$pfet$id @m.xdut.xgm.$device$pfet$vds @m.xdut.xgm.$device$pfet$vdsat
end
save p sp sn xdut.xgm.t @r.xdut.xgm.xrdp1.x0.rbody[i] @r.xdut.xgm.xrdn1.x0.rbody[i]
dc vp $&bottom $&top 5m

* least current, its ratio to the bias at the sweep's middle, least Vds margin
let middle = (length(p) - 1)/2
let last = length(p) - 1
let swing_vpp = p[$&last] - p[0]
let bias_offset_mv = (p[$&middle] - $core)*1e3
echo "swing_vpp = $&swing_vpp"
echo "bias_offset_mv = $&bias_offset_mv"
foreach device xm1a xm1b xm2a xm2b xmk xmm1 xmm2
  let current = @m.xdut.xgm.$device$nfet$id
  let headroom = @m.xdut.xgm.$device$nfet$vds - @m.xdut.xgm.$device$nfet$vdsat
  let least_ua = vecmin(current)*1e6
  let ratio = vecmin(current)/current[$&middle]
  let margin_mv = vecmin(headroom)*1e3
  echo "id_least_{$device}_ua = $&least_ua"
  echo "id_ratio_$device = $&ratio"
  echo "vds_margin_{$device}_mv = $&margin_mv"
end
foreach device xmt1 xmt2 xmc1 xmc2
  let current = @m.xdut.xgm.$device$pfet$id
  let headroom = @m.xdut.xgm.$device$pfet$vds - @m.xdut.xgm.$device$pfet$vdsat
  let least_ua = vecmin(current)*1e6
  let ratio = vecmin(current)/current[$&middle]
  let margin_mv = vecmin(headroom)*1e3
  echo "id_least_{$device}_ua = $&least_ua"
  echo "id_ratio_$device = $&ratio"
  echo "vds_margin_{$device}_mv = $&margin_mv"
end

* pair sources and tail at the swing's bottom
let vs1_bottom = v(sp)[0]
let vs2_bottom = v(sn)[0]
let vt_bottom = vecmin(v(xdut.xgm.t))
echo "vs1_bottom_v = $&vs1_bottom"
echo "vs2_bottom_v = $&vs2_bottom"
echo "vt_least_v = $&vt_bottom"

* degeneration resistance, both halves, at the swing's middle
let rdp = (v(sp)[$&middle] - v(xdut.xgm.t)[$&middle])/@r.xdut.xgm.xrdp1.x0.rbody[i][$&middle]
let rdn = (v(sn)[$&middle] - v(xdut.xgm.t)[$&middle])/@r.xdut.xgm.xrdn1.x0.rbody[i][$&middle]
let rd_ohm = abs(rdp) + abs(rdn)
echo "rd_ohm = $&rd_ohm"
.endc
.end
