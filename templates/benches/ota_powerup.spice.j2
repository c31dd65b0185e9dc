* ota_fc power-up from 0 V with its bias block and SC CMFB, the clocks running
{{ spice_banner }}

* The OTA sits in the stage's loop as in the step bench: the arrays on the summing nodes, the
* summing nodes reset to vcmi in p1e, the outputs reset to vcm in p1, and the input sampled in
* p1 at the code under test. Every node starts at 0 V and the supply ramps up over t_ramp. The
* clocks and references follow the supply, as the stage's drivers would. No node is set: the
* bias block, the boosted cascodes and the CMFB node must find their operating point alone.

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
.param t_ramp = 10n
.param code_under_test = 0
* The runner sets gain_code to the drawn gain at the code under test
.param gain_code = 1
.param vsel = 1
.param v_target = {{ "%g" | format(spec.swing_vpp / 2) }}
.param v_in = {v_target / gain_code}
.param cycles = 120
.param cm_band = 0.01
.param expect_tail = {ota_i_tail}
.param expect_sink = {ota_i_sink}
.param expect_cas = {ota_i_cas}
.param expect_btailn = {ota_i_btailn}
.param expect_foldn = {ota_i_foldn}
.param expect_boostn = {ota_i_boostn}
.param expect_btailp = {ota_i_btailp}
.param expect_foldp = {ota_i_foldp}
.param expect_boostp = {ota_i_boostp}
.param supply_expected = 0.001
.param bias_window = 0.1
.param booster_window = 0.2
.csparam bias_window = {bias_window}
.csparam booster_window = {booster_window}
.csparam cm_band = {cm_band}
.csparam i_tail = {expect_tail}
.csparam i_sink = {expect_sink}
.csparam i_cas = {expect_cas}
.csparam i_btailn = {expect_btailn}
.csparam i_foldn = {expect_foldn}
.csparam i_boostn = {expect_boostn}
.csparam i_btailp = {expect_btailp}
.csparam i_foldp = {expect_foldp}
.csparam i_boostp = {expect_boostp}
.csparam i_supply = {supply_expected}

* Cycle timing: cycle n starts with p1 at (n - 1) t_period; its sample is the end of its p2
.param t_period = {1 / fs}
.param t_half = {0.5 / fs}
.param t_amp = {t_half - t_nonoverlap}
.param t_edge = 0.1n
.param t_stop = {cycles * t_period}
.csparam ramp_time = {t_ramp}
.csparam period = {t_period}
.csparam sample_offset = {t_half + t_amp - t_edge}
.csparam cycle_count = {cycles}
.csparam stop_time = {t_stop}
.csparam clock_hz = {fs}

* Supply from 0 V, and the references and clocks as shares of it
VDD VDD 0 PWL(0 0 {t_ramp} {vsupply})
BVCM vcm 0 V = vcm * v(VDD) / vsupply
BVCMI vcmi 0 V = vcmi * v(VDD) / vsupply
Vcode code 0 {code_under_test}
Xbias vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf VDD 0 bias_cgm

* Clocks: p1 falls t_nonoverlap before p2 rises, p1e falls t_early before p1
VU1 u1 0 PULSE(0 1 0 {t_edge} {t_edge} {t_half - t_nonoverlap - 2 * t_edge} {t_period})
VU1E u1e 0 PULSE(0 1 0 {t_edge} {t_edge} {t_half - t_nonoverlap - t_early - 2 * t_edge} {t_period})
VU2 u2 0 PULSE(0 1 {t_half} {t_edge} {t_edge} {t_amp - 2 * t_edge} {t_period})
BP1 p1 0 V = v(u1) * v(VDD)
BP1E p1e 0 V = v(u1e) * v(VDD)
BP2 p2 0 V = v(u2) * v(VDD)

* Input: a constant differential input that gives +v_target at the output in every sample
EINP vinp 0 vol = 'v(vcm) + v_in / 2 * v(VDD) / vsupply'
EINN vinn 0 vol = 'v(vcm) - v_in / 2 * v(VDD) / vsupply'

* Switch controls, 1 for closed
.model switch sw vt=0.5 vh=0 ron=10 roff=1e12
BR1 r1 0 V = v(u1)
BR1E r1e 0 V = v(u1e)
BI0 ci0 0 V = v(u1)
BV0 cv0 0 V = v(u2)
{% for k in range(1, segments) %}
BI{{ k }} ci{{ k }} 0 V = v(u1) * v(s{{ k }})
BV{{ k }} cv{{ k }} 0 V = max(v(u2), v(u1) * (1 - v(s{{ k }})))
{% endfor %}

* Resets
SSUMP inn vcmi r1e 0 switch
SSUMN inp vcmi r1e 0 switch
SOUTP outp vcm r1 0 switch
SOUTN outn vcm r1 0 switch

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
Xota inp inn outp outn cmfb vcm p1 p2 vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf VDD 0 ota_fc
XCP inn outp {% for k in range(segments) %}bp{{ k }} {% endfor %}0 caparray
XCN inp outn {% for k in range(segments) %}bn{{ k }} {% endfor %}0 caparray
CLP outp 0 {cload}
CLN outn 0 {cload}

{% set main = [("tail", "xm0", "pmos", "i_tail"),
               ("sink_a", "xm6a", "nmos", "i_sink"), ("cas_a", "xm5a", "nmos", "i_cas"),
               ("source_a", "xm3a", "pmos", "i_cas"),
               ("sink_b", "xm6b", "nmos", "i_sink"), ("cas_b", "xm5b", "nmos", "i_cas"),
               ("source_b", "xm3b", "pmos", "i_cas")] %}
{% set parts = [("btailn", "xbn", "xb0", "pmos", "i_btailn"), ("foldn", "xbn", "xb6o", "nmos", "i_foldn"),
                ("boostn", "xbn", "xb5o", "nmos", "i_boostn"), ("btailp", "xbp", "xb0", "nmos", "i_btailp"),
                ("foldp", "xbp", "xb6o", "pmos", "i_foldp"), ("boostp", "xbp", "xb5o", "pmos", "i_boostp")] %}
{% set collected = namespace(boosters=[]) %}
{% for half in ("a", "b") %}
{% for branch, booster, device, kind, expected in parts %}
{% set collected.boosters = collected.boosters + [(branch ~ "_" ~ half, booster ~ half ~ "." ~ device, kind, expected)] %}
{% endfor %}
{% endfor %}
{% set boosters = collected.boosters %}
.control
set noaskquit
set numdgt = 7
save v(VDD) v(outp) v(outn) v(vcm) v(cmfb) v(vbcm) i(vdd)
{% for name, device, kind, expected in main + boosters %}
save @n.xota.{{ device }}.nsg13_lv_{{ kind }}[ids]
{% endfor %}
* The largest step is 0.25 ns: at tt it gives the same first valid sample, and every figure at
* the end within 0.3 %, as 0.1 ns does, in half the CPU time
tran 0.1n $&stop_time 0 0.25n

* Each branch over its sized current, the worst of each group, and the outputs' common mode. The
* worst is built as max(a, b) = (a + b + |a - b|) / 2, because ngspice has no elementwise max.
{% for name, device, kind, expected in main + boosters %}
let bias_{{ name }} = @n.xota.{{ device }}.nsg13_lv_{{ kind }}[ids] / {{ expected }}
{% endfor %}
let main_worst = abs(bias_tail - 1)
{% for name, device, kind, expected in main[1:] %}
let main_worst = 0.5 * (main_worst + abs(bias_{{ name }} - 1) + abs(main_worst - abs(bias_{{ name }} - 1)))
{% endfor %}
let booster_worst = abs(bias_{{ boosters[0][0] }} - 1)
{% for name, device, kind, expected in boosters[1:] %}
let booster_worst = 0.5 * (booster_worst + abs(bias_{{ name }} - 1) + abs(booster_worst - abs(bias_{{ name }} - 1)))
{% endfor %}
let cm_error = 0.5 * (v(outp) + v(outn)) - v(vcm)
let supply_ratio_t = -i(vdd) / i_supply

* Judge every sample; the power-up ends with the first sample of the last unbroken run of valid ones
let sample = 1
let first_valid = 0
let valid_run = 0
while sample le cycle_count
  let t_sample = (sample - 1) * period + sample_offset
  meas tran at_main find main_worst at=$&t_sample
  meas tran at_booster find booster_worst at=$&t_sample
  meas tran at_cm find cm_error at=$&t_sample
  meas tran at_cmfb find v(cmfb) at=$&t_sample
  let cm_mv = 1e3 * at_cm
  echo "sample $&sample $&t_sample main $&at_main booster $&at_booster cm_mv $&cm_mv cmfb $&at_cmfb"
  if at_main le bias_window and at_booster le booster_window and abs(at_cm) le cm_band
    if valid_run eq 0
      let first_valid = sample
    end
    let valid_run = valid_run + 1
  else
    let valid_run = 0
  end
  let sample = sample + 1
end
let samples = sample - 1
let last_sample = (cycle_count - 1) * period + sample_offset
let first_time = (first_valid - 1) * period + sample_offset
let powerup_ns = 1e9 * (first_time - ramp_time)
let clock_mhz = 1e-6 * clock_hz
print clock_mhz samples first_valid valid_run powerup_ns

* Every branch, the common mode and the supply current at the last sample
{% for name, device, kind, expected in main + boosters %}
meas tran end_{{ name }} find bias_{{ name }} at=$&last_sample
{% endfor %}
meas tran end_cm find cm_error at=$&last_sample
meas tran end_cmfb find v(cmfb) at=$&last_sample
meas tran end_vbcm find v(vbcm) at=$&last_sample
meas tran supply_ratio find supply_ratio_t at=$&last_sample
let cm_end_mv = 1e3 * end_cm
let cmfb_end_mv = 1e3 * end_cmfb
let vbcm_end_mv = 1e3 * end_vbcm
print cm_end_mv cmfb_end_mv vbcm_end_mv supply_ratio
.endc

.end
