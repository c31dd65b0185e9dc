v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_fc: fully differential folded cascode, gain-boosted cascodes, SC CMFB} -400 -300 0 0 0.5 0.5 {}
T {Sizes come from params.spice written by incgm size. cmfb drives the gates of the
PMOS sources only; it is a port so that a testbench can hold its level.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=inp}
C {iopin.sym} -400 -180 0 1 {name=p2 lab=inn}
C {iopin.sym} -400 -160 0 1 {name=p3 lab=outp}
C {iopin.sym} -400 -140 0 1 {name=p4 lab=outn}
C {iopin.sym} -400 -120 0 1 {name=p5 lab=cmfb}
C {iopin.sym} -400 -100 0 1 {name=p6 lab=vcm}
C {iopin.sym} -400 -80 0 1 {name=p7 lab=p1}
C {iopin.sym} -400 -60 0 1 {name=p8 lab=p2}
C {iopin.sym} -400 -40 0 1 {name=p9 lab=vbp}
C {iopin.sym} -400 -20 0 1 {name=p10 lab=vbn}
C {iopin.sym} -400 0 0 1 {name=p11 lab=vbcm}
C {iopin.sym} -400 20 0 1 {name=p12 lab=vrefn}
C {iopin.sym} -400 40 0 1 {name=p13 lab=vrefp}
C {iopin.sym} -400 60 0 1 {name=p14 lab=vcnb}
C {iopin.sym} -400 80 0 1 {name=p15 lab=vcpb}
C {iopin.sym} -400 100 0 1 {name=p16 lab=vbnf}
C {iopin.sym} -400 120 0 1 {name=p17 lab=vbpt}
C {iopin.sym} -400 140 0 1 {name=p18 lab=vbpf}
C {iopin.sym} -400 160 0 1 {name=p19 lab=VDD}
C {iopin.sym} -400 180 0 1 {name=p20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=M0
l=ota_l_m0
w=ota_w_m0
ng=ota_ng_m0
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -230 120 -250 {lab=VDD}
C {lab_pin.sym} 120 -250 1 0 {name=l1 sig_type=std_logic lab=VDD}
N 120 -170 120 -150 {lab=tail}
C {lab_pin.sym} 120 -150 3 0 {name=l2 sig_type=std_logic lab=tail}
N 80 -200 60 -200 {lab=vbp}
C {lab_pin.sym} 60 -200 0 0 {name=l3 sig_type=std_logic lab=vbp}
N 120 -200 140 -200 {lab=VDD}
C {lab_pin.sym} 140 -200 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1A
l=ota_l_m1
w=ota_w_m1
ng=ota_ng_m1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=tail}
C {lab_pin.sym} 20 -50 1 0 {name=l5 sig_type=std_logic lab=tail}
N 20 30 20 50 {lab=xa}
C {lab_pin.sym} 20 50 3 0 {name=l6 sig_type=std_logic lab=xa}
N -20 0 -40 0 {lab=inp}
C {lab_pin.sym} -40 0 0 0 {name=l7 sig_type=std_logic lab=inp}
N 20 0 40 0 {lab=tail}
C {lab_pin.sym} 40 0 2 0 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1B
l=ota_l_m1
w=ota_w_m1
ng=ota_ng_m1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -30 220 -50 {lab=tail}
C {lab_pin.sym} 220 -50 1 0 {name=l9 sig_type=std_logic lab=tail}
N 220 30 220 50 {lab=xb}
C {lab_pin.sym} 220 50 3 0 {name=l10 sig_type=std_logic lab=xb}
N 180 0 160 0 {lab=inn}
C {lab_pin.sym} 160 0 0 0 {name=l11 sig_type=std_logic lab=inn}
N 220 0 240 0 {lab=tail}
C {lab_pin.sym} 240 0 2 0 {name=l12 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M3A
l=ota_l_m3
w=ota_w_m3
ng=ota_ng_m3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -230 420 -250 {lab=VDD}
C {lab_pin.sym} 420 -250 1 0 {name=l13 sig_type=std_logic lab=VDD}
N 420 -170 420 -150 {lab=fa}
C {lab_pin.sym} 420 -150 3 0 {name=l14 sig_type=std_logic lab=fa}
N 380 -200 360 -200 {lab=cmfb}
C {lab_pin.sym} 360 -200 0 0 {name=l15 sig_type=std_logic lab=cmfb}
N 420 -200 440 -200 {lab=VDD}
C {lab_pin.sym} 440 -200 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M3B
l=ota_l_m3
w=ota_w_m3
ng=ota_ng_m3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -230 620 -250 {lab=VDD}
C {lab_pin.sym} 620 -250 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 620 -170 620 -150 {lab=fb}
C {lab_pin.sym} 620 -150 3 0 {name=l18 sig_type=std_logic lab=fb}
N 580 -200 560 -200 {lab=cmfb}
C {lab_pin.sym} 560 -200 0 0 {name=l19 sig_type=std_logic lab=cmfb}
N 620 -200 640 -200 {lab=VDD}
C {lab_pin.sym} 640 -200 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4A
l=ota_l_m4
w=ota_w_m4
ng=ota_ng_m4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -30 420 -50 {lab=fa}
C {lab_pin.sym} 420 -50 1 0 {name=l21 sig_type=std_logic lab=fa}
N 420 30 420 50 {lab=outn}
C {lab_pin.sym} 420 50 3 0 {name=l22 sig_type=std_logic lab=outn}
N 380 0 360 0 {lab=gpa}
C {lab_pin.sym} 360 0 0 0 {name=l23 sig_type=std_logic lab=gpa}
N 420 0 440 0 {lab=VDD}
C {lab_pin.sym} 440 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4B
l=ota_l_m4
w=ota_w_m4
ng=ota_ng_m4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -30 620 -50 {lab=fb}
C {lab_pin.sym} 620 -50 1 0 {name=l25 sig_type=std_logic lab=fb}
N 620 30 620 50 {lab=outp}
C {lab_pin.sym} 620 50 3 0 {name=l26 sig_type=std_logic lab=outp}
N 580 0 560 0 {lab=gpb}
C {lab_pin.sym} 560 0 0 0 {name=l27 sig_type=std_logic lab=gpb}
N 620 0 640 0 {lab=VDD}
C {lab_pin.sym} 640 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M5A
l=ota_l_m5
w=ota_w_m5
ng=ota_ng_m5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 170 420 150 {lab=outn}
C {lab_pin.sym} 420 150 1 0 {name=l29 sig_type=std_logic lab=outn}
N 420 230 420 250 {lab=xa}
C {lab_pin.sym} 420 250 3 0 {name=l30 sig_type=std_logic lab=xa}
N 380 200 360 200 {lab=gna}
C {lab_pin.sym} 360 200 0 0 {name=l31 sig_type=std_logic lab=gna}
N 420 200 440 200 {lab=VSS}
C {lab_pin.sym} 440 200 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M5B
l=ota_l_m5
w=ota_w_m5
ng=ota_ng_m5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 170 620 150 {lab=outp}
C {lab_pin.sym} 620 150 1 0 {name=l33 sig_type=std_logic lab=outp}
N 620 230 620 250 {lab=xb}
C {lab_pin.sym} 620 250 3 0 {name=l34 sig_type=std_logic lab=xb}
N 580 200 560 200 {lab=gnb}
C {lab_pin.sym} 560 200 0 0 {name=l35 sig_type=std_logic lab=gnb}
N 620 200 640 200 {lab=VSS}
C {lab_pin.sym} 640 200 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M6A
l=ota_l_m6
w=ota_w_m6
ng=ota_ng_m6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 370 420 350 {lab=xa}
C {lab_pin.sym} 420 350 1 0 {name=l37 sig_type=std_logic lab=xa}
N 420 430 420 450 {lab=VSS}
C {lab_pin.sym} 420 450 3 0 {name=l38 sig_type=std_logic lab=VSS}
N 380 400 360 400 {lab=vbn}
C {lab_pin.sym} 360 400 0 0 {name=l39 sig_type=std_logic lab=vbn}
N 420 400 440 400 {lab=VSS}
C {lab_pin.sym} 440 400 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M6B
l=ota_l_m6
w=ota_w_m6
ng=ota_ng_m6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 370 620 350 {lab=xb}
C {lab_pin.sym} 620 350 1 0 {name=l41 sig_type=std_logic lab=xb}
N 620 430 620 450 {lab=VSS}
C {lab_pin.sym} 620 450 3 0 {name=l42 sig_type=std_logic lab=VSS}
N 580 400 560 400 {lab=vbn}
C {lab_pin.sym} 560 400 0 0 {name=l43 sig_type=std_logic lab=vbn}
N 620 400 640 400 {lab=VSS}
C {lab_pin.sym} 640 400 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {booster_n.sym} 900 -200 0 0 {name=XBNA}
N 820 -200 800 -200 {lab=xa}
C {lab_pin.sym} 800 -200 0 0 {name=l45 sig_type=std_logic lab=xa}
N 820 -180 800 -180 {lab=vrefn}
C {lab_pin.sym} 800 -180 0 0 {name=l46 sig_type=std_logic lab=vrefn}
N 820 -160 800 -160 {lab=gna}
C {lab_pin.sym} 800 -160 0 0 {name=l47 sig_type=std_logic lab=gna}
N 820 -140 800 -140 {lab=vbp}
C {lab_pin.sym} 800 -140 0 0 {name=l48 sig_type=std_logic lab=vbp}
N 820 -120 800 -120 {lab=vbnf}
C {lab_pin.sym} 800 -120 0 0 {name=l49 sig_type=std_logic lab=vbnf}
N 820 -100 800 -100 {lab=vcnb}
C {lab_pin.sym} 800 -100 0 0 {name=l50 sig_type=std_logic lab=vcnb}
N 820 -80 800 -80 {lab=VDD}
C {lab_pin.sym} 800 -80 0 0 {name=l51 sig_type=std_logic lab=VDD}
N 820 -60 800 -60 {lab=VSS}
C {lab_pin.sym} 800 -60 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {booster_n.sym} 900 100 0 0 {name=XBNB}
N 820 100 800 100 {lab=xb}
C {lab_pin.sym} 800 100 0 0 {name=l53 sig_type=std_logic lab=xb}
N 820 120 800 120 {lab=vrefn}
C {lab_pin.sym} 800 120 0 0 {name=l54 sig_type=std_logic lab=vrefn}
N 820 140 800 140 {lab=gnb}
C {lab_pin.sym} 800 140 0 0 {name=l55 sig_type=std_logic lab=gnb}
N 820 160 800 160 {lab=vbp}
C {lab_pin.sym} 800 160 0 0 {name=l56 sig_type=std_logic lab=vbp}
N 820 180 800 180 {lab=vbnf}
C {lab_pin.sym} 800 180 0 0 {name=l57 sig_type=std_logic lab=vbnf}
N 820 200 800 200 {lab=vcnb}
C {lab_pin.sym} 800 200 0 0 {name=l58 sig_type=std_logic lab=vcnb}
N 820 220 800 220 {lab=VDD}
C {lab_pin.sym} 800 220 0 0 {name=l59 sig_type=std_logic lab=VDD}
N 820 240 800 240 {lab=VSS}
C {lab_pin.sym} 800 240 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {booster_p.sym} 1200 -200 0 0 {name=XBPA}
N 1120 -200 1100 -200 {lab=fa}
C {lab_pin.sym} 1100 -200 0 0 {name=l61 sig_type=std_logic lab=fa}
N 1120 -180 1100 -180 {lab=vrefp}
C {lab_pin.sym} 1100 -180 0 0 {name=l62 sig_type=std_logic lab=vrefp}
N 1120 -160 1100 -160 {lab=gpa}
C {lab_pin.sym} 1100 -160 0 0 {name=l63 sig_type=std_logic lab=gpa}
N 1120 -140 1100 -140 {lab=vbpt}
C {lab_pin.sym} 1100 -140 0 0 {name=l64 sig_type=std_logic lab=vbpt}
N 1120 -120 1100 -120 {lab=vbpf}
C {lab_pin.sym} 1100 -120 0 0 {name=l65 sig_type=std_logic lab=vbpf}
N 1120 -100 1100 -100 {lab=vcpb}
C {lab_pin.sym} 1100 -100 0 0 {name=l66 sig_type=std_logic lab=vcpb}
N 1120 -80 1100 -80 {lab=VDD}
C {lab_pin.sym} 1100 -80 0 0 {name=l67 sig_type=std_logic lab=VDD}
N 1120 -60 1100 -60 {lab=VSS}
C {lab_pin.sym} 1100 -60 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {booster_p.sym} 1200 100 0 0 {name=XBPB}
N 1120 100 1100 100 {lab=fb}
C {lab_pin.sym} 1100 100 0 0 {name=l69 sig_type=std_logic lab=fb}
N 1120 120 1100 120 {lab=vrefp}
C {lab_pin.sym} 1100 120 0 0 {name=l70 sig_type=std_logic lab=vrefp}
N 1120 140 1100 140 {lab=gpb}
C {lab_pin.sym} 1100 140 0 0 {name=l71 sig_type=std_logic lab=gpb}
N 1120 160 1100 160 {lab=vbpt}
C {lab_pin.sym} 1100 160 0 0 {name=l72 sig_type=std_logic lab=vbpt}
N 1120 180 1100 180 {lab=vbpf}
C {lab_pin.sym} 1100 180 0 0 {name=l73 sig_type=std_logic lab=vbpf}
N 1120 200 1100 200 {lab=vcpb}
C {lab_pin.sym} 1100 200 0 0 {name=l74 sig_type=std_logic lab=vcpb}
N 1120 220 1100 220 {lab=VDD}
C {lab_pin.sym} 1100 220 0 0 {name=l75 sig_type=std_logic lab=VDD}
N 1120 240 1100 240 {lab=VSS}
C {lab_pin.sym} 1100 240 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MIP1
l=ota_l_invp
w=ota_w_invp
ng=ota_ng_invp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 570 20 550 {lab=VDD}
C {lab_pin.sym} 20 550 1 0 {name=l77 sig_type=std_logic lab=VDD}
N 20 630 20 650 {lab=p1b}
C {lab_pin.sym} 20 650 3 0 {name=l78 sig_type=std_logic lab=p1b}
N -20 600 -40 600 {lab=p1}
C {lab_pin.sym} -40 600 0 0 {name=l79 sig_type=std_logic lab=p1}
N 20 600 40 600 {lab=VDD}
C {lab_pin.sym} 40 600 2 0 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MIN1
l=ota_l_invn
w=ota_w_invn
ng=ota_ng_invn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 730 20 710 {lab=p1b}
C {lab_pin.sym} 20 710 1 0 {name=l81 sig_type=std_logic lab=p1b}
N 20 790 20 810 {lab=VSS}
C {lab_pin.sym} 20 810 3 0 {name=l82 sig_type=std_logic lab=VSS}
N -20 760 -40 760 {lab=p1}
C {lab_pin.sym} -40 760 0 0 {name=l83 sig_type=std_logic lab=p1}
N 20 760 40 760 {lab=VSS}
C {lab_pin.sym} 40 760 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MIP2
l=ota_l_invp
w=ota_w_invp
ng=ota_ng_invp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 570 220 550 {lab=VDD}
C {lab_pin.sym} 220 550 1 0 {name=l85 sig_type=std_logic lab=VDD}
N 220 630 220 650 {lab=p2b}
C {lab_pin.sym} 220 650 3 0 {name=l86 sig_type=std_logic lab=p2b}
N 180 600 160 600 {lab=p2}
C {lab_pin.sym} 160 600 0 0 {name=l87 sig_type=std_logic lab=p2}
N 220 600 240 600 {lab=VDD}
C {lab_pin.sym} 240 600 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=MIN2
l=ota_l_invn
w=ota_w_invn
ng=ota_ng_invn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 730 220 710 {lab=p2b}
C {lab_pin.sym} 220 710 1 0 {name=l89 sig_type=std_logic lab=p2b}
N 220 790 220 810 {lab=VSS}
C {lab_pin.sym} 220 810 3 0 {name=l90 sig_type=std_logic lab=VSS}
N 180 760 160 760 {lab=p2}
C {lab_pin.sym} 160 760 0 0 {name=l91 sig_type=std_logic lab=p2}
N 220 760 240 760 {lab=VSS}
C {lab_pin.sym} 240 760 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CCA
model=cap_cmim
w=ota_w_cc
l=ota_l_cc
m=1
spiceprefix=X
}
N 400 570 400 550 {lab=outp}
C {lab_pin.sym} 400 550 1 0 {name=l93 sig_type=std_logic lab=outp}
N 400 630 400 650 {lab=cmfb}
C {lab_pin.sym} 400 650 3 0 {name=l94 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=CSA
model=cap_cmim
w=ota_w_cs
l=ota_l_cs
m=1
spiceprefix=X
}
N 500 570 500 550 {lab=sa}
C {lab_pin.sym} 500 550 1 0 {name=l95 sig_type=std_logic lab=sa}
N 500 630 500 650 {lab=sb}
C {lab_pin.sym} 500 650 3 0 {name=l96 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=TA1N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 570 820 550 {lab=sa}
C {lab_pin.sym} 820 550 1 0 {name=l97 sig_type=std_logic lab=sa}
N 820 630 820 650 {lab=vcm}
C {lab_pin.sym} 820 650 3 0 {name=l98 sig_type=std_logic lab=vcm}
N 780 600 760 600 {lab=p1}
C {lab_pin.sym} 760 600 0 0 {name=l99 sig_type=std_logic lab=p1}
N 820 600 840 600 {lab=VSS}
C {lab_pin.sym} 840 600 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 760 0 0 {name=TA1P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 730 820 710 {lab=vcm}
C {lab_pin.sym} 820 710 1 0 {name=l101 sig_type=std_logic lab=vcm}
N 820 790 820 810 {lab=sa}
C {lab_pin.sym} 820 810 3 0 {name=l102 sig_type=std_logic lab=sa}
N 780 760 760 760 {lab=p1b}
C {lab_pin.sym} 760 760 0 0 {name=l103 sig_type=std_logic lab=p1b}
N 820 760 840 760 {lab=VDD}
C {lab_pin.sym} 840 760 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=TA2N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 570 1020 550 {lab=sb}
C {lab_pin.sym} 1020 550 1 0 {name=l105 sig_type=std_logic lab=sb}
N 1020 630 1020 650 {lab=vbcm}
C {lab_pin.sym} 1020 650 3 0 {name=l106 sig_type=std_logic lab=vbcm}
N 980 600 960 600 {lab=p1}
C {lab_pin.sym} 960 600 0 0 {name=l107 sig_type=std_logic lab=p1}
N 1020 600 1040 600 {lab=VSS}
C {lab_pin.sym} 1040 600 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 760 0 0 {name=TA2P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 730 1020 710 {lab=vbcm}
C {lab_pin.sym} 1020 710 1 0 {name=l109 sig_type=std_logic lab=vbcm}
N 1020 790 1020 810 {lab=sb}
C {lab_pin.sym} 1020 810 3 0 {name=l110 sig_type=std_logic lab=sb}
N 980 760 960 760 {lab=p1b}
C {lab_pin.sym} 960 760 0 0 {name=l111 sig_type=std_logic lab=p1b}
N 1020 760 1040 760 {lab=VDD}
C {lab_pin.sym} 1040 760 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=TA3N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 570 1220 550 {lab=sa}
C {lab_pin.sym} 1220 550 1 0 {name=l113 sig_type=std_logic lab=sa}
N 1220 630 1220 650 {lab=outp}
C {lab_pin.sym} 1220 650 3 0 {name=l114 sig_type=std_logic lab=outp}
N 1180 600 1160 600 {lab=p2}
C {lab_pin.sym} 1160 600 0 0 {name=l115 sig_type=std_logic lab=p2}
N 1220 600 1240 600 {lab=VSS}
C {lab_pin.sym} 1240 600 2 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 760 0 0 {name=TA3P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 730 1220 710 {lab=outp}
C {lab_pin.sym} 1220 710 1 0 {name=l117 sig_type=std_logic lab=outp}
N 1220 790 1220 810 {lab=sa}
C {lab_pin.sym} 1220 810 3 0 {name=l118 sig_type=std_logic lab=sa}
N 1180 760 1160 760 {lab=p2b}
C {lab_pin.sym} 1160 760 0 0 {name=l119 sig_type=std_logic lab=p2b}
N 1220 760 1240 760 {lab=VDD}
C {lab_pin.sym} 1240 760 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=TA4N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1420 570 1420 550 {lab=sb}
C {lab_pin.sym} 1420 550 1 0 {name=l121 sig_type=std_logic lab=sb}
N 1420 630 1420 650 {lab=cmfb}
C {lab_pin.sym} 1420 650 3 0 {name=l122 sig_type=std_logic lab=cmfb}
N 1380 600 1360 600 {lab=p2}
C {lab_pin.sym} 1360 600 0 0 {name=l123 sig_type=std_logic lab=p2}
N 1420 600 1440 600 {lab=VSS}
C {lab_pin.sym} 1440 600 2 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 760 0 0 {name=TA4P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 730 1420 710 {lab=cmfb}
C {lab_pin.sym} 1420 710 1 0 {name=l125 sig_type=std_logic lab=cmfb}
N 1420 790 1420 810 {lab=sb}
C {lab_pin.sym} 1420 810 3 0 {name=l126 sig_type=std_logic lab=sb}
N 1380 760 1360 760 {lab=p2b}
C {lab_pin.sym} 1360 760 0 0 {name=l127 sig_type=std_logic lab=p2b}
N 1420 760 1440 760 {lab=VDD}
C {lab_pin.sym} 1440 760 2 0 {name=l128 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CCB
model=cap_cmim
w=ota_w_cc
l=ota_l_cc
m=1
spiceprefix=X
}
N 1500 570 1500 550 {lab=outn}
C {lab_pin.sym} 1500 550 1 0 {name=l129 sig_type=std_logic lab=outn}
N 1500 630 1500 650 {lab=cmfb}
C {lab_pin.sym} 1500 650 3 0 {name=l130 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CSB
model=cap_cmim
w=ota_w_cs
l=ota_l_cs
m=1
spiceprefix=X
}
N 1600 570 1600 550 {lab=sc}
C {lab_pin.sym} 1600 550 1 0 {name=l131 sig_type=std_logic lab=sc}
N 1600 630 1600 650 {lab=sd}
C {lab_pin.sym} 1600 650 3 0 {name=l132 sig_type=std_logic lab=sd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=TB1N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 570 1920 550 {lab=sc}
C {lab_pin.sym} 1920 550 1 0 {name=l133 sig_type=std_logic lab=sc}
N 1920 630 1920 650 {lab=vcm}
C {lab_pin.sym} 1920 650 3 0 {name=l134 sig_type=std_logic lab=vcm}
N 1880 600 1860 600 {lab=p1}
C {lab_pin.sym} 1860 600 0 0 {name=l135 sig_type=std_logic lab=p1}
N 1920 600 1940 600 {lab=VSS}
C {lab_pin.sym} 1940 600 2 0 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 760 0 0 {name=TB1P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1920 730 1920 710 {lab=vcm}
C {lab_pin.sym} 1920 710 1 0 {name=l137 sig_type=std_logic lab=vcm}
N 1920 790 1920 810 {lab=sc}
C {lab_pin.sym} 1920 810 3 0 {name=l138 sig_type=std_logic lab=sc}
N 1880 760 1860 760 {lab=p1b}
C {lab_pin.sym} 1860 760 0 0 {name=l139 sig_type=std_logic lab=p1b}
N 1920 760 1940 760 {lab=VDD}
C {lab_pin.sym} 1940 760 2 0 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=TB2N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2120 570 2120 550 {lab=sd}
C {lab_pin.sym} 2120 550 1 0 {name=l141 sig_type=std_logic lab=sd}
N 2120 630 2120 650 {lab=vbcm}
C {lab_pin.sym} 2120 650 3 0 {name=l142 sig_type=std_logic lab=vbcm}
N 2080 600 2060 600 {lab=p1}
C {lab_pin.sym} 2060 600 0 0 {name=l143 sig_type=std_logic lab=p1}
N 2120 600 2140 600 {lab=VSS}
C {lab_pin.sym} 2140 600 2 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 760 0 0 {name=TB2P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2120 730 2120 710 {lab=vbcm}
C {lab_pin.sym} 2120 710 1 0 {name=l145 sig_type=std_logic lab=vbcm}
N 2120 790 2120 810 {lab=sd}
C {lab_pin.sym} 2120 810 3 0 {name=l146 sig_type=std_logic lab=sd}
N 2080 760 2060 760 {lab=p1b}
C {lab_pin.sym} 2060 760 0 0 {name=l147 sig_type=std_logic lab=p1b}
N 2120 760 2140 760 {lab=VDD}
C {lab_pin.sym} 2140 760 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=TB3N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2320 570 2320 550 {lab=sc}
C {lab_pin.sym} 2320 550 1 0 {name=l149 sig_type=std_logic lab=sc}
N 2320 630 2320 650 {lab=outn}
C {lab_pin.sym} 2320 650 3 0 {name=l150 sig_type=std_logic lab=outn}
N 2280 600 2260 600 {lab=p2}
C {lab_pin.sym} 2260 600 0 0 {name=l151 sig_type=std_logic lab=p2}
N 2320 600 2340 600 {lab=VSS}
C {lab_pin.sym} 2340 600 2 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 760 0 0 {name=TB3P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2320 730 2320 710 {lab=outn}
C {lab_pin.sym} 2320 710 1 0 {name=l153 sig_type=std_logic lab=outn}
N 2320 790 2320 810 {lab=sc}
C {lab_pin.sym} 2320 810 3 0 {name=l154 sig_type=std_logic lab=sc}
N 2280 760 2260 760 {lab=p2b}
C {lab_pin.sym} 2260 760 0 0 {name=l155 sig_type=std_logic lab=p2b}
N 2320 760 2340 760 {lab=VDD}
C {lab_pin.sym} 2340 760 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 600 0 0 {name=TB4N
l=ota_l_swn
w=ota_w_swn
ng=ota_ng_swn
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2520 570 2520 550 {lab=sd}
C {lab_pin.sym} 2520 550 1 0 {name=l157 sig_type=std_logic lab=sd}
N 2520 630 2520 650 {lab=cmfb}
C {lab_pin.sym} 2520 650 3 0 {name=l158 sig_type=std_logic lab=cmfb}
N 2480 600 2460 600 {lab=p2}
C {lab_pin.sym} 2460 600 0 0 {name=l159 sig_type=std_logic lab=p2}
N 2520 600 2540 600 {lab=VSS}
C {lab_pin.sym} 2540 600 2 0 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 760 0 0 {name=TB4P
l=ota_l_swp
w=ota_w_swp
ng=ota_ng_swp
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2520 730 2520 710 {lab=cmfb}
C {lab_pin.sym} 2520 710 1 0 {name=l161 sig_type=std_logic lab=cmfb}
N 2520 790 2520 810 {lab=sd}
C {lab_pin.sym} 2520 810 3 0 {name=l162 sig_type=std_logic lab=sd}
N 2480 760 2460 760 {lab=p2b}
C {lab_pin.sym} 2460 760 0 0 {name=l163 sig_type=std_logic lab=p2b}
N 2520 760 2540 760 {lab=VDD}
C {lab_pin.sym} 2540 760 2 0 {name=l164 sig_type=std_logic lab=VDD}
