v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray: one side of the capacitor array} -340 -260 0 0 0.5 0.5 {}
T {Top plate (c0, PLUS) on sum, bottom plate (c1, MINUS) on b<k> or out.
Sizes come from params.spice written by incgm size.} -340 -220 0 0 0.3 0.3 {}
T {Dummies: both plates on VSS, dropped by LVS} -40 190 0 0 0.3 0.3 {}
C {iopin.sym} -320 -140 0 1 {name=p1 lab=sum}
C {iopin.sym} -320 -120 0 1 {name=p2 lab=out}
C {iopin.sym} -320 -100 0 1 {name=p3 lab=b0}
C {iopin.sym} -320 -80 0 1 {name=p4 lab=b1}
C {iopin.sym} -320 -60 0 1 {name=p5 lab=b2}
C {iopin.sym} -320 -40 0 1 {name=p6 lab=b3}
C {iopin.sym} -320 -20 0 1 {name=p7 lab=b4}
C {iopin.sym} -320 0 0 1 {name=p8 lab=b5}
C {iopin.sym} -320 20 0 1 {name=p9 lab=b6}
C {iopin.sym} -320 40 0 1 {name=p10 lab=b7}
C {iopin.sym} -320 60 0 1 {name=p11 lab=b8}
C {iopin.sym} -320 80 0 1 {name=p12 lab=b9}
C {iopin.sym} -320 100 0 1 {name=p13 lab=b10}
C {iopin.sym} -320 120 0 1 {name=p14 lab=b11}
C {iopin.sym} -320 140 0 1 {name=p15 lab=b12}
C {iopin.sym} -320 160 0 1 {name=p16 lab=b13}
C {iopin.sym} -320 180 0 1 {name=p17 lab=b14}
C {iopin.sym} -320 200 0 1 {name=p18 lab=b15}
C {iopin.sym} -320 220 0 1 {name=p19 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cf
model=cap_cmim
w=caps_w
l=caps_l_cf
m=1
spiceprefix=X
}
N 0 -60 0 -30 {lab=sum}
N 0 30 0 60 {lab=out}
C {lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C0
model=cap_cmim
w=caps_w
l=caps_l_c0
m=1
spiceprefix=X
}
N 100 -60 100 -30 {lab=sum}
N 100 30 100 60 {lab=b0}
C {lab_pin.sym} 100 -60 1 0 {name=l3 sig_type=std_logic lab=sum}
C {lab_pin.sym} 100 60 3 0 {name=l4 sig_type=std_logic lab=b0}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=caps_w
l=caps_l_c1
m=1
spiceprefix=X
}
N 200 -60 200 -30 {lab=sum}
N 200 30 200 60 {lab=b1}
C {lab_pin.sym} 200 -60 1 0 {name=l5 sig_type=std_logic lab=sum}
C {lab_pin.sym} 200 60 3 0 {name=l6 sig_type=std_logic lab=b1}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C2
model=cap_cmim
w=caps_w
l=caps_l_c2
m=1
spiceprefix=X
}
N 300 -60 300 -30 {lab=sum}
N 300 30 300 60 {lab=b2}
C {lab_pin.sym} 300 -60 1 0 {name=l7 sig_type=std_logic lab=sum}
C {lab_pin.sym} 300 60 3 0 {name=l8 sig_type=std_logic lab=b2}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C3
model=cap_cmim
w=caps_w
l=caps_l_c3
m=1
spiceprefix=X
}
N 400 -60 400 -30 {lab=sum}
N 400 30 400 60 {lab=b3}
C {lab_pin.sym} 400 -60 1 0 {name=l9 sig_type=std_logic lab=sum}
C {lab_pin.sym} 400 60 3 0 {name=l10 sig_type=std_logic lab=b3}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C4
model=cap_cmim
w=caps_w
l=caps_l_c4
m=1
spiceprefix=X
}
N 500 -60 500 -30 {lab=sum}
N 500 30 500 60 {lab=b4}
C {lab_pin.sym} 500 -60 1 0 {name=l11 sig_type=std_logic lab=sum}
C {lab_pin.sym} 500 60 3 0 {name=l12 sig_type=std_logic lab=b4}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C5
model=cap_cmim
w=caps_w
l=caps_l_c5
m=1
spiceprefix=X
}
N 600 -60 600 -30 {lab=sum}
N 600 30 600 60 {lab=b5}
C {lab_pin.sym} 600 -60 1 0 {name=l13 sig_type=std_logic lab=sum}
C {lab_pin.sym} 600 60 3 0 {name=l14 sig_type=std_logic lab=b5}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C6
model=cap_cmim
w=caps_w
l=caps_l_c6
m=1
spiceprefix=X
}
N 700 -60 700 -30 {lab=sum}
N 700 30 700 60 {lab=b6}
C {lab_pin.sym} 700 -60 1 0 {name=l15 sig_type=std_logic lab=sum}
C {lab_pin.sym} 700 60 3 0 {name=l16 sig_type=std_logic lab=b6}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C7
model=cap_cmim
w=caps_w
l=caps_l_c7
m=1
spiceprefix=X
}
N 800 -60 800 -30 {lab=sum}
N 800 30 800 60 {lab=b7}
C {lab_pin.sym} 800 -60 1 0 {name=l17 sig_type=std_logic lab=sum}
C {lab_pin.sym} 800 60 3 0 {name=l18 sig_type=std_logic lab=b7}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C8
model=cap_cmim
w=caps_w
l=caps_l_c8
m=1
spiceprefix=X
}
N 900 -60 900 -30 {lab=sum}
N 900 30 900 60 {lab=b8}
C {lab_pin.sym} 900 -60 1 0 {name=l19 sig_type=std_logic lab=sum}
C {lab_pin.sym} 900 60 3 0 {name=l20 sig_type=std_logic lab=b8}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C9
model=cap_cmim
w=caps_w
l=caps_l_c9
m=1
spiceprefix=X
}
N 1000 -60 1000 -30 {lab=sum}
N 1000 30 1000 60 {lab=b9}
C {lab_pin.sym} 1000 -60 1 0 {name=l21 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1000 60 3 0 {name=l22 sig_type=std_logic lab=b9}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C10
model=cap_cmim
w=caps_w
l=caps_l_c10
m=1
spiceprefix=X
}
N 1100 -60 1100 -30 {lab=sum}
N 1100 30 1100 60 {lab=b10}
C {lab_pin.sym} 1100 -60 1 0 {name=l23 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1100 60 3 0 {name=l24 sig_type=std_logic lab=b10}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C11
model=cap_cmim
w=caps_w
l=caps_l_c11
m=1
spiceprefix=X
}
N 1200 -60 1200 -30 {lab=sum}
N 1200 30 1200 60 {lab=b11}
C {lab_pin.sym} 1200 -60 1 0 {name=l25 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1200 60 3 0 {name=l26 sig_type=std_logic lab=b11}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=C12
model=cap_cmim
w=caps_w
l=caps_l_c12
m=1
spiceprefix=X
}
N 1300 -60 1300 -30 {lab=sum}
N 1300 30 1300 60 {lab=b12}
C {lab_pin.sym} 1300 -60 1 0 {name=l27 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1300 60 3 0 {name=l28 sig_type=std_logic lab=b12}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=C13
model=cap_cmim
w=caps_w
l=caps_l_c13
m=1
spiceprefix=X
}
N 1400 -60 1400 -30 {lab=sum}
N 1400 30 1400 60 {lab=b13}
C {lab_pin.sym} 1400 -60 1 0 {name=l29 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1400 60 3 0 {name=l30 sig_type=std_logic lab=b13}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C14
model=cap_cmim
w=caps_w
l=caps_l_c14
m=1
spiceprefix=X
}
N 1500 -60 1500 -30 {lab=sum}
N 1500 30 1500 60 {lab=b14}
C {lab_pin.sym} 1500 -60 1 0 {name=l31 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1500 60 3 0 {name=l32 sig_type=std_logic lab=b14}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C15
model=cap_cmim
w=caps_w
l=caps_l_c15
m=1
spiceprefix=X
}
N 1600 -60 1600 -30 {lab=sum}
N 1600 30 1600 60 {lab=b15}
C {lab_pin.sym} 1600 -60 1 0 {name=l33 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1600 60 3 0 {name=l34 sig_type=std_logic lab=b15}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CDE[33:0]
model=cap_cmim
w=caps_w
l=caps_l_dummy_end
m=1
spiceprefix=X
}
N 0 240 0 270 {lab=VSS}
N 0 330 0 360 {lab=VSS}
C {lab_pin.sym} 0 240 1 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 360 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CDS[17:0]
model=cap_cmim
w=caps_w
l=caps_l_dummy_side
m=1
spiceprefix=X
}
N 200 240 200 270 {lab=VSS}
N 200 330 200 360 {lab=VSS}
C {lab_pin.sym} 200 240 1 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 360 3 0 {name=l43 sig_type=std_logic lab=VSS}
