trim range at codes 0, 64 and 127, referred to the OTA input

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref dc 100n

* CONTROL PINS
Rfb dvdd fb_en 1k
Rtie 0 tie_en 1k
Req 0 eq 1k
Vcode0 code0_source 0 0
Vcode1 code1_source 0 0
Vcode2 code2_source 0 0
Vcode3 code3_source 0 0
Vcode4 code4_source 0 0
Vcode5 code5_source 0 0
Vcode6 code6_source 0 {dvdd}
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k
Rcode5 code5_source code5 1k
Rcode6 code6_source code6 1k

* INPUTS
* shorted at 0.4 V
Vsignal signal 0 0.4
Rsource_p signal inp 1k
Rsource_n signal inn 1k

* AMPLIFIER
Xota avdd 0 dvdd iref vinp vinn eq code0 code1 code2 code3 code4 code5 code6 tie_en vcm outp outn lg_ota
Xfeedback inp inn outp outn vinp vinn vcm fb_en tie_en 0 lg_feedback
Cload_p outp 0 10p
Cload_n outn 0 10p

* The kit's poly bodies allow a false operating point, so the solve starts near the real one.
* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts near AVDD/2 as it does at power-up. Inside lg_ota the node keeps its
* schematic name, xota.xcore.xcmfb.vint, on the schematic and is xota.xcore.xcmfb_vint on the
* extracted core, so both are set; ngspice warns about the absent one and ignores it. The value is
* a number, because this ngspice reads an expression after an absent node as a syntax error.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vcm)={vdd/2} v(vinp)=0.4 v(vinn)=0.4
+ v(xota.o1p)={vdd-0.3} v(xota.o1n)={vdd-0.3} v(xota.vcmfb)={vdd-0.25}
+ v(xota.xcore.xcmfb.vint)=0.4 v(xota.xcore.xcmfb_vint)=0.4

.csparam dvdd_level={dvdd}

.control
set num_threads=1
save outp outn vcm

* OFFSET AT EACH CODE
* Each point is an operating point followed by 300 us of transient. The offset is read at
* the end of the transient, and the run stops if the transient has moved away from the
* operating point, because then the operating point was not the real one.
foreach code 64 0 127
  let bits = $code
  let bit = 0
  while bit < 7
    let level = dvdd_level * (floor(bits / 2^bit) % 2)
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end

  op
  let op_offset = v(outp) - v(outn)
  let op_common = (v(outp) + v(outn)) / 2 - v(vcm)
  set op_offset = "$&op_offset"
  set op_common = "$&op_common"
  tran 1u 300u
  let last = length(v(outp)) - 1
  let tran_offset = v(outp)[last] - v(outn)[last]
  if abs(tran_offset - $op_offset) > 1m
    echo "error: code $code, operating point $op_offset V moved to $&tran_offset V"
    quit 1
  end
  if abs($op_common) > 0.2
    echo "error: code $code, output common mode $op_common V from vcm"
    quit 1
  end
  echo "code $code: output offset $&tran_offset V"
  set offset_$code = "$&tran_offset"
end

* RANGE
* Vectors stay in their own plot, so the offsets are carried as strings.
let noise_gain = 5
let span_low = abs($offset_0 - $offset_64) / noise_gain
let span_high = abs($offset_127 - $offset_64) / noise_gain
let range_mv = 1e3 * span_low
if span_high < span_low
  let range_mv = 1e3 * span_high
end
echo "range_mv = $&range_mv"
.endc
.end
