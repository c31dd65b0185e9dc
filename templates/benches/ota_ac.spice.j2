* ota_fc open-loop differential gain in the amplify phase{{ ", extracted OTA" if extracted }}
{{ spice_banner }}

* Each output carries the array of its side with every bottom plate at vcm, its sum port on the
* input of the opposite sign, and cload. The inputs are ideal sources, so the arrays load the
* outputs and close no loop. Two DC servos through 1 TH inductors set the operating point and
* vanish in the AC analysis: one balances the outputs about a target, and one holds cmfb at
* vbcm + k (output common mode - vcm), where the SC CMFB sets it at k = 1.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../params.spice
.include ../../../netlist/ota_fc.spice
.include ../../../netlist/caparray.spice
.include ../../../netlist/bias_cgm.spice

.temp 27
.param vsupply = vdd_nominal
.param k_cm = 1
.param swing_vpp = {{ "%g" | format(spec.swing_vpp) }}
.param beta_loop = 0.12
.param expect_tail = {ota_i_tail}
.param expect_sink = {ota_i_sink}
.param expect_cas = {ota_i_cas}
.param expect_btailn = {ota_i_btailn}
.param expect_foldn = {ota_i_foldn}
.param expect_boostn = {ota_i_boostn}
.param expect_btailp = {ota_i_btailp}
.param expect_foldp = {ota_i_foldp}
.param expect_boostp = {ota_i_boostp}
.param bias_window = 0.1
.param booster_window = 0.2
.csparam edge_target = {swing_vpp / 2}
.csparam loop_gain_db = {-20 * log10(beta_loop)}
.csparam bias_window = {bias_window}
.csparam booster_window = {booster_window}
.csparam i_tail = {expect_tail}
.csparam i_sink = {expect_sink}
.csparam i_cas = {expect_cas}
.csparam i_btailn = {expect_btailn}
.csparam i_foldn = {expect_foldn}
.csparam i_boostn = {expect_boostn}
.csparam i_btailp = {expect_btailp}
.csparam i_foldp = {expect_foldp}
.csparam i_boostp = {expect_boostp}
{% if extracted %}
.param supply_expected = 0.00066
.param supply_window = 0.1
.param node_vbp = 0.6
.param node_vbn = 0.6
.param node_vbcm = 0.6
.param node_vbnf = 0.6
.param node_vbpt = 0.6
.param node_vbpf = 0.6
.param node_vrefn = 0.6
.param node_vrefp = 0.6
.param node_vcnb = 0.6
.param node_vcpb = 0.6
.csparam i_supply = {supply_expected}
.csparam supply_window = {supply_window}
{% endif %}

* Supply, common modes and clocks (p1 low, p2 high)
VDD VDD 0 {vsupply}
VCM vcm 0 {vcm}
VP1 p1 0 0
VP2 p2 0 {vsupply}
Xbias vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf VDD 0 bias_cgm

* Inputs: vcmi +- (servo + ac) / 2
VAC drive 0 dc 0 ac 1
EINP inp 0 vol = 'vcmi + (v(servo) + v(drive)) / 2'
EINN inn 0 vol = 'vcmi - (v(servo) + v(drive)) / 2'

* Balance the outputs about vtarget: 0 V, then swing/2 for the gain at the swing edges
VTARGET target 0 0
ESERVO servod 0 vol = '-(v(outp) - v(outn) - v(target))'
LSERVO servod servo 1e12
CSERVO servo 0 1

* Hold cmfb at its DC level
ECM cmd 0 vol = 'min(max(v(vbcm) + k_cm * ((v(outp) + v(outn)) / 2 - vcm), 0), vsupply)'
LCM cmd cmfb 1e12

{% if extracted %}
Xota inp inn outp outn cmfb vcm p1 p2 vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf vdd_ota 0 ota_fc
VOTA VDD vdd_ota 0

* Start the bias lines where the bias block's prediction puts them: without it the operating
* point of the extracted OTA on the bias block fails to converge at most corners
.nodeset v(vbp)={node_vbp} v(vbn)={node_vbn} v(vbcm)={node_vbcm} v(vbnf)={node_vbnf} v(vbpt)={node_vbpt}
+ v(vbpf)={node_vbpf} v(vrefn)={node_vrefn} v(vrefp)={node_vrefp} v(vcnb)={node_vcnb} v(vcpb)={node_vcpb}

{% else %}
Xota inp inn outp outn cmfb vcm p1 p2 vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf VDD 0 ota_fc
{% endif %}

* Start the operating point at the sized levels. The boosted cascodes have a second solution with
* the NMOS or PMOS cascodes off, which the branch currents below would reject.
.nodeset v(xota.xa)={ota_vrefn} v(xota.xb)={ota_vrefn} v(xota.fa)={vsupply - ota_vrefp_drop}
+ v(xota.fb)={vsupply - ota_vrefp_drop} v(xota.gna)={ota_vgaten} v(xota.gnb)={ota_vgaten}
+ v(xota.gpa)={vsupply - ota_vgatep_drop} v(xota.gpb)={vsupply - ota_vgatep_drop}

* Feedback arrays in the amplify phase and the load
XCP inn outp {{ (["vcm"] * segments) | join(" ") }} 0 caparray
XCN inp outn {{ (["vcm"] * segments) | join(" ") }} 0 caparray
CLP outp 0 {cload}
CLN outn 0 {cload}

.control
set noaskquit
set numdgt = 7
{% if not extracted %}
save all @n.xota.xm1a.nsg13_lv_pmos[gm]
save @n.xota.xm0.nsg13_lv_pmos[ids] @n.xota.xm6a.nsg13_lv_nmos[ids] @n.xota.xm5a.nsg13_lv_nmos[ids] @n.xota.xm3a.nsg13_lv_pmos[ids] @n.xota.xbna.xb0.nsg13_lv_pmos[ids] @n.xota.xbna.xb6o.nsg13_lv_nmos[ids] @n.xota.xbna.xb5o.nsg13_lv_nmos[ids] @n.xota.xbpa.xb0.nsg13_lv_nmos[ids] @n.xota.xbpa.xb6o.nsg13_lv_pmos[ids] @n.xota.xbpa.xb5o.nsg13_lv_pmos[ids] @n.xota.xm6b.nsg13_lv_nmos[ids] @n.xota.xm5b.nsg13_lv_nmos[ids] @n.xota.xm3b.nsg13_lv_pmos[ids] @n.xota.xbnb.xb0.nsg13_lv_pmos[ids] @n.xota.xbnb.xb6o.nsg13_lv_nmos[ids] @n.xota.xbnb.xb5o.nsg13_lv_nmos[ids] @n.xota.xbpb.xb0.nsg13_lv_nmos[ids] @n.xota.xbpb.xb6o.nsg13_lv_pmos[ids] @n.xota.xbpb.xb5o.nsg13_lv_pmos[ids]
save @n.xota.xm0.nsg13_lv_pmos[vds] @n.xota.xm0.nsg13_lv_pmos[vdss] @n.xota.xm1a.nsg13_lv_pmos[vds] @n.xota.xm1a.nsg13_lv_pmos[vdss] @n.xota.xm3a.nsg13_lv_pmos[vds] @n.xota.xm3a.nsg13_lv_pmos[vdss] @n.xota.xm4a.nsg13_lv_pmos[vds] @n.xota.xm4a.nsg13_lv_pmos[vdss] @n.xota.xm5a.nsg13_lv_nmos[vds] @n.xota.xm5a.nsg13_lv_nmos[vdss] @n.xota.xm6a.nsg13_lv_nmos[vds] @n.xota.xm6a.nsg13_lv_nmos[vdss] @n.xota.xbna.xb0.nsg13_lv_pmos[vds] @n.xota.xbna.xb0.nsg13_lv_pmos[vdss] @n.xota.xbna.xb1o.nsg13_lv_pmos[vds] @n.xota.xbna.xb1o.nsg13_lv_pmos[vdss] @n.xota.xbna.xb6o.nsg13_lv_nmos[vds] @n.xota.xbna.xb6o.nsg13_lv_nmos[vdss] @n.xota.xbna.xb5o.nsg13_lv_nmos[vds] @n.xota.xbna.xb5o.nsg13_lv_nmos[vdss] @n.xota.xbna.xb3o.nsg13_lv_pmos[vds] @n.xota.xbna.xb3o.nsg13_lv_pmos[vdss] @n.xota.xbpa.xb0.nsg13_lv_nmos[vds] @n.xota.xbpa.xb0.nsg13_lv_nmos[vdss] @n.xota.xbpa.xb1o.nsg13_lv_nmos[vds] @n.xota.xbpa.xb1o.nsg13_lv_nmos[vdss] @n.xota.xbpa.xb6o.nsg13_lv_pmos[vds] @n.xota.xbpa.xb6o.nsg13_lv_pmos[vdss] @n.xota.xbpa.xb5o.nsg13_lv_pmos[vds] @n.xota.xbpa.xb5o.nsg13_lv_pmos[vdss] @n.xota.xbpa.xb3o.nsg13_lv_nmos[vds] @n.xota.xbpa.xb3o.nsg13_lv_nmos[vdss] @n.xota.xm1b.nsg13_lv_pmos[vds] @n.xota.xm1b.nsg13_lv_pmos[vdss] @n.xota.xm3b.nsg13_lv_pmos[vds] @n.xota.xm3b.nsg13_lv_pmos[vdss] @n.xota.xm4b.nsg13_lv_pmos[vds] @n.xota.xm4b.nsg13_lv_pmos[vdss] @n.xota.xm5b.nsg13_lv_nmos[vds] @n.xota.xm5b.nsg13_lv_nmos[vdss] @n.xota.xm6b.nsg13_lv_nmos[vds] @n.xota.xm6b.nsg13_lv_nmos[vdss] @n.xota.xbnb.xb0.nsg13_lv_pmos[vds] @n.xota.xbnb.xb0.nsg13_lv_pmos[vdss] @n.xota.xbnb.xb1o.nsg13_lv_pmos[vds] @n.xota.xbnb.xb1o.nsg13_lv_pmos[vdss] @n.xota.xbnb.xb6o.nsg13_lv_nmos[vds] @n.xota.xbnb.xb6o.nsg13_lv_nmos[vdss] @n.xota.xbnb.xb5o.nsg13_lv_nmos[vds] @n.xota.xbnb.xb5o.nsg13_lv_nmos[vdss] @n.xota.xbnb.xb3o.nsg13_lv_pmos[vds] @n.xota.xbnb.xb3o.nsg13_lv_pmos[vdss] @n.xota.xbpb.xb0.nsg13_lv_nmos[vds] @n.xota.xbpb.xb0.nsg13_lv_nmos[vdss] @n.xota.xbpb.xb1o.nsg13_lv_nmos[vds] @n.xota.xbpb.xb1o.nsg13_lv_nmos[vdss] @n.xota.xbpb.xb6o.nsg13_lv_pmos[vds] @n.xota.xbpb.xb6o.nsg13_lv_pmos[vdss] @n.xota.xbpb.xb5o.nsg13_lv_pmos[vds] @n.xota.xbpb.xb5o.nsg13_lv_pmos[vdss] @n.xota.xbpb.xb3o.nsg13_lv_nmos[vds] @n.xota.xbpb.xb3o.nsg13_lv_nmos[vdss]
{% endif %}
op

{% if extracted %}
* Judge the bias by the OTA's supply current against its predicted value; no figure counts
* without it
let supply_ratio = i(vota) / i_supply
print supply_ratio
if abs(supply_ratio - 1) > supply_window
{% else %}
* Judge the bias by its branch currents against their sized values; no figure counts without it
let bias_tail = @n.xota.xm0.nsg13_lv_pmos[ids] / i_tail
let bias_sink_a = @n.xota.xm6a.nsg13_lv_nmos[ids] / i_sink
let bias_cas_a = @n.xota.xm5a.nsg13_lv_nmos[ids] / i_cas
let bias_source_a = @n.xota.xm3a.nsg13_lv_pmos[ids] / i_cas
let bias_btailn_a = @n.xota.xbna.xb0.nsg13_lv_pmos[ids] / i_btailn
let bias_foldn_a = @n.xota.xbna.xb6o.nsg13_lv_nmos[ids] / i_foldn
let bias_boostn_a = @n.xota.xbna.xb5o.nsg13_lv_nmos[ids] / i_boostn
let bias_btailp_a = @n.xota.xbpa.xb0.nsg13_lv_nmos[ids] / i_btailp
let bias_foldp_a = @n.xota.xbpa.xb6o.nsg13_lv_pmos[ids] / i_foldp
let bias_boostp_a = @n.xota.xbpa.xb5o.nsg13_lv_pmos[ids] / i_boostp
let bias_sink_b = @n.xota.xm6b.nsg13_lv_nmos[ids] / i_sink
let bias_cas_b = @n.xota.xm5b.nsg13_lv_nmos[ids] / i_cas
let bias_source_b = @n.xota.xm3b.nsg13_lv_pmos[ids] / i_cas
let bias_btailn_b = @n.xota.xbnb.xb0.nsg13_lv_pmos[ids] / i_btailn
let bias_foldn_b = @n.xota.xbnb.xb6o.nsg13_lv_nmos[ids] / i_foldn
let bias_boostn_b = @n.xota.xbnb.xb5o.nsg13_lv_nmos[ids] / i_boostn
let bias_btailp_b = @n.xota.xbpb.xb0.nsg13_lv_nmos[ids] / i_btailp
let bias_foldp_b = @n.xota.xbpb.xb6o.nsg13_lv_pmos[ids] / i_foldp
let bias_boostp_b = @n.xota.xbpb.xb5o.nsg13_lv_pmos[ids] / i_boostp
compose bias_main values $&bias_tail $&bias_sink_a $&bias_cas_a $&bias_source_a $&bias_sink_b $&bias_cas_b $&bias_source_b
compose bias_boosters values $&bias_btailn_a $&bias_foldn_a $&bias_boostn_a $&bias_btailp_a $&bias_foldp_a $&bias_boostp_a $&bias_btailn_b $&bias_foldn_b $&bias_boostn_b $&bias_btailp_b $&bias_foldp_b $&bias_boostp_b
let bias_worst = vecmax(abs(bias_main - 1))
let booster_worst = vecmax(abs(bias_boosters - 1))
print bias_tail bias_sink_a bias_cas_a bias_source_a bias_btailn_a bias_foldn_a bias_boostn_a bias_btailp_a bias_foldp_a bias_boostp_a bias_sink_b bias_cas_b bias_source_b bias_btailn_b bias_foldn_b bias_boostn_b bias_btailp_b bias_foldp_b bias_boostp_b
print bias_worst booster_worst
if bias_worst > bias_window or booster_worst > booster_window
{% endif %}
  echo "bias_off = 1"
else
  echo "bias_off = 0"

{% if extracted %}
  let out_cm = (v(outp) + v(outn)) / 2
  let out_diff = v(outp) - v(outn)
  print out_cm out_diff
{% else %}
  let gm1 = @n.xota.xm1a.nsg13_lv_pmos[gm]
  let out_cm = (v(outp) + v(outn)) / 2
  let out_diff = v(outp) - v(outn)
  print gm1 out_cm out_diff
  print v(xota.tail) v(xota.xa) v(xota.fa) v(xota.gna) v(xota.gpa) v(cmfb) v(vbcm) v(vbp) v(vbn)
{% endif %}

  * Gain, crossover and phase margin at mid-swing
  ac dec 40 1 100g
  let gain = v(outp) - v(outn)
  let gain_db = db(gain)
  let phase_deg = 180 / pi * cph(gain)
  meas ac a0_db find gain_db at=10
  meas ac gbw_hz when gain_db=0 fall=1
  meas ac phase_gbw find phase_deg at=$&gbw_hz
  let pm_ol_deg = 180 + phase_gbw
  print pm_ol_deg

  * The single-pole extrapolation |A| f at 10 MHz, and the phase margin where |A| beta = 1
  meas ac gain_10meg find gain_db at=10meg
  let gbw_1pole_hz = 1e7 * 10 ^ (gain_10meg / 20)
  meas ac f_loop_hz when gain_db=$&loop_gain_db fall=1
  meas ac phase_loop find phase_deg at=$&f_loop_hz
  let pm_loop_deg = 180 + phase_loop
  print gbw_1pole_hz pm_loop_deg

  * Gain with each output at vcm +- swing/4, the target raised in steps so the op follows its branch
  foreach fraction 0.25 0.5 0.75 1
    let step_target = $fraction * edge_target
    alter vtarget dc = $&step_target
    op
  end
  let edge_diff = v(outp) - v(outn)
  print edge_diff

{% if not extracted %}
  * VDS - Vdsat of every device with half A's output at the lower edge and half B's at the upper
  let margin_m0 = @n.xota.xm0.nsg13_lv_pmos[vds] - @n.xota.xm0.nsg13_lv_pmos[vdss]
  let margin_m1a = @n.xota.xm1a.nsg13_lv_pmos[vds] - @n.xota.xm1a.nsg13_lv_pmos[vdss]
  let margin_m3a = @n.xota.xm3a.nsg13_lv_pmos[vds] - @n.xota.xm3a.nsg13_lv_pmos[vdss]
  let margin_m4a = @n.xota.xm4a.nsg13_lv_pmos[vds] - @n.xota.xm4a.nsg13_lv_pmos[vdss]
  let margin_m5a = @n.xota.xm5a.nsg13_lv_nmos[vds] - @n.xota.xm5a.nsg13_lv_nmos[vdss]
  let margin_m6a = @n.xota.xm6a.nsg13_lv_nmos[vds] - @n.xota.xm6a.nsg13_lv_nmos[vdss]
  let margin_bn0a = @n.xota.xbna.xb0.nsg13_lv_pmos[vds] - @n.xota.xbna.xb0.nsg13_lv_pmos[vdss]
  let margin_bn1a = @n.xota.xbna.xb1o.nsg13_lv_pmos[vds] - @n.xota.xbna.xb1o.nsg13_lv_pmos[vdss]
  let margin_bn6a = @n.xota.xbna.xb6o.nsg13_lv_nmos[vds] - @n.xota.xbna.xb6o.nsg13_lv_nmos[vdss]
  let margin_bn5a = @n.xota.xbna.xb5o.nsg13_lv_nmos[vds] - @n.xota.xbna.xb5o.nsg13_lv_nmos[vdss]
  let margin_bn3a = @n.xota.xbna.xb3o.nsg13_lv_pmos[vds] - @n.xota.xbna.xb3o.nsg13_lv_pmos[vdss]
  let margin_bp0a = @n.xota.xbpa.xb0.nsg13_lv_nmos[vds] - @n.xota.xbpa.xb0.nsg13_lv_nmos[vdss]
  let margin_bp1a = @n.xota.xbpa.xb1o.nsg13_lv_nmos[vds] - @n.xota.xbpa.xb1o.nsg13_lv_nmos[vdss]
  let margin_bp6a = @n.xota.xbpa.xb6o.nsg13_lv_pmos[vds] - @n.xota.xbpa.xb6o.nsg13_lv_pmos[vdss]
  let margin_bp5a = @n.xota.xbpa.xb5o.nsg13_lv_pmos[vds] - @n.xota.xbpa.xb5o.nsg13_lv_pmos[vdss]
  let margin_bp3a = @n.xota.xbpa.xb3o.nsg13_lv_nmos[vds] - @n.xota.xbpa.xb3o.nsg13_lv_nmos[vdss]
  let margin_m1b = @n.xota.xm1b.nsg13_lv_pmos[vds] - @n.xota.xm1b.nsg13_lv_pmos[vdss]
  let margin_m3b = @n.xota.xm3b.nsg13_lv_pmos[vds] - @n.xota.xm3b.nsg13_lv_pmos[vdss]
  let margin_m4b = @n.xota.xm4b.nsg13_lv_pmos[vds] - @n.xota.xm4b.nsg13_lv_pmos[vdss]
  let margin_m5b = @n.xota.xm5b.nsg13_lv_nmos[vds] - @n.xota.xm5b.nsg13_lv_nmos[vdss]
  let margin_m6b = @n.xota.xm6b.nsg13_lv_nmos[vds] - @n.xota.xm6b.nsg13_lv_nmos[vdss]
  let margin_bn0b = @n.xota.xbnb.xb0.nsg13_lv_pmos[vds] - @n.xota.xbnb.xb0.nsg13_lv_pmos[vdss]
  let margin_bn1b = @n.xota.xbnb.xb1o.nsg13_lv_pmos[vds] - @n.xota.xbnb.xb1o.nsg13_lv_pmos[vdss]
  let margin_bn6b = @n.xota.xbnb.xb6o.nsg13_lv_nmos[vds] - @n.xota.xbnb.xb6o.nsg13_lv_nmos[vdss]
  let margin_bn5b = @n.xota.xbnb.xb5o.nsg13_lv_nmos[vds] - @n.xota.xbnb.xb5o.nsg13_lv_nmos[vdss]
  let margin_bn3b = @n.xota.xbnb.xb3o.nsg13_lv_pmos[vds] - @n.xota.xbnb.xb3o.nsg13_lv_pmos[vdss]
  let margin_bp0b = @n.xota.xbpb.xb0.nsg13_lv_nmos[vds] - @n.xota.xbpb.xb0.nsg13_lv_nmos[vdss]
  let margin_bp1b = @n.xota.xbpb.xb1o.nsg13_lv_nmos[vds] - @n.xota.xbpb.xb1o.nsg13_lv_nmos[vdss]
  let margin_bp6b = @n.xota.xbpb.xb6o.nsg13_lv_pmos[vds] - @n.xota.xbpb.xb6o.nsg13_lv_pmos[vdss]
  let margin_bp5b = @n.xota.xbpb.xb5o.nsg13_lv_pmos[vds] - @n.xota.xbpb.xb5o.nsg13_lv_pmos[vdss]
  let margin_bp3b = @n.xota.xbpb.xb3o.nsg13_lv_nmos[vds] - @n.xota.xbpb.xb3o.nsg13_lv_nmos[vdss]
  print margin_m0 margin_m1a margin_m3a margin_m4a margin_m5a margin_m6a margin_bn0a margin_bn1a margin_bn6a margin_bn5a margin_bn3a margin_bp0a margin_bp1a margin_bp6a margin_bp5a margin_bp3a margin_m1b margin_m3b margin_m4b margin_m5b margin_m6b margin_bn0b margin_bn1b margin_bn6b margin_bn5b margin_bn3b margin_bp0b margin_bp1b margin_bp6b margin_bp5b margin_bp3b

{% endif %}
  ac dec 10 1 100
  let gain_edge = db(v(outp) - v(outn))
  meas ac a0_edge_db find gain_edge at=10
end
.endc

.end
