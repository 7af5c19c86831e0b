trim bench circuit from zero supplies, trimmed code, closed loop

* make trim-powerup copies the sample's models and cells into build/trim_powerup and writes the
* point to point.inc there: code, avdd, dvdd and incm as parameters, and a .temp line
.include ../../build/trim_powerup/header.spice
.include ../../build/trim_powerup/cells.spice
.include ../../build/trim_powerup/point.inc
.include ../../analog/lg_core.spice
.include ../../analog/lg_ota.spice

* SUPPLIES AND PINS
Vavdd avdd 0 pwl(0 0 10u {avdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Iref avdd iref pwl(0 0 10u 100n)
Vincm incm 0 pwl(0 0 10u {incm})
Rinp incm inp 1k
Rinn incm inn 1k
Rfb dvdd fb 1k
Rtie 0 tie 1k
Req 0 eq 1k
Vc0 c0 0 {dvdd * (floor(code / 1) - 2 * floor(code / 2))}
Vc1 c1 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
Vc2 c2 0 {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
Vc3 c3 0 {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
Vc4 c4 0 {dvdd * (floor(code / 16) - 2 * floor(code / 32))}
Vc5 c5 0 {dvdd * (floor(code / 32) - 2 * floor(code / 64))}
Vc6 c6 0 {dvdd * (floor(code / 64) - 2 * floor(code / 128))}

* AMPLIFIER
Xota avdd 0 dvdd iref vinp vinn eq c0 c1 c2 c3 c4 c5 c6 tie vcm outp outn lg_ota
Xfeedback inp inn outp outn vinp vinn vcm fb tie 0 lg_feedback
Cloadp outp 0 10p
Cloadn outn 0 10p

.control
set num_threads=1
save outp outn vcm xota.o1p xota.o1n avdd
tran 2u 2m 0 2u uic
* equal 2 us steps, so the drift below spans exactly 100 us
linearize outp outn vcm xota.o1p xota.o1n avdd
let last = length(v(outp)) - 1
let offset_mv = 1e3 * (v(outp)[last] - v(outn)[last]) / 4
let cm_error_mv = 1e3 * ((v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last])
let o1_below_avdd_mv = 1e3 * (v(avdd)[last] - (v(xota.o1p)[last] + v(xota.o1n)[last]) / 2)
let outp_v = v(outp)[last]
let outn_v = v(outn)[last]
let drift_mv = 1e3 * abs((v(outp)[last] - v(outn)[last]) - (v(outp)[last - 50] - v(outn)[last - 50])) / 4
echo "offset_mv = $&offset_mv"
echo "cm_error_mv = $&cm_error_mv"
echo "o1_below_avdd_mv = $&o1_below_avdd_mv"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
echo "drift_last_100us_mv = $&drift_mv"
.endc
.end
