* {{ spec.name }}: gain at every code, settling, swing and supply current of the stage
{{ spice_banner }}

* Cycles in order: the offset at code 0 with no input, each code's gain with alternating signs,
* the small-signal gain at the top code, codes {{ settle_codes | join(", ") }} held at + and - half
* the swing, and the swing ladder at the top code. The last output of each amplify phase is read
* {{ edge }} ns before p2 starts to fall, and a held phase lasts {{ hold }} ns longer, ten of the
* slowest predicted time constants.

* Selection sources from words.txt; node code carries the code number
.include $ROOT/{{ design }}/select.spice
.param vsel = {vdd}

* Supply, references and loads
VDD VDD 0 {vdd}
VCM vcm 0 {{ "%g" % spec.vcm }}
VCMI vcmi 0 {{ "%g" % spec.vcmi }}
CLP outp 0 {{ "%g" % spec.load_pf }}p
CLN outn 0 {{ "%g" % spec.load_pf }}p

* Code and differential input per cycle, changed at the p2 rising edge before it
Vcode code 0 PWL({{ code_pwl }})
VD vd 0 PWL({{ input_pwl }})
EINP inp 0 vol = '{{ "%g" % spec.vcm }} + v(vd) / 2'
EINN inn 0 vol = '{{ "%g" % spec.vcm }} - v(vd) / 2'

* Clocks: p1 falls {{ "%g" % spec.nonoverlap_ns }} ns before p2 rises, p1e {{ "%g" % spec.early_ns }} ns before p1; the first cycle starts in p1
{% for name, points in clocks %}
V{{ name | upper }} {{ name }} 0 PWL({{ points }})
{% endfor %}

Xdut inp inn outp outn vcm vcmi {{ selects }} p1 p1e p2 VDD 0 {{ top }}

* The SC CMFB's node has no DC path, so the operating point holds it where the output resets
* carry no current, which a DC sweep of this source finds; the switch lets go after 1 ps
Vhold hold 0 {vdd / 2}
Shold xdut.cmfb hold hctl 0 holdswitch
.model holdswitch sw vt=0.5 vh=0 ron=1 roff=1e15
Vhctl hctl 0 PWL(0 1 1p 1 1.1p 0)
.csparam supply = {vdd}

.control
set noaskquit
set numdgt = 7

* Find the CMFB level
let low = supply - 0.7
let high = supply - 0.1
dc vhold $&low $&high 0.002
meas dc cmfb_level when i(VCM)=0
alter vhold dc = $&cmfb_level

{% if tight %}
option reltol=1e-4
{% endif %}
tran {{ step }}n {{ stop }}n 0 {{ largest }}n
{% if save %}
wrdata {{ save }} v(outp)-v(outn)
{% endif %}
let vod = v(outp) - v(outn)

* Output at the start of each amplify phase, at its normal end and at the end of its hold
{% for cycle in plan %}
meas tran {{ cycle.label }}_r find vod at={{ cycle.rise }}n
meas tran {{ cycle.label }}_e find vod at={{ cycle.end }}n
{% if cycle.final %}
meas tran {{ cycle.label }}_f find vod at={{ cycle.final }}n
{% endif %}
{% endfor %}

{% if gain_inputs %}
* Gain at each code from the offset cycle, and the steps
{% for code, v_in in gain_inputs %}
let gain{{ code }} = (g{{ code }}_e - off_e) / {{ v_in }}
{% endfor %}
let code0_db = 20 * log10(gain0)
print code0_db
{% for code, _ in gain_inputs[1:] %}
let step_db = 20 * log10(gain{{ code }} / gain{{ code - 1 }})
print step_db
{% endfor %}

* Supply current over whole cycles at the top code
meas tran idd_mean avg i(VDD) from={{ idd_from }}n to={{ idd_to }}n
let idd_ma = -1000 * idd_mean
print idd_ma
{% endif %}

* Settling error at the end of the amplify phase against the held output, and static error
* against the drawn gain
{% for label, v_in, gain in held %}
let err_pct = 100 * abs({{ label }}_e - {{ label }}_f) / abs({{ label }}_f - {{ label }}_r)
print err_pct
let static_err_pct = 100 * (({{ label }}_f - off_e) / {{ v_in }} / {{ gain }} - 1)
print static_err_pct
{% endfor %}

{% if ladder %}
* Swing: each sign's ladder holds while every rung settles within {{ "%g" % spec.settling_pct }} % and stays within
* {{ limit_db }} dB of the small-signal gain; the swing is the lesser of the two signs' ladders
let gain_small = (sp_e - sm_e) / {{ small_span }}
{% for side, steps in ladder %}
let run_{{ side }} = 1
let vpp_{{ side }} = 0
{% for label, v_in, rise in steps %}
let settled = 100 * abs({{ label }}_e - {{ label }}_f) / abs({{ label }}_f - {{ label }}_r) le {{ "%g" % spec.settling_pct }}
let linear = abs(20 * log10(({{ label }}_f - off_e) / (gain_small * {{ v_in }}))) le {{ limit_db }}
let run_{{ side }} = run_{{ side }} * settled * linear
let vpp_{{ side }} = vpp_{{ side }} + run_{{ side }} * {{ rise }}
{% endfor %}
{% endfor %}
let vpp = vpp_plus
if vpp_minus < vpp_plus
  let vpp = vpp_minus
end
print vpp_plus vpp_minus
print vpp
{% endif %}
.endc
.end
