* Ideal-VDBA band-pass biquad

* Ideal sources stand in for the VDBA: this is a bench of the sizing, never a signed-off block.
.include params.spice

* drive the input
vin in 0 dc 0 ac 1

* band-pass passives, Table 2 of Single VDBA based Multifunction Filter
r1 in a {r1}
c2 a b {c2}
r3 b 0 {r3}
c3 b 0 {c3}
r4 a out {r4}
r5 z 0 {r5}

* ideal vdba: gm*VB into R5 at z, w a unity buffer of z
gz 0 z b 0 {gm}
ew out 0 z 0 1

.control
* keep one thread a run, so decks run side by side do not contend for cores
set num_threads=1

* find the peak, where the phase falls through 0 degrees, on a coarse sweep
ac dec 20 1 1e12
let phase = 180/pi*cph(v(out)/v(in))
meas ac f_coarse when phase=0

* sweep from f0/10 to 10 f0, 2500 points a decade, 0.09 % apart
let f_start = f_coarse/10
let f_stop = f_coarse*10
ac dec 2500 $&f_start $&f_stop
let phase = 180/pi*cph(v(out)/v(in))
let gain_db = db(v(out)/v(in))

* f0 at 0 degrees
meas ac f_cross when phase=0
set fine = $curplot

* read the peak from a sweep of that one point, since the fine sweep's
* straight-line interpolation reads low there and would widen the band
ac lin 1 $&f_cross $&f_cross
let edge_db = db(v(out)/v(in)) - 3.0103
set edge = "$&edge_db"

* Q as f0 over the bandwidth between the -3.0103 dB points
setplot $fine
meas ac f_low when gain_db=$edge rise=1
meas ac f_high when gain_db=$edge fall=1
let f0 = f_cross
let q = f_cross/(f_high - f_low)
print f0
print q
.endc
.end
