.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice
.include $ROOT/analog/lg_top.spice

.param trelease=3.95m tsine=4.5m fsig=1k vsig=0.05

* INPUT COMMON MODE AFTER RELEASE
* The search and the offset reading run at AVDD/2, as the trim procedure has them. Rows with
* at = {incm_after = ...} then move the input common mode, after the offset window and before the
* sine, so that the gain is read at that common mode.
.param incm_after={vdd/2} tmove=4.46m

* SUPPLIES
* test_mode stays low through power-up, so the FSM starts from its reset
Vavdd avdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Iref avdd iref pwl(0 0 10u 100n)

* SIGNAL SOURCES
* the sine starts after release, at a zero crossing
Vcm incm 0 pwl(0 0 10u {vdd/2} {tmove} {vdd/2} {tmove+20u} {incm_after})
Vsigp sigp incm sin(0 {vsig} {fsig} {tsine})
Vsign sign incm sin(0 {-vsig} {fsig} {tsine})
Rsp sigp inp 1k
Rsn sign inn 1k

* TESTER
Vclk clk_src 0 pulse(0 {dvdd} 20u 1u 1u 14.26u 30.52u)
Rclk clk_src clk32k 1k
Vtest test_src 0 pwl(0 0 100u 0 101u {dvdd} {trelease} {dvdd} {trelease+1u} 0)
Rtest test_src test_mode 1k

* TRIM LOGIC AND FUSE REGISTER
.model lg_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lg_fsm_cosim.vvp"]
.model lg_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}
.model lg_dac dac_bridge out_low=0 out_high={dvdd} t_rise=10n t_fall=10n
Ain [clk32k test_mode cmp] [clk_d test_mode_d cmp_d] lg_adc
Afsm [clk_d test_mode_d cmp_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d fb_en_d tie_en_d eq_d cmp_clk_d
+ trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d trim_done_d fuse6_d fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d] lg_fsm
Aout [code6_d code5_d code4_d code3_d code2_d code1_d code0_d fb_en_d tie_en_d eq_d cmp_clk_d trim_done_d]
+ [code6 code5 code4 code3 code2 code1 code0 fb_en_o tie_en_o eq_o cmp_clk_o trim_done] lg_dac
* logic output resistance
Rfb fb_en_o fb_en 1k
Rtie tie_en_o tie_en 1k
Req eq_o eq 1k
Rcmpclk cmp_clk_o cmp_clk 1k

* AMPLIFIER
Xtop avdd dvdd 0 inp inn iref code0 code1 code2 code3 code4 code5 code6 fb_en tie_en eq cmp_clk cmp outp outn lg_top
Cloadp outp 0 10p
* offset placed inside the OTA, where the search can see it (zero in the plain bench)
Ioffset 0 xtop.xota.o1n dc {ioffset}
Cloadn outn 0 10p

* MEASUREMENT PRODUCTS
* quadrature products of the output and the input for the 1 kHz gain; bench-side only
Bouts outs 0 v=(v(outp)-v(outn))*sin(2*pi*fsig*(time-tsine))
Boutc outc 0 v=(v(outp)-v(outn))*cos(2*pi*fsig*(time-tsine))
Bins ins 0 v=(v(inp)-v(inn))*sin(2*pi*fsig*(time-tsine))
Binc inc 0 v=(v(inp)-v(inn))*cos(2*pi*fsig*(time-tsine))

.control
set num_threads=1
save v(dvdd) v(outp) v(outn) v(inp) v(inn) v(outs) v(outc) v(ins) v(inc) v(trim_done) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.5u 6.5m 0 1u

* SEARCH RESULT
* control lines take no parameters: times below follow trelease = 3.95m and tsine = 4.5m
meas tran dvdd_level find v(dvdd) at=1m
meas tran done find v(trim_done) at=3.94m
let done_flag = floor(done / dvdd_level + 0.5)
* each bit's level is removed first, so a failed meas cannot reuse the previous bit's value
let code = 0
foreach bit 6 5 4 3 2 1 0
  unlet level
  meas tran level find v(code$bit) at=4.05m
  if level > dvdd_level / 2
    let code = code + 2^$bit
  end
end

* OFFSET AFTER RELEASE
let diff = v(outp) - v(outn)
meas tran offset avg diff from=4.2m to=4.45m
let offset_mv = abs(offset) / 4 * 1e3

* GAIN AT 1 KHZ
* coherent sums over two whole periods after one period of settling
meas tran outs_int integ v(outs) from=5.5m to=6.5m
meas tran outc_int integ v(outc) from=5.5m to=6.5m
meas tran ins_int integ v(ins) from=5.5m to=6.5m
meas tran inc_int integ v(inc) from=5.5m to=6.5m
let gain = sqrt(outs_int^2 + outc_int^2) / sqrt(ins_int^2 + inc_int^2)
let gain_err = abs(gain / 4 - 1) * 100
* the pins' common mode over the same window, so each run shows the common mode its gain was read at
let pin_cm = (v(inp) + v(inn)) / 2
meas tran input_cm avg pin_cm from=5.5m to=6.5m

echo "trim_done = $&done_flag"
echo "trim_code = $&code"
echo "offset_after_trim_mv = $&offset_mv"
echo "gain = $&gain"
echo "gain_err_pct = $&gain_err"
echo "input_cm = $&input_cm"
.endc
