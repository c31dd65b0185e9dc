* OTA bias stand-in for the testbenches

* Ideal currents into diode masters of the OTA's own geometry, with the sizes and levels from
* params.spice. The bias block replaces this subcircuit once it is designed.

.subckt ota_bias vbp vbn vbcm vrefn vrefp vcnb vcpb VDD VSS

* Tail and folding sources
XDP vbp vbp VDD VDD sg13_lv_pmos w={ota_w_m0} l={ota_l_m0} ng={ota_ng_m0} m=1
IDP vbp VSS {ota_i_tail}

* Sinks and the CMFB reference for the PMOS sources. These devices sit only tens of mV above
* VDsat in the OTA, so a plain diode master, at VDS = VGS, would give them 10 to 15 % less current.
* Instead each master's drain is held at the OTA's level (vrefn, vrefp) as a cascoded mirror of
* the bias block would hold it, and a current-controlled source returns the master's drain
* current to its gate node, which makes the gate a diode of that current.
XDN dn vbn VSS VSS sg13_lv_nmos w={ota_w_m6} l={ota_l_m6} ng={ota_ng_m6} m=1
VDN vrefn dn 0
IDN VDD vbn {ota_i_sink}
FDN vbn VSS VDN 1
XDC dc vbcm VDD VDD sg13_lv_pmos w={ota_w_m3} l={ota_l_m3} ng={ota_ng_m3} m=1
VDC dc vrefp 0
IDC vbcm VSS {ota_i_cas}
FDC VSS vbcm VDC 1

* Booster references at the cascode sources
VRN vrefn VSS {ota_vrefn}
VRP VDD vrefp {ota_vrefp_drop}

* Booster cascode gates, each diode's source at its folding level
XDBN vcnb vcnb fn VSS sg13_lv_nmos w={ota_w_bn5} l={ota_l_bn5} ng={ota_ng_bn5} m=1
VFN fn VSS {ota_vfold}
IBN VDD vcnb {ota_i_boostn}
XDBP vcpb vcpb fp VDD sg13_lv_pmos w={ota_w_bp5} l={ota_l_bp5} ng={ota_ng_bp5} m=1
VFP VDD fp {ota_vfold}
IBP vcpb VSS {ota_i_boostp}

.ends
