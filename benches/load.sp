first-stage load ratio and headroom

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
Vinp source_p 0 dc 0.4
Vinn source_n 0 dc 0.4
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* AMPLIFIER
* Wired as lg_ota. The core sits at the top of the deck, because signoff renames the inner nets of an
* extracted cell only below an instance at the top.
xcore avdd 0 vbn vbp vinp vinn eq vcm o1p o1n outp outn vcmfb vcmfb vs vs lg_core
xpwells avdd vinp vinn outp outn vcm lg_pwells
xbias avdd 0 iref vbn vbp lg_bias
xvcm avdd 0 vcm lg_vcm
xdac avdd 0 dvdd vbp code0 code1 code2 code3 code4 code5 code6 tie_en o1p o1n lg_trimdac
xfeedback inp inn outp outn vinp vinn vcm fb_en tie_en 0 lg_feedback

* LOADS
Cload_p outp 0 10p
Cload_n outn 0 10p
xcomparator avdd 0 cmp_clk outp outn q qb lg_comparator

* AC HOLDS
* The loop sets the operating point, but the OTA inputs, vs and vcmfb are held for AC. Otherwise
* the amplifier loop adds about gmb1 A2 beta (tens of uS) to the differential conductance at o1,
* the source-bias loop, which moves vs with the o1 common mode, removes the input devices' gds
* from the common-mode conductance only, and the CMFB loop, which acts on the bleeds, adds its
* own conductance to the common mode only.
Chold_p vinp 0 1
Chold_n vinn 0 1
Chold_vs vs 0 1
Chold_cmfb vcmfb 0 1

* O1 INJECTION
Iinject_p 0 o1p dc 0 ac 0
Iinject_n 0 o1n dc 0 ac 0

* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts at AVDD/2 as it does at power-up. signoff gives the node its extracted
* name, xcore.xcmfb_vint, when the bench runs on the extracted core.
.nodeset v(outp)=0.4 v(outn)=0.4 v(vcm)=0.4 v(vinp)=0.4 v(vinn)=0.4 v(o1p)={vdd-0.3} v(o1n)={vdd-0.3}
+ v(vcmfb)={vdd-0.25}
+ v(xcore.xcmfb.vint)={vdd/2}

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

.control
set num_threads=1
save avdd source_p outp outn vcm o1p o1n vs

* Vectors made before the first analysis stay visible from every later plot.
let op_failures = 0
let output_conductance = 0
let r_device = 0
let differential_conductance = 0

* OPERATING POINT CHECK AT 0.4 V
* Figures are printed only when both outputs are 0.1 V or more from the rails and o1 sits 0.05
* to 0.6 V below AVDD, which rules out a false state of res_xhigh_po and a parked output.
op
let out_cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let o1_headroom = v(avdd) - (v(o1p) + v(o1n))/2
let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
echo "input common mode $&v(source_p) V: output common mode off vcm by $&out_cm_error V, AVDD - o1 = $&o1_headroom V"
set op_good = $&op_good
if $op_good = 0
  let op_failures = op_failures + 1
end

* DEVICE NAMES
* The merged extraction names each device after its schematic instance, with the hierarchy joined by
* underscores, and signoff renames the inner net below the same way, so the net's name tells which
* netlist runs.
set probe = xcore.xinput.vg
strcmp schematic_run "$probe" "xcore.xinput_vg"
if $schematic_run ne 0
  set input = xcore.xinput.x
  set stage2 = xcore.xstage2.x
else
  set input = xcore.xxinput_x
  set stage2 = xcore.xxstage2_x
end
set mip = m.{$input}mip.msky130_fd_pr__nfet_01v8_lvt
set min = m.{$input}min.msky130_fd_pr__nfet_01v8_lvt
set mbp = m.{$input}mbp.msky130_fd_pr__pfet_01v8_lvt
set mbn = m.{$input}mbn.msky130_fd_pr__pfet_01v8_lvt
set mfp = m.{$input}mfp.msky130_fd_pr__pfet_01v8_lvt
set mfn = m.{$input}mfn.msky130_fd_pr__pfet_01v8_lvt
set mxp = m.{$input}mxp.msky130_fd_pr__pfet_01v8_lvt
set mxn = m.{$input}mxn.msky130_fd_pr__pfet_01v8_lvt
set mdp = m.{$input}mdp.msky130_fd_pr__pfet_01v8_lvt
set m6p = m.{$stage2}m6p.msky130_fd_pr__pfet_01v8_lvt

* O1 WELL JUNCTIONS
* source junctions in the o1p well that the load VSG forward-biases, for the headroom table
let junction_stage2 = @{$m6p}[ibs]
let junction_loads = @{$mdp}[ibs] + @{$mxn}[ibs]
echo "o1p well source junctions: stage 2 $&junction_stage2 A, loads $&junction_loads A"

* OUTPUT CONDUCTANCES
* Each o1 node also carries the gds of its input device, its two bleeds and the cross device whose
* drain it is. The DAC units sit behind their steering switches and are left out.
let gds_p = @{$mip}[gds] + @{$mbp}[gds] + @{$mfp}[gds] + @{$mxp}[gds]
let gds_n = @{$min}[gds] + @{$mbn}[gds] + @{$mfn}[gds] + @{$mxn}[gds]
let output_conductance = (gds_p + gds_n)/2
let cross_gm = @{$mxn}[gm] + @{$mxn}[gmbs]
let diode_gm = @{$mdp}[gm] + @{$mdp}[gmbs] + @{$mdp}[gds]
let r_device = cross_gm / diode_gm

* DIFFERENTIAL AND COMMON-MODE CONDUCTANCE AT O1
* With gd the diode's conductance (gm + gmb + gds, bulk on its gate), gx the cross device's gm + gmb
* and go the output conductances above, one side sees gd + go - gx in differential mode and
* gd + go + gx in common mode. Their half difference is gx and their mean is gd + go, so the
* ratio of the two alone gives gx / (gd + go), which reads low by the share of go. The ratio is
* taken as gx / (mean - go).
alter @iinject_p[acmag] = 1
alter @iinject_n[acmag] = -1
ac lin 1 10 10
let differential_conductance = real(2 / v(o1p, o1n))
alter @iinject_n[acmag] = 1
ac lin 1 10 10
let common_conductance = real(2 / (v(o1p) + v(o1n)))
let cross_conductance = (common_conductance - differential_conductance)/2
let diode_and_output = (common_conductance + differential_conductance)/2
let ratio_lumped = cross_conductance / diode_and_output
echo "o1 conductance: differential $&differential_conductance S, common mode $&common_conductance S"
let gm_ratio = cross_conductance / (diode_and_output - output_conductance)
echo "output conductance $&output_conductance S"
echo "cross to diode: $&gm_ratio with go removed, $&ratio_lumped with go lumped into the diode, $&r_device from the device gm"
set gm_ratio = $&gm_ratio

* HEADROOM AT 0.55 V
alter vinp dc = 0.55
alter vinn dc = 0.55
op
let out_cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let o1_headroom = v(avdd) - (v(o1p) + v(o1n))/2
let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
echo "input common mode $&v(source_p) V: output common mode off vcm by $&out_cm_error V, AVDD - o1 = $&o1_headroom V"
set op_good = $&op_good
if $op_good = 0
  let op_failures = op_failures + 1
end
let vsd_bleed_mv = 1e3 * min(v(avdd) - v(o1p), v(avdd) - v(o1n))
let vds_input_mv = 1e3 * min(v(o1p) - v(vs), v(o1n) - v(vs))

if op_failures = 0
  echo "gm_ratio = $gm_ratio"
  echo "vsd_bleed_mv = $&vsd_bleed_mv"
  echo "vds_input_mv = $&vds_input_mv"
else
  echo "error: operating point outside its window, no figures printed"
end
.endc
.end
