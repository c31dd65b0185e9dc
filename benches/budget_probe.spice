* pga1db simulation budget probe

* Load the kit's models and the sized array
* The includes are relative to a run folder two levels below the repository
* root (build/budget_probe), so run the deck from there and not from benches.
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../design/pga1db/params.spice

* Set the supply, select level and clock
.param vdd = 1.2
.param vsel = vdd
.param period = 50n
.param edge = 0.1n

* Drive the supplies and common modes
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vcmi vcmi 0 {vcmi}

* Pass a to b while on is high
.subckt tgate a b on off vdd w=2u
XMn a on b 0 sg13_lv_nmos w={w} l=0.13u ng=1 m=1
XMp a off b vdd sg13_lv_pmos w={w} l=0.13u ng=1 m=1
.ends tgate

* Invert a clock
.subckt inverter in out vdd
XMn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends inverter

* Switch one segment's bottom plates on both sides
* The gate to the input closes on p1 when the segment is selected. The gate
* to vcm closes on p1 when it is not, and on p2.
.subckt plate bp bn inp inn vcm p1 p2 sel vdd
Bsample sample 0 V = v(p1) * v(sel) / {vsel}
Brest rest 0 V = max(v(p2), v(p1) * (1 - v(sel) / {vsel}))
Xsample_inv sample sample_b vdd inverter
Xrest_inv rest rest_b vdd inverter
Xp_in inp bp sample sample_b vdd tgate
Xp_cm vcm bp rest rest_b vdd tgate
Xn_in inn bn sample sample_b vdd tgate
Xn_cm vcm bn rest rest_b vdd tgate
.ends plate

* Clock at 20 MS/s without overlap, p1e falling 0.5 ns before p1
Vp1 p1 0 PULSE({vdd} 0 23n {edge} {edge} 26.9n {period})
Vp1e p1e 0 PULSE({vdd} 0 22.5n {edge} {edge} 27.4n {period})
Vp2 p2 0 PULSE(0 {vdd} 24n {edge} {edge} 24.8n {period})
Xp1_inv p1 p1_b vdd inverter
Xp1e_inv p1e p1e_b vdd inverter

* Drive a sine of 71 mV differential peak (0.4 V at the output at code 15)
Vinp inp 0 SIN({vcm} 35.6m 2.3333333Meg)
Vinn inn 0 SIN({vcm} -35.6m 2.3333333Meg)

* Step the code through 0, 7, 15 and 3, fifteen cycles each, just before p1 rises
Vcode code 0 PWL(0 0 749.5n 0 749.6n 7 1499.5n 7 1499.6n 15 2249.5n 15 2249.6n 3)
.include ../../design/pga1db/select.spice
Vs0 s0 0 {vsel}

* Place the segments, P side on summing node sp and N side on sn
XCp0 sp bp0 cap_cmim w={caps_w} l={caps_l_c0} m=1
XCp1 sp bp1 cap_cmim w={caps_w} l={caps_l_c1} m=1
XCp2 sp bp2 cap_cmim w={caps_w} l={caps_l_c2} m=1
XCp3 sp bp3 cap_cmim w={caps_w} l={caps_l_c3} m=1
XCp4 sp bp4 cap_cmim w={caps_w} l={caps_l_c4} m=1
XCp5 sp bp5 cap_cmim w={caps_w} l={caps_l_c5} m=1
XCp6 sp bp6 cap_cmim w={caps_w} l={caps_l_c6} m=1
XCp7 sp bp7 cap_cmim w={caps_w} l={caps_l_c7} m=1
XCp8 sp bp8 cap_cmim w={caps_w} l={caps_l_c8} m=1
XCp9 sp bp9 cap_cmim w={caps_w} l={caps_l_c9} m=1
XCp10 sp bp10 cap_cmim w={caps_w} l={caps_l_c10} m=1
XCp11 sp bp11 cap_cmim w={caps_w} l={caps_l_c11} m=1
XCp12 sp bp12 cap_cmim w={caps_w} l={caps_l_c12} m=1
XCp13 sp bp13 cap_cmim w={caps_w} l={caps_l_c13} m=1
XCp14 sp bp14 cap_cmim w={caps_w} l={caps_l_c14} m=1
XCp15 sp bp15 cap_cmim w={caps_w} l={caps_l_c15} m=1

XCn0 sn bn0 cap_cmim w={caps_w} l={caps_l_c0} m=1
XCn1 sn bn1 cap_cmim w={caps_w} l={caps_l_c1} m=1
XCn2 sn bn2 cap_cmim w={caps_w} l={caps_l_c2} m=1
XCn3 sn bn3 cap_cmim w={caps_w} l={caps_l_c3} m=1
XCn4 sn bn4 cap_cmim w={caps_w} l={caps_l_c4} m=1
XCn5 sn bn5 cap_cmim w={caps_w} l={caps_l_c5} m=1
XCn6 sn bn6 cap_cmim w={caps_w} l={caps_l_c6} m=1
XCn7 sn bn7 cap_cmim w={caps_w} l={caps_l_c7} m=1
XCn8 sn bn8 cap_cmim w={caps_w} l={caps_l_c8} m=1
XCn9 sn bn9 cap_cmim w={caps_w} l={caps_l_c9} m=1
XCn10 sn bn10 cap_cmim w={caps_w} l={caps_l_c10} m=1
XCn11 sn bn11 cap_cmim w={caps_w} l={caps_l_c11} m=1
XCn12 sn bn12 cap_cmim w={caps_w} l={caps_l_c12} m=1
XCn13 sn bn13 cap_cmim w={caps_w} l={caps_l_c13} m=1
XCn14 sn bn14 cap_cmim w={caps_w} l={caps_l_c14} m=1
XCn15 sn bn15 cap_cmim w={caps_w} l={caps_l_c15} m=1

* Switch the bottom plates, C0 always selected
Xplate0 bp0 bn0 inp inn vcm p1 p2 s0 vdd plate
Xplate1 bp1 bn1 inp inn vcm p1 p2 s1 vdd plate
Xplate2 bp2 bn2 inp inn vcm p1 p2 s2 vdd plate
Xplate3 bp3 bn3 inp inn vcm p1 p2 s3 vdd plate
Xplate4 bp4 bn4 inp inn vcm p1 p2 s4 vdd plate
Xplate5 bp5 bn5 inp inn vcm p1 p2 s5 vdd plate
Xplate6 bp6 bn6 inp inn vcm p1 p2 s6 vdd plate
Xplate7 bp7 bn7 inp inn vcm p1 p2 s7 vdd plate
Xplate8 bp8 bn8 inp inn vcm p1 p2 s8 vdd plate
Xplate9 bp9 bn9 inp inn vcm p1 p2 s9 vdd plate
Xplate10 bp10 bn10 inp inn vcm p1 p2 s10 vdd plate
Xplate11 bp11 bn11 inp inn vcm p1 p2 s11 vdd plate
Xplate12 bp12 bn12 inp inn vcm p1 p2 s12 vdd plate
Xplate13 bp13 bn13 inp inn vcm p1 p2 s13 vdd plate
Xplate14 bp14 bn14 inp inn vcm p1 p2 s14 vdd plate
Xplate15 bp15 bn15 inp inn vcm p1 p2 s15 vdd plate

* Add the feedback capacitors and the resets
XCfp sp outp cap_cmim w={caps_w} l={caps_l_cf} m=1
XCfn sn outn cap_cmim w={caps_w} l={caps_l_cf} m=1
Xreset_sp vcmi sp p1e p1e_b vdd tgate w=8u
Xreset_sn vcmi sn p1e p1e_b vdd tgate w=8u
Xreset_outp vcm outp p1 p1_b vdd tgate w=8u
Xreset_outn vcm outn p1 p1_b vdd tgate w=8u

* Amplify with a stand-in folded cascode, NMOS input
* Ideal currents set the tail, the folding sources and the CMFB reference,
* and the cascode gates are ideal voltages.
XMtail tail vbtail 0 0 sg13_lv_nmos w=32u l=1u ng=8 m=1
XM1 f1 sp tail 0 sg13_lv_nmos w=20u l=0.26u ng=4 m=1
XM2 f2 sn tail 0 sg13_lv_nmos w=20u l=0.26u ng=4 m=1
XM3 f1 vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XM4 f2 vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XM5 outp vbpc f1 vdd sg13_lv_pmos w=20u l=0.26u ng=4 m=1
XM6 outn vbpc f2 vdd sg13_lv_pmos w=20u l=0.26u ng=4 m=1
XM7 outp vbnc x1 0 sg13_lv_nmos w=10u l=0.26u ng=2 m=1
XM8 outn vbnc x2 0 sg13_lv_nmos w=10u l=0.26u ng=2 m=1
XM9 x1 vcmfb 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
XM10 x2 vcmfb 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1

* Bias the current sources
XMbtail vbtail vbtail 0 0 sg13_lv_nmos w=32u l=1u ng=8 m=1
XMbp vbp vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16 m=1
XMbsink vbsink vbsink 0 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
Itail vdd vbtail 200u
Ibp vbp 0 200u
Isink vdd vbsink 100u
Vbpc vbpc 0 0.35
Vbnc vbnc 0 0.7

* Hold the output common mode with an ideal CMFB of gain 2
Bcmfb vcmfb 0 V = v(vbsink) + 2 * ((v(outp) + v(outn)) / 2 - {vcm})

* Load each output
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* Run 60 cycles and report the solver's statistics
.options acct
.tran 0.1n 3u

* Measure the input at the end of p1 and the output at the end of p2, two cycles
* per code
.meas tran vin5 find par('v(inp) - v(inn)') at=273n
.meas tran vout5 find par('v(outp) - v(outn)') at=298.8n
.meas tran vin14 find par('v(inp) - v(inn)') at=723n
.meas tran vout14 find par('v(outp) - v(outn)') at=748.8n
.meas tran vin20 find par('v(inp) - v(inn)') at=1023n
.meas tran vout20 find par('v(outp) - v(outn)') at=1048.8n
.meas tran vin29 find par('v(inp) - v(inn)') at=1473n
.meas tran vout29 find par('v(outp) - v(outn)') at=1498.8n
.meas tran vin35 find par('v(inp) - v(inn)') at=1773n
.meas tran vout35 find par('v(outp) - v(outn)') at=1798.8n
.meas tran vin44 find par('v(inp) - v(inn)') at=2223n
.meas tran vout44 find par('v(outp) - v(outn)') at=2248.8n
.meas tran vin50 find par('v(inp) - v(inn)') at=2523n
.meas tran vout50 find par('v(outp) - v(outn)') at=2548.8n
.meas tran vin59 find par('v(inp) - v(inn)') at=2973n
.meas tran vout59 find par('v(outp) - v(outn)') at=2998.8n
.meas tran vocm59 find par('(v(outp) + v(outn)) / 2') at=2998.8n

.end
