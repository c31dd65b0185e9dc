* bias_cgm: its current over the supply range against the nominal supply

* The block alone from a source, its lines unloaded: the current it draws from VDD is the sum of
* its legs and core, each a mirror of the loop current, so it follows the bias current
VDD vdd 0 {vdd}
Xbias vbp vbn vbcm vrefn vrefp vcnb vcpb vbnf vbpt vbpf vdd 0 bias_cgm

.control
set noaskquit
op
let drawn = -i(vdd)
set nominal = "$&drawn"
alter vdd 1.08
op
let drawn = -i(vdd)
set low = "$&drawn"
alter vdd 1.32
op
let drawn = -i(vdd)
set high = "$&drawn"
let dev_low = 100 * abs($low - $nominal) / $nominal
let dev_high = 100 * abs($high - $nominal) / $nominal
compose deviations values $&dev_low $&dev_high
let dev_pct = vecmax(deviations)
let i_nominal_ua = $nominal * 1e6
print i_nominal_ua dev_low dev_high
print dev_pct
.endc
.end
