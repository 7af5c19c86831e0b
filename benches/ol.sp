open-loop gain and unity-gain frequency of the OTA, loaded by its feedback network

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref dc 100n

* CONTROL PINS
* normal mode, trim code 64
Vhigh high_source 0 {dvdd}
Vlow low_source 0 0
Rfb_en high_source fb_en 1k
Rtie_en low_source tie_en 1k
Req low_source eq 1k
Rcmp_clk low_source cmp_clk 1k
Rcode6 high_source code6 1k
Rcode5 low_source code5 1k
Rcode4 low_source code4 1k
Rcode3 low_source code3 1k
Rcode2 low_source code2 1k
Rcode1 low_source code1 1k
Rcode0 low_source code0 1k

* INPUTS
* pin common mode; the rows read it at 0.4 V, and --at incm= reads it elsewhere in the range
.param incm=0.4
Vinp source_p 0 dc {incm} ac 0.5
Vinn source_n 0 dc {incm} ac -0.5
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* AMPLIFIER
* The OTA and its feedback network are placed here rather than through lg_top, so that the OTA
* inputs vinp and vinn are top-level nets.
xota avdd 0 dvdd iref vinp vinn eq code0 code1 code2 code3 code4 code5 code6 tie_en vcm outp outn lg_ota
xfeedback inp inn outp outn vinp vinn vcm fb_en tie_en 0 lg_feedback

* LOADS
Cload_p outp 0 10p
Cload_n outn 0 10p
xcomparator avdd 0 cmp_clk outp outn q qb lg_comparator

* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts near AVDD/2 as it does at power-up. Inside lg_ota the node keeps its
* schematic name, xota.xcore.xcmfb.vint, on the schematic and is xota.xcore.xcmfb_vint on the
* extracted core, so both are set; ngspice warns about the absent one and ignores it. The value is
* a number, because this ngspice reads an expression after an absent node as a syntax error.
.nodeset v(outp)=0.4 v(outn)=0.4 v(vcm)=0.4 v(vinp)=0.4 v(vinn)=0.4 v(xota.o1p)={vdd-0.3} v(xota.o1n)={vdd-0.3}
+ v(xota.vcmfb)={vdd-0.25}
+ v(xota.xcore.xcmfb.vint)=0.4 v(xota.xcore.xcmfb_vint)=0.4

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

.control
set num_threads=1
save avdd source_p source_n inp inn outp outn vinp vinn vcm xota.o1p xota.o1n

* OPERATING POINT CHECK
* res_xhigh_po can settle in a false state, and a starved stage can park the outputs at a rail.
* Figures are printed only when both outputs are 0.1 V or more from the rails and o1 sits 0.05
* to 0.6 V below AVDD.
op
let out_cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let o1_headroom = v(avdd) - (v(xota.o1p) + v(xota.o1n))/2
let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
set op_good = $&op_good
echo "operating point: output common mode off vcm by $&out_cm_error V, AVDD - o1 = $&o1_headroom V"

* OPEN-LOOP GAIN
* The loop stays closed. The OTA gain is the ratio of its output to the error voltage at its own
* inputs, which includes the load of the feedback network and the 10 pF.
ac dec 20 1 100meg
let gain = v(outp,outn) / v(vinp,vinn)
let gain_mag_db = db(gain)
meas ac gain_1hz_db find gain_mag_db at=1 > /dev/null
meas ac ugf_hz when gain_mag_db=0 fall=1 > /dev/null

* CLOSED-LOOP BANDWIDTH
* From the sources to the outputs, as the model bench reads the transistors. The meas runs only
* where the response falls 3 dB below its 1 kHz value somewhere above 1 kHz, so it cannot fail.
let closed_loop_gain_db = db(v(outp,outn) / v(source_p,source_n))
meas ac closed_loop_1khz_db find closed_loop_gain_db at=1e3 > /dev/null
let band_edge_db = closed_loop_1khz_db - 20*log10(sqrt(2))
let beyond_edge = (closed_loop_gain_db lt band_edge_db) & (real(frequency) gt 1e3)
let f3db_found = vecmax(beyond_edge)
set f3db_found = $&f3db_found
if $f3db_found
  meas ac f3db_hz when closed_loop_gain_db=band_edge_db fall=1 from=1e3 > /dev/null
end

* RESPONSE FOR THE DATASHEET
let gain_phase_deg = 180 / pi * cph(gain)
let closed_loop_db = db(v(outp,outn) / v(inp,inn))
set wr_singlescale
set wr_vecnames
wrdata response.dat gain_mag_db gain_phase_deg closed_loop_db

if $op_good
  let ugf_khz = ugf_hz / 1e3
  echo "gain_db = $&gain_1hz_db"
  echo "ugf_khz = $&ugf_khz"
  if $f3db_found
    let f3db_khz = f3db_hz / 1e3
    echo "f3db_khz = $&f3db_khz"
  else
    echo "no f3db_khz: the closed-loop response stays within 3 dB of its 1 kHz value up to 100 MHz"
  end
else
  echo "error: operating point outside its window, no figures printed"
end
.endc
.end
