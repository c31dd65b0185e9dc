v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T { {{- xschem_banner -}} } -340 -300 0 0 0.3 0.3 {}
T {caparray: one side of the capacitor array} -340 -260 0 0 0.5 0.5 {}
T {Top plate (c0, PLUS) on sum, bottom plate (c1, MINUS) on b<k> or out.
Sizes come from params.spice written by incgm size.} -340 -220 0 0 0.3 0.3 {}
T {Dummies: both plates on VSS, dropped by LVS} -40 190 0 0 0.3 0.3 {}
C {iopin.sym} -320 -140 0 1 {name=p1 lab=sum}
C {iopin.sym} -320 -120 0 1 {name=p2 lab=out}
{% for k in range(segments) %}
C {iopin.sym} -320 {{ 20 * k - 100 }} 0 1 {name=p{{ k + 3 }} lab=b{{ k }}}
{% endfor %}
C {iopin.sym} -320 {{ 20 * segments - 100 }} 0 1 {name=p{{ segments + 3 }} lab=VSS}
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
{% for k in range(segments) %}
{% set x = 100 * (k + 1) %}
C {sg13g2_pr/cap_cmim.sym} {{ x }} 0 0 0 {name=C{{ k }}
model=cap_cmim
w=caps_w
l=caps_l_c{{ k }}
m=1
spiceprefix=X
}
N {{ x }} -60 {{ x }} -30 {lab=sum}
N {{ x }} 30 {{ x }} 60 {lab=b{{ k }}}
C {lab_pin.sym} {{ x }} -60 1 0 {name=l{{ 2 * k + 3 }} sig_type=std_logic lab=sum}
C {lab_pin.sym} {{ x }} 60 3 0 {name=l{{ 2 * k + 4 }} sig_type=std_logic lab=b{{ k }}}
{% endfor %}
{% set label = 2 * segments + 8 %}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CDE[{{ 2 * (segments + 1) - 1 }}:0]
model=cap_cmim
w=caps_w
l=caps_l_dummy_end
m=1
spiceprefix=X
}
N 0 240 0 270 {lab=VSS}
N 0 330 0 360 {lab=VSS}
C {lab_pin.sym} 0 240 1 0 {name=l{{ label }} sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 360 3 0 {name=l{{ label + 1 }} sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CDS[{{ segments + 1 }}:0]
model=cap_cmim
w=caps_w
l=caps_l_dummy_side
m=1
spiceprefix=X
}
N 200 240 200 270 {lab=VSS}
N 200 330 200 360 {lab=VSS}
C {lab_pin.sym} 200 240 1 0 {name=l{{ label + 2 }} sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 360 3 0 {name=l{{ label + 3 }} sig_type=std_logic lab=VSS}
