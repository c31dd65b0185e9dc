* OTA bias stand-in for the testbenches

* Ideal currents into masters of the OTA's own geometry, with the sizes, currents and levels from
* params.spice, each current times bias_scale (the constant-gm bias's current at the bench's
* condition over its value at tt, 27 C). The bias block replaces this subcircuit once it is designed.

* Each tail, sink, source and fold master holds its drain at the level its OTA device sees, as a
* cascoded mirror of the bias block would: a zero-volt source holds the drain there, and a
* current-controlled source returns the master's drain current to its gate node, which makes the
* gate a diode of that current. A diode clamps each gate within a diode drop of its rail, because
* without it the loop finds a false point where a master carries its current by gate leakage,
* with its gate ten volts beyond the rail.
.model clamp d

.subckt ota_bias vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf VDD VSS

* Tail and booster_n tail: m0's master at the tail level
XMP dp vbp VDD VDD sg13_lv_pmos w={ota_w_m0} l={ota_l_m0} ng={ota_ng_m0} m=1
VMP dp lp 0
VLP lp VSS {ota_vtail}
IMP vbp VSS {bias_scale * ota_i_tail}
FMP VSS vbp VMP 1
DMP vbp VDD clamp

* Sinks at vrefn
XMN dn vbn VSS VSS sg13_lv_nmos w={ota_w_m6} l={ota_l_m6} ng={ota_ng_m6} m=1
VMN vrefn dn 0
IMN VDD vbn {bias_scale * ota_i_sink}
FMN vbn VSS VMN 1
DMN VSS vbn clamp

* CMFB reference for the PMOS sources at vrefp
XMC dc vbcm VDD VDD sg13_lv_pmos w={ota_w_m3} l={ota_l_m3} ng={ota_ng_m3} m=1
VMC dc vrefp 0
IMC vbcm VSS {bias_scale * ota_i_cas}
FMC VSS vbcm VMC 1
DMC vbcm VDD clamp

* booster_n folding sinks at vfoldn
XMNF dnf vbnf VSS VSS sg13_lv_nmos w={ota_w_bn6} l={ota_l_bn6} ng={ota_ng_bn6} m=1
VMNF lnf dnf 0
VLNF lnf VSS {ota_vfoldn}
IMNF VDD vbnf {bias_scale * ota_i_foldn}
FMNF vbnf VSS VMNF 1
DMNF VSS vbnf clamp

* booster_p tail at its source level, and its folding sources at vfoldp below VDD
XMPT dpt vbpt VSS VSS sg13_lv_nmos w={ota_w_bp0} l={ota_l_bp0} ng={ota_ng_bp0} m=1
VMPT lpt dpt 0
VLPT VDD lpt {ota_vbtailp_drop}
IMPT VDD vbpt {bias_scale * ota_i_btailp}
FMPT vbpt VSS VMPT 1
DMPT VSS vbpt clamp
XMPF dpf vbpf VDD VDD sg13_lv_pmos w={ota_w_bp6} l={ota_l_bp6} ng={ota_ng_bp6} m=1
VMPF dpf lpf 0
VLPF VDD lpf {ota_vfoldp}
IMPF vbpf VSS {bias_scale * ota_i_foldp}
FMPF VSS vbpf VMPF 1
DMPF vbpf VDD clamp

* Booster references at the cascode sources
VRN vrefn VSS {ota_vrefn}
VRP VDD vrefp {ota_vrefp_drop}

* Booster cascode gates, each diode's source at its folding level
XDBN vcnb vcnb fn VSS sg13_lv_nmos w={ota_w_bn5} l={ota_l_bn5} ng={ota_ng_bn5} m=1
VFN fn VSS {ota_vfoldn}
IBN VDD vcnb {bias_scale * ota_i_boostn}
XDBP vcpb vcpb fp VDD sg13_lv_pmos w={ota_w_bp5} l={ota_l_bp5} ng={ota_ng_bp5} m=1
VFP VDD fp {ota_vfoldp}
IBP vcpb VSS {bias_scale * ota_i_boostp}

.ends
