closed-loop distortion, 0.8 Vpp differential at 1 kHz

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref dc 100n

* CONTROL PINS
* normal mode, mid code 64
Vfb_source fb_source 0 {dvdd}
Rfb fb_source fb_en 1k
Rtie 0 tie_en 1k
Req 0 eq 1k
Vcode_high code_high 0 {dvdd}
Rcode6 code_high code6 1k
Rcode5 0 code5 1k
Rcode4 0 code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k

* INPUTS
* amplitude is each side's peak; 0.05 V gives 0.1 V peak differential, so 0.4 V peak at the output.
* The datasheet sweep sets it, and the common mode is stepped in the control block.
.param amplitude=0.05
Vcommon common 0 dc 0.4
Vsignal_p source_p common dc 0 sin(0 {amplitude} 1k)
Vsignal_n source_n common dc 0 sin(0 {-amplitude} 1k)
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* AMPLIFIER
* The OTA is wired from its blocks as in lg_ota, with the core at the top of the deck, because signoff
* renames the inner nets of an extracted cell only below an instance at the top, and the CMFB
* integrator node is set by name below.
Xcore avdd 0 vbn vbp vinp vinn eq vcm o1p o1n outp outn vcmfb vcmfb vs vs lg_core
Xpwells avdd vinp vinn outp outn vcm lg_pwells
Xbias avdd 0 iref vbn vbp lg_bias
Xvcm avdd 0 vcm lg_vcm
Xdac avdd 0 dvdd vbp code0 code1 code2 code3 code4 code5 code6 tie_en o1p o1n lg_trimdac
Xfeedback inp inn outp outn vinp vinn vcm fb_en tie_en 0 lg_feedback
Cload_p outp 0 10p
Cload_n outn 0 10p

* The kit's poly bodies allow a false operating point, so the solve starts near the real one.
* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts at AVDD/2 as it does at power-up. signoff gives the node its extracted
* name, xcore.xcmfb_vint, when the bench runs on the extracted core.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vcm)={vdd/2} v(vinp)=0.4 v(vinn)=0.4
+ v(o1p)={vdd-0.3} v(o1n)={vdd-0.3} v(vcmfb)={vdd-0.25}
+ v(xcore.xcmfb.vint)={vdd/2}

.control
set num_threads=1
save outp outn vcm

* TRANSIENTS AT THREE INPUT COMMON MODES
* One period settles the loop from the operating point. The post script takes the last two of
* each file and reports the worst.
let index = 0
foreach common_mode 0.2 0.4 0.6
  let index = index + 1
  alter vcommon dc = $common_mode
  tran 1u 3m 0 1u
  set tag = "$&index"
  wrdata thd_cm{$tag}.dat v(outp) v(outn)

  * STATE CHECK
  * An output common mode far from vcm means a false operating point, and the run stops.
  let common = (v(outp) + v(outn)) / 2 - v(vcm)
  meas tran common_mean avg common from=1m to=3m > /dev/null
  if abs(common_mean) > 0.2
    echo "error: output common mode $&common_mean V from vcm at input common mode $common_mode V"
    quit 1
  end
end
.endc
.end
