* ota_fc closed-loop settling of the amplify phase at the code under test{{ ", extracted OTA" if extracted }}
{{ spice_banner }}

* Each side holds the array with its sum port on the OTA input of the opposite sign. Ideal
* switches do the stage's clocking: in p1e the summing nodes are reset to vcmi, in p1 the outputs
* are reset to vcm and the selected bottom plates take the input, and in p2 every bottom plate
* goes to vcm. The input makes the target +v_target and then -v_target differential, where
* v_target is half the spec's differential swing. Cycles 1 and 2 are normal, and the amplify
* phases of cycles 3 and 4 are held for t_hold, which gives the settled output of each sign.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../params.spice
.include ../select.spice
.include ../../../netlist/ota_fc.spice
.include ../../../netlist/caparray.spice
.include ../../../netlist/bias_cgm.spice

.temp 27
.param vsupply = vdd_nominal
.param code_under_test = 0
* The runner sets gain_code to the drawn gain at the code under test
.param gain_code = 1
.param vsel = 1
* Differential output target, the input that gives it at gain_code, and the settling band as a
* fraction of the step
.param v_target = {{ "%g" | format(spec.swing_vpp / 2) }}
.param v_in = {v_target / gain_code}
.param settle_band = {{ "%g" | format(spec.settling_pct / 100) }}
.csparam band = {settle_band}
.param t_hold = 120n
.param cmfb_start = 0.8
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

* Cycle timing: cycle n starts with p1 at s_n
.param t_period = {1 / fs}
.param t_half = {0.5 / fs}
.param t_amp = {t_half - t_nonoverlap}
.param t_edge = 0.1n
.param s2 = {t_period}
.param s3 = {2 * t_period}
.param s4 = {s3 + t_half + t_hold + t_nonoverlap}
.param t_stop = {s4 + t_half + t_hold}

* Timing and targets for the measurements
.csparam p2_1 = {t_half}
.csparam p2_2 = {s2 + t_half}
.csparam p2_3 = {s3 + t_half}
.csparam p2_4 = {s4 + t_half}
.csparam amp_time = {t_amp}
.csparam hold_time = {t_hold}
.csparam edge_time = {t_edge}
.csparam stop_time = {t_stop}

* Supply, references and code
VDD VDD 0 {vsupply}
VCM vcm 0 {vcm}
VCMI vcmi 0 {vcmi}
Vcode code 0 {code_under_test}
Xbias vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf VDD 0 bias_cgm

* Clocks: p1 falls t_nonoverlap before p2 rises, p1e falls t_early before p1
VP1 p1 0 PWL(0 {vsupply} {t_half - t_nonoverlap - t_edge} {vsupply} {t_half - t_nonoverlap} 0
+ {s2} 0 {s2 + t_edge} {vsupply} {s2 + t_half - t_nonoverlap - t_edge} {vsupply} {s2 + t_half - t_nonoverlap} 0
+ {s3} 0 {s3 + t_edge} {vsupply} {s3 + t_half - t_nonoverlap - t_edge} {vsupply} {s3 + t_half - t_nonoverlap} 0
+ {s4} 0 {s4 + t_edge} {vsupply} {s4 + t_half - t_nonoverlap - t_edge} {vsupply} {s4 + t_half - t_nonoverlap} 0)
VP1E p1e 0 PWL(0 {vsupply} {t_half - t_nonoverlap - t_early - t_edge} {vsupply} {t_half - t_nonoverlap - t_early} 0
+ {s2} 0 {s2 + t_edge} {vsupply} {s2 + t_half - t_nonoverlap - t_early - t_edge} {vsupply} {s2 + t_half - t_nonoverlap - t_early} 0
+ {s3} 0 {s3 + t_edge} {vsupply} {s3 + t_half - t_nonoverlap - t_early - t_edge} {vsupply} {s3 + t_half - t_nonoverlap - t_early} 0
+ {s4} 0 {s4 + t_edge} {vsupply} {s4 + t_half - t_nonoverlap - t_early - t_edge} {vsupply} {s4 + t_half - t_nonoverlap - t_early} 0)
VP2 p2 0 PWL(0 0 {t_half} 0 {t_half + t_edge} {vsupply} {t_half + t_amp - t_edge} {vsupply} {t_half + t_amp} 0
+ {s2 + t_half} 0 {s2 + t_half + t_edge} {vsupply} {s2 + t_half + t_amp - t_edge} {vsupply} {s2 + t_half + t_amp} 0
+ {s3 + t_half} 0 {s3 + t_half + t_edge} {vsupply} {s3 + t_half + t_hold - t_edge} {vsupply} {s3 + t_half + t_hold} 0
+ {s4 + t_half} 0 {s4 + t_half + t_edge} {vsupply} {t_stop} {vsupply})

* Input: the differential target alternates, changed while the bottom plates sit on vcm
VDIFF vd 0 PWL(0 {v_in} {t_half + 2n} {v_in} {t_half + 2n + t_edge} {-v_in}
+ {s2 + t_half + 2n} {-v_in} {s2 + t_half + 2n + t_edge} {v_in}
+ {s3 + t_half + 2n} {v_in} {s3 + t_half + 2n + t_edge} {-v_in})
EINP vinp 0 vol = 'vcm + v(vd) / 2'
EINN vinn 0 vol = 'vcm - v(vd) / 2'

* Switch controls, 1 for closed
.model switch sw vt=0.5 vh=0 ron=10 roff=1e12
BR1 r1 0 V = v(p1) / vsupply
BR1E r1e 0 V = v(p1e) / vsupply
BI0 ci0 0 V = v(p1) / vsupply
BV0 cv0 0 V = v(p2) / vsupply
{% for k in range(1, segments) %}
BI{{ k }} ci{{ k }} 0 V = v(p1) * v(s{{ k }}) / vsupply
BV{{ k }} cv{{ k }} 0 V = max(v(p2), v(p1) * (1 - v(s{{ k }}))) / vsupply
{% endfor %}

* Resets
SSUMP inn vcmi r1e 0 switch
SSUMN inp vcmi r1e 0 switch
SOUTP outp oreset r1 0 switch
SOUTN outn oreset r1 0 switch
VORESET oreset vcm 0

* Bottom plates: outp's array samples vinp, outn's array vinn
{% for k in range(segments) %}
SIP{{ k }} bp{{ k }} vinp ci{{ k }} 0 switch
SVP{{ k }} bp{{ k }} vcm cv{{ k }} 0 switch
{% endfor %}
{% for k in range(segments) %}
SIN{{ k }} bn{{ k }} vinn ci{{ k }} 0 switch
SVN{{ k }} bn{{ k }} vcm cv{{ k }} 0 switch
{% endfor %}

* Stage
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
XCP inn outp {% for k in range(segments) %}bp{{ k }} {% endfor %}0 caparray
XCN inp outn {% for k in range(segments) %}bn{{ k }} {% endfor %}0 caparray
CLP outp 0 {cload}
CLN outn 0 {cload}

* cmfb has no DC path in p1, so the operating point takes it from cmfb_start
.ic v(inp)={vcmi} v(inn)={vcmi} v(cmfb)={cmfb_start}

.control
set noaskquit
set numdgt = 7

{% if not extracted %}
save all @n.xota.xm3a.nsg13_lv_pmos[gm]
save @n.xota.xm0.nsg13_lv_pmos[ids] @n.xota.xm6a.nsg13_lv_nmos[ids] @n.xota.xm5a.nsg13_lv_nmos[ids] @n.xota.xm3a.nsg13_lv_pmos[ids] @n.xota.xbna.xb0.nsg13_lv_pmos[ids] @n.xota.xbna.xb6o.nsg13_lv_nmos[ids] @n.xota.xbna.xb5o.nsg13_lv_nmos[ids] @n.xota.xbpa.xb0.nsg13_lv_nmos[ids] @n.xota.xbpa.xb6o.nsg13_lv_pmos[ids] @n.xota.xbpa.xb5o.nsg13_lv_pmos[ids] @n.xota.xm6b.nsg13_lv_nmos[ids] @n.xota.xm5b.nsg13_lv_nmos[ids] @n.xota.xm3b.nsg13_lv_pmos[ids] @n.xota.xbnb.xb0.nsg13_lv_pmos[ids] @n.xota.xbnb.xb6o.nsg13_lv_nmos[ids] @n.xota.xbnb.xb5o.nsg13_lv_nmos[ids] @n.xota.xbpb.xb0.nsg13_lv_nmos[ids] @n.xota.xbpb.xb6o.nsg13_lv_pmos[ids] @n.xota.xbpb.xb5o.nsg13_lv_pmos[ids]
{% endif %}
op


{% if extracted %}
* Find the cmfb level at which the output resets carry no current: secant steps from vbcm
* and 10 mV above it. A plain op ignores .ic, so each step takes the initial point of a 1 ps
* transient, and the levels are kept in variables because each transient is a plot of its own.
let level = v(vbcm)
set level_a = "$&level"
alterparam cmfb_start = $level_a
reset
tran 0.5p 1p
let current = i(voreset)[0]
set current_a = "$&current"
let level = $level_a + 0.01
set level_b = "$&level"
repeat 4
  alterparam cmfb_start = $level_b
  reset
  tran 0.5p 1p
  let current = i(voreset)[0]
  set current_b = "$&current"
  let slope = ($current_b) - ($current_a)
  if abs(slope) > 1e-15
    let level = ($level_b) - ($current_b) * (($level_b) - ($level_a)) / slope
    set level_a = "$level_b"
    set current_a = "$current_b"
    set level_b = "$&level"
  end
end
let cmfb_level = $level_b
{% else %}
* Find the cmfb level at which the output resets carry no current: three Newton steps on the
* PMOS sources' gm from vbcm. A plain op ignores .ic, so each step takes the initial point of a
* 1 ps transient.
let cmfb_level = v(vbcm)
repeat 3
  alterparam cmfb_start = $&cmfb_level
  reset
  tran 0.5p 1p
  let cmfb_level = v(cmfb)[0] + i(voreset)[0] / (2 * @n.xota.xm3a.nsg13_lv_pmos[gm])
end
{% endif %}
print cmfb_level
alterparam cmfb_start = $&cmfb_level
reset
tran 0.5p 1p

{% if extracted %}
* Judge the bias by the OTA's supply current against its predicted value; no figure counts
* without it
let supply_ratio = i(vota)[0] / i_supply
print supply_ratio
if abs(supply_ratio - 1) > supply_window
{% else %}
* Judge the bias by its branch currents at the start of the run against their sized values; no
* figure counts without it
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

  tran 0.01n $&stop_time 0 0.05n
  let vod = v(outp) - v(outn)

  * Settled outputs at the end of the two holds
  let t_final_pos = p2_3 + hold_time - edge_time
  let t_final_neg = stop_time - edge_time
  meas tran v_final_pos find vod at=$&t_final_pos
  meas tran v_final_neg find vod at=$&t_final_neg

  * Per amplify phase: reset level, error where p2 starts to fall, and the last time outside the
  * settling band
  foreach phase 1 2 3 4
    let start = p2_$phase
    if $phase = 1 or $phase = 3
      let v_final = v_final_pos
    else
      let v_final = v_final_neg
    end
    if $phase < 3
      let window = amp_time - edge_time
    else
      let window = hold_time - edge_time
    end
    let t_end = start + amp_time - edge_time
    meas tran v_reset_$phase find vod at=$&start
    meas tran v_end_$phase find vod at=$&t_end
    let step = abs(v_final - v_reset_$phase)
    let err_pct_$phase = 100 * abs(v_end_$phase - v_final) / step
    let inside = (time ge start) * (time le start + window)
    let outside = inside * (abs(vod - v_final) gt band * step)
    let t_settle_ns_$phase = 1e9 * (vecmax(outside * time) - start)
    let settled_$phase = 1 - vecmax(outside * (time ge start + window - 2 * edge_time))
    print err_pct_$phase t_settle_ns_$phase settled_$phase
  end
end
.endc

.end
