v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {booster_n: folded-cascode gain booster with a PMOS input pair, for the NMOS cascodes} -400 -300 0 0 0.5 0.5 {}
T {Sizes come from params.spice written by incgm size.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=in}
C {iopin.sym} -400 -180 0 1 {name=p2 lab=ref}
C {iopin.sym} -400 -160 0 1 {name=p3 lab=out}
C {iopin.sym} -400 -140 0 1 {name=p4 lab=vtail}
C {iopin.sym} -400 -120 0 1 {name=p5 lab=vfold}
C {iopin.sym} -400 -100 0 1 {name=p6 lab=vcas}
C {iopin.sym} -400 -80 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 -60 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=B0
l=ota_l_bn0
w=ota_w_bn0
ng=ota_ng_bn0
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -130 20 -150 {lab=VDD}
C {lab_pin.sym} 20 -150 1 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -70 20 -50 {lab=t}
C {lab_pin.sym} 20 -50 3 0 {name=l2 sig_type=std_logic lab=t}
N -20 -100 -40 -100 {lab=vtail}
C {lab_pin.sym} -40 -100 0 0 {name=l3 sig_type=std_logic lab=vtail}
N 20 -100 40 -100 {lab=VDD}
C {lab_pin.sym} 40 -100 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=B1O
l=ota_l_bn1
w=ota_w_bn1
ng=ota_ng_bn1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -130 220 -150 {lab=t}
C {lab_pin.sym} 220 -150 1 0 {name=l5 sig_type=std_logic lab=t}
N 220 -70 220 -50 {lab=fo}
C {lab_pin.sym} 220 -50 3 0 {name=l6 sig_type=std_logic lab=fo}
N 180 -100 160 -100 {lab=in}
C {lab_pin.sym} 160 -100 0 0 {name=l7 sig_type=std_logic lab=in}
N 220 -100 240 -100 {lab=t}
C {lab_pin.sym} 240 -100 2 0 {name=l8 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=B1D
l=ota_l_bn1
w=ota_w_bn1
ng=ota_ng_bn1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -130 420 -150 {lab=t}
C {lab_pin.sym} 420 -150 1 0 {name=l9 sig_type=std_logic lab=t}
N 420 -70 420 -50 {lab=fd}
C {lab_pin.sym} 420 -50 3 0 {name=l10 sig_type=std_logic lab=fd}
N 380 -100 360 -100 {lab=ref}
C {lab_pin.sym} 360 -100 0 0 {name=l11 sig_type=std_logic lab=ref}
N 420 -100 440 -100 {lab=t}
C {lab_pin.sym} 440 -100 2 0 {name=l12 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=B6O
l=ota_l_bn6
w=ota_w_bn6
ng=ota_ng_bn6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 70 20 50 {lab=fo}
C {lab_pin.sym} 20 50 1 0 {name=l13 sig_type=std_logic lab=fo}
N 20 130 20 150 {lab=VSS}
C {lab_pin.sym} 20 150 3 0 {name=l14 sig_type=std_logic lab=VSS}
N -20 100 -40 100 {lab=vfold}
C {lab_pin.sym} -40 100 0 0 {name=l15 sig_type=std_logic lab=vfold}
N 20 100 40 100 {lab=VSS}
C {lab_pin.sym} 40 100 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=B6D
l=ota_l_bn6
w=ota_w_bn6
ng=ota_ng_bn6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 70 220 50 {lab=fd}
C {lab_pin.sym} 220 50 1 0 {name=l17 sig_type=std_logic lab=fd}
N 220 130 220 150 {lab=VSS}
C {lab_pin.sym} 220 150 3 0 {name=l18 sig_type=std_logic lab=VSS}
N 180 100 160 100 {lab=vfold}
C {lab_pin.sym} 160 100 0 0 {name=l19 sig_type=std_logic lab=vfold}
N 220 100 240 100 {lab=VSS}
C {lab_pin.sym} 240 100 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=B5O
l=ota_l_bn5
w=ota_w_bn5
ng=ota_ng_bn5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 70 420 50 {lab=out}
C {lab_pin.sym} 420 50 1 0 {name=l21 sig_type=std_logic lab=out}
N 420 130 420 150 {lab=fo}
C {lab_pin.sym} 420 150 3 0 {name=l22 sig_type=std_logic lab=fo}
N 380 100 360 100 {lab=vcas}
C {lab_pin.sym} 360 100 0 0 {name=l23 sig_type=std_logic lab=vcas}
N 420 100 440 100 {lab=VSS}
C {lab_pin.sym} 440 100 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=B5D
l=ota_l_bn5
w=ota_w_bn5
ng=ota_ng_bn5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 70 620 50 {lab=d}
C {lab_pin.sym} 620 50 1 0 {name=l25 sig_type=std_logic lab=d}
N 620 130 620 150 {lab=fd}
C {lab_pin.sym} 620 150 3 0 {name=l26 sig_type=std_logic lab=fd}
N 580 100 560 100 {lab=vcas}
C {lab_pin.sym} 560 100 0 0 {name=l27 sig_type=std_logic lab=vcas}
N 620 100 640 100 {lab=VSS}
C {lab_pin.sym} 640 100 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=B3D
l=ota_l_bn3
w=ota_w_bn3
ng=ota_ng_bn3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 270 20 250 {lab=VDD}
C {lab_pin.sym} 20 250 1 0 {name=l29 sig_type=std_logic lab=VDD}
N 20 330 20 350 {lab=d}
C {lab_pin.sym} 20 350 3 0 {name=l30 sig_type=std_logic lab=d}
N -20 300 -40 300 {lab=d}
C {lab_pin.sym} -40 300 0 0 {name=l31 sig_type=std_logic lab=d}
N 20 300 40 300 {lab=VDD}
C {lab_pin.sym} 40 300 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=B3O
l=ota_l_bn3
w=ota_w_bn3
ng=ota_ng_bn3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 270 220 250 {lab=VDD}
C {lab_pin.sym} 220 250 1 0 {name=l33 sig_type=std_logic lab=VDD}
N 220 330 220 350 {lab=out}
C {lab_pin.sym} 220 350 3 0 {name=l34 sig_type=std_logic lab=out}
N 180 300 160 300 {lab=d}
C {lab_pin.sym} 160 300 0 0 {name=l35 sig_type=std_logic lab=d}
N 220 300 240 300 {lab=VDD}
C {lab_pin.sym} 240 300 2 0 {name=l36 sig_type=std_logic lab=VDD}
