* ota_fc open-loop differential gain in the amplify phase

* Each output carries the array of its side with every bottom plate at vcm, its sum port on the
* input of the opposite sign, and cload. The inputs are ideal sources, so the arrays load the
* outputs and close no loop. Two DC servos through 1 TH inductors set the operating point and
* vanish in the AC analysis: one balances the outputs about a target, and one holds cmfb at
* vbcm + k (output common mode - vcm), where the SC CMFB sets it at k = 1.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../design/pga1db/params.spice
.include ../netlist/ota_fc.spice
.include ../netlist/caparray.spice
.include ota_bias.spice

.temp 27
.param vsupply = vdd_nominal
.param k_cm = 1
.param swing_vpp = 0.8
.param beta_loop = 0.12
.csparam edge_target = {swing_vpp / 2}
.csparam loop_gain_db = {-20 * log10(beta_loop)}

* Supply, common modes and clocks (p1 low, p2 high)
VDD VDD 0 {vsupply}
VCM vcm 0 {vcm}
VP1 p1 0 0
VP2 p2 0 {vsupply}
Xbias vbp vbn vbcm vrefn vrefp vcnb vcpb VDD 0 ota_bias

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

Xota inp inn outp outn cmfb vcm p1 p2 vbp vbn vbcm vrefn vrefp vcnb vcpb VDD 0 ota_fc

* Feedback arrays in the amplify phase and the load
XCP inn outp vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 caparray
XCN inp outn vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm vcm 0 caparray
CLP outp 0 {cload}
CLN outn 0 {cload}

.control
set noaskquit
set numdgt = 7
save all @n.xota.xm1a.nsg13_lv_pmos[gm]
op
let gm1 = @n.xota.xm1a.nsg13_lv_pmos[gm]
let out_cm = (v(outp) + v(outn)) / 2
let out_diff = v(outp) - v(outn)
print gm1 out_cm out_diff
print v(xota.tail) v(xota.xa) v(xota.fa) v(xota.gna) v(xota.gpa) v(cmfb) v(vbcm) v(vbp) v(vbn)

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
ac dec 10 1 100
let gain_edge = db(v(outp) - v(outn))
meas ac a0_edge_db find gain_edge at=10
.endc

.end
