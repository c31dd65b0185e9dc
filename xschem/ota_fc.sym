v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 400 -60 400 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inp dir=inout}
L 4 -80 0 -60 0 {}
T {inp} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=inout}
L 4 -80 20 -60 20 {}
T {inn} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=outp dir=inout}
L 4 -80 40 -60 40 {}
T {outp} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=outn dir=inout}
L 4 -80 60 -60 60 {}
T {outn} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=cmfb dir=inout}
L 4 -80 80 -60 80 {}
T {cmfb} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vcm dir=inout}
L 4 -80 100 -60 100 {}
T {vcm} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=p1 dir=inout}
L 4 -80 120 -60 120 {}
T {p1} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=p2 dir=inout}
L 4 -80 140 -60 140 {}
T {p2} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vbp dir=inout}
L 4 -80 160 -60 160 {}
T {vbp} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=vbn dir=inout}
L 4 -80 180 -60 180 {}
T {vbn} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vbcm dir=inout}
L 4 -80 200 -60 200 {}
T {vbcm} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=vrefn dir=inout}
L 4 -80 220 -60 220 {}
T {vrefn} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=vrefp dir=inout}
L 4 -80 240 -60 240 {}
T {vrefp} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=vcnb dir=inout}
L 4 -80 260 -60 260 {}
T {vcnb} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=vcpb dir=inout}
L 4 -80 280 -60 280 {}
T {vcpb} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=vbnf dir=inout}
L 4 -80 300 -60 300 {}
T {vbnf} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=vbpt dir=inout}
L 4 -80 320 -60 320 {}
T {vbpt} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=vbpf dir=inout}
L 4 -80 340 -60 340 {}
T {vbpf} -55 334 0 0 0.2 0.2 {}
B 5 -82.5 357.5 -77.5 362.5 {name=VDD dir=inout}
L 4 -80 360 -60 360 {}
T {VDD} -55 354 0 0 0.2 0.2 {}
B 5 -82.5 377.5 -77.5 382.5 {name=VSS dir=inout}
L 4 -80 380 -60 380 {}
T {VSS} -55 374 0 0 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 405 0 0 0.25 0.25 {}
