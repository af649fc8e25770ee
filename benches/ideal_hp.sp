* Ideal-VDBA high-pass biquad

* Ideal sources stand in for the VDBA: this is a bench of the sizing, never a signed-off block.
.include params.spice

* drive the input
vin in 0 dc 0 ac 1

* high-pass passives, Table 2 of Single VDBA based Multifunction Filter
c1 in a {c1}
c2 a b {c2}
r3 b 0 {r3}
r4 a out {r4}
r5 z 0 {r5}

* ideal vdba: gm*VB into R5 at z, w a unity buffer of z
gz 0 z b 0 {gm}
ew out 0 z 0 1

.control
* keep one thread a run, so decks run side by side do not contend for cores
set num_threads=1

* find the +90 degree crossing on a coarse sweep, the phase falling from 180 degrees
ac dec 20 1 1e12
let phase = 180/pi*cph(v(out)/v(in))
meas ac f_coarse when phase=90

* sweep from f0/10 to 3e4 f0, 2500 points a decade, 0.09 % apart
let f_start = f_coarse/10
let f_stop = f_coarse*3e4
ac dec 2500 $&f_start $&f_stop
let phase = 180/pi*cph(v(out)/v(in))
let gain = mag(v(out)/v(in))

* f0 at +90 degrees, and the gain at 1e4 f0
meas ac f_cross when phase=90
let f_flat = f_cross*1e4
meas ac gain_flat find gain at=$&f_flat
set fine = $curplot

* read the gain at f0 from a sweep of that one point, since near a peak
* the fine sweep's straight-line interpolation reads low
ac lin 1 $&f_cross $&f_cross
let f0 = {$fine}.f_cross
let q = mag(v(out)/v(in))/{$fine}.gain_flat
print f0
print q
.endc
.end
