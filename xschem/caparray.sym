v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 380 -60 380 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=sum dir=inout}
L 4 -80 0 -60 0 {}
T {sum} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=out dir=inout}
L 4 -80 20 -60 20 {}
T {out} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=b0 dir=inout}
L 4 -80 40 -60 40 {}
T {b0} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=b1 dir=inout}
L 4 -80 60 -60 60 {}
T {b1} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=b2 dir=inout}
L 4 -80 80 -60 80 {}
T {b2} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b3 dir=inout}
L 4 -80 100 -60 100 {}
T {b3} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=b4 dir=inout}
L 4 -80 120 -60 120 {}
T {b4} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=b5 dir=inout}
L 4 -80 140 -60 140 {}
T {b5} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=b6 dir=inout}
L 4 -80 160 -60 160 {}
T {b6} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=b7 dir=inout}
L 4 -80 180 -60 180 {}
T {b7} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=b8 dir=inout}
L 4 -80 200 -60 200 {}
T {b8} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=b9 dir=inout}
L 4 -80 220 -60 220 {}
T {b9} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=b10 dir=inout}
L 4 -80 240 -60 240 {}
T {b10} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=b11 dir=inout}
L 4 -80 260 -60 260 {}
T {b11} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=b12 dir=inout}
L 4 -80 280 -60 280 {}
T {b12} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=b13 dir=inout}
L 4 -80 300 -60 300 {}
T {b13} -55 294 0 0 0.2 0.2 {}
B 5 -82.5 317.5 -77.5 322.5 {name=b14 dir=inout}
L 4 -80 320 -60 320 {}
T {b14} -55 314 0 0 0.2 0.2 {}
B 5 -82.5 337.5 -77.5 342.5 {name=b15 dir=inout}
L 4 -80 340 -60 340 {}
T {b15} -55 334 0 0 0.2 0.2 {}
B 5 77.5 337.5 82.5 342.5 {name=VSS dir=inout}
L 4 60 340 80 340 {}
T {VSS} 55 334 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 385 0 0 0.25 0.25 {}
