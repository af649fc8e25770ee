# Tests of the filter model with a real VDBA

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib illquad biquad.tcl]
source [file join $root tests harness.tcl]

proc near {value wanted tolerance} {
    expr {abs($value/$wanted - 1.0) <= $tolerance}
}

# ideal Butterworth: R = 10 k, C = 10 p, K = 3 - sqrt(2)
set ideal [dict create r1 10e3 r2 10e3 c3 10e-12 c4 10e-12 ca 0 cb 0 gm 258.4e-6 x 1.85 rd 4057 \
    clead 0 r5 [expr {(3 - sqrt(2))/258.4e-6}] cf 0 vdba_lag_deg 0 tia_lag_deg 0]

puts "-- ideal VDBA"
set figures [illquad::biquad::predict $ideal]
check "f0 at the -90 deg crossing is 1/(2 pi R C)" {[near [dict get $figures f0] 1.5915494e6 1e-6]} $figures
check "Q is 1/(3 - K) = 0.7071" {[near [dict get $figures q] 0.7071068 1e-5]} $figures
check "gain is 20 log10 K = 4.0049 dB" {abs([dict get $figures gain_db] - 4.00489) < 1e-4} $figures

puts "-- a lag of Gm moves the crossing about twice as far as the pole pair"
# a one-pole lag at 50 MHz is 1.82 deg at 1.59 MHz: 0.955 alone and 0.943 with 0.27 pF at node b
foreach {cb wanted} {0 0.955 0.27e-12 0.943} {
    set filter $ideal
    dict set filter tia_lag_deg 1.82
    dict set filter cb $cb
    set ratio [dict get [illquad::biquad::predict $filter] f0_ratio]
    puts [format "     Cb %g F: f0_ratio %.4f" $cb $ratio]
    check "lag 1.82 deg with Cb $cb gives f0_ratio $wanted" {abs($ratio - $wanted) < 0.002} $ratio
}

puts "-- the lag of the vdba and of the TIA add, in either order"
foreach {vdba tia} {1.0 3.0 3.0 1.0} {
    set filter $ideal
    dict set filter vdba_lag_deg $vdba
    dict set filter tia_lag_deg $tia
    lappend ratios [dict get [illquad::biquad::predict $filter] f0_ratio]
}
check "lags of 1 and 3 deg give the same f0_ratio in both orders" {abs([lindex $ratios 0] - [lindex $ratios 1]) < 1e-12} $ratios

puts "-- a lead across the degeneration cancels a lag"
set filter $ideal
dict set filter tia_lag_deg 5.0
set lagged [dict get [illquad::biquad::predict $filter] f0_ratio]
dict set filter clead 4.4e-12
set led [dict get [illquad::biquad::predict $filter] f0_ratio]
puts [format "     5 deg of lag: f0_ratio %.4f without the lead, %.4f with 4.4 pF" $lagged $led]
check "the lead raises f0_ratio" {$led > $lagged + 0.05} "$lagged $led"

puts "-- Cf across R5 lowers f0_ratio, as a lag does"
set filter $ideal
dict set filter cf 0.5e-12
check "Cf of 0.5 pF lowers f0_ratio below 1" {[dict get [illquad::biquad::predict $filter] f0_ratio] < 0.999} ""

puts "-- bad input fails"
foreach {name key value fragment} {
    "a missing capacitor" c4 "" "not a number"
    "a garbled gm" gm 258u "not a number"
    "a zero R5" r5 0 "must be above zero"
} {
    set filter $ideal
    dict set filter $key $value
    set status [catch {illquad::biquad::predict $filter} message]
    check "$name fails" {$status == 1 && [string match "*$fragment*" $message]} $message
}
set filter $ideal
dict unset filter cb
check "a filter without cb fails" {[catch {illquad::biquad::predict $filter}]} ""
set filter $ideal
dict set filter tia_lag_deg 2000
set status [catch {illquad::biquad::predict $filter} message]
check "a lag that passes -90 deg below f0/20 fails" {$status == 1 && [string match "*already past -90 deg*" $message]} $message

puts "-- illquad lp refuses an option"
set status [catch {exec tclsh [file join $root bin illquad] lp --x 1} message options]
set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
check "illquad lp --x 1 exits 2 with one line" {$code == 2 && [llength [split [string trim $message] \n]] == 1} "$code $message"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
