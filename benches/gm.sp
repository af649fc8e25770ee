* Transconductance bench of the vdba block

* supply, common mode and core level
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
.param vcore={vdd/2+0.3}

* drive VP with the AC and THD stimulus
vp p 0 dc {vcore} ac 1 sin({vcore} 0.2 100k)
vn n 0 {vcore}

* hold z at VCM
xdut p n z bn bp sp sn vdd 0 vdba
vz z cm 0
hz zout 0 vz 1

* measure this corner's R5 with 0.1 V across it
vr5 r5p cm 0.1
xr5 r5p cm 0 vdba_r5

.control
* keep one thread a run, since signoff runs the corners side by side
set num_threads=1

* operating point
op
let idd_ua = -i(vdd)*1e6
let r5_ohm = 0.1/(-i(vr5))
set r5 = $&r5_ohm
echo "idd_ua = $&idd_ua"
echo "r5_ohm = $&r5_ohm"

* read Gm at 1 kHz and its phase at f0
ac lin 1 1e3 1e3
let gm_us = real(-i(vz))*1e6
let k = gm_us*1e-6*$r5
echo "gm_us = $&gm_us"
echo "k = $&k"
ac lin 1 1.59e6 1.59e6
let phase_deg = 180/pi*cph(-i(vz))
echo "phase_deg = $&phase_deg"

* read the input capacitance at VP at f0
let cin_pf = imag(-i(vp))/(2*pi*1.59e6)*1e12
echo "cin_pf = $&cin_pf"

* compare the mirror path with the straight path from 1 MHz to 1 GHz
ac dec 20 1e6 1e9
let through_p = -i(vz)
set straight = $curplot
alter vp acmag=0
alter vn acmag=1
ac dec 20 1e6 1e9
let through_n = i(vz)
let path_ratio = mag(through_n)/mag({$straight}.through_p)
let path_ratio_db = 20*log10(vecmax(path_ratio))
echo "path_ratio_db = $&path_ratio_db"
alter vn acmag=0
alter vp acmag=1

* refer the noise to VP at 1 MHz, at 10 MHz and from 1 kHz to 10 MHz
noise v(zout) vp lin 1 1e6 1e6
let noise_nv = inoise_spectrum*1e9
echo "noise_nv = $&noise_nv"
noise v(zout) vp lin 1 10e6 10e6
let noise_10meg_nv = inoise_spectrum*1e9
echo "noise_10meg_nv = $&noise_10meg_nv"
noise v(zout) vp dec 20 1e3 10e6
let noise_total_uv = inoise_total*1e6
echo "noise_total_uv = $&noise_total_uv"

* run twelve periods at 100 kHz and keep the last ten
tran 50n 120u 20u
linearize i(vz)
wrdata gm_thd.txt -i(vz)
.endc
.end
