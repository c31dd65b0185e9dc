v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T { {{- xschem_banner -}} } -600 -300 0 0 0.3 0.3 {}
T {pga1db: switched-capacitor programmable gain stage, {{ segments }} segments a side} -600 -260 0 0 0.5 0.5 {}
T {Side p samples inp onto its array, whose summing node drives the OTA's inn and whose Cf returns
from outp; side n mirrors it. Every pin meets its net by a label.} -600 -220 0 0 0.3 0.3 {}
{% for port in ports %}
C {iopin.sym} -600 {{ 20 * loop.index0 - 140 }} 0 1 {name=p{{ loop.index }} lab={{ port }}}
{% endfor %}
{% set label = namespace(count=0) %}
{% for instance in instances %}
C { {{- instance.cell -}} .sym} {{ instance.x }} {{ instance.y }} 0 0 {name={{ instance.name }}}
{% for pin in instance.pins %}
{% set label.count = label.count + 1 %}
C {lab_pin.sym} {{ pin.x }} {{ pin.y }} {{ 2 if pin.right else 0 }} 0 {name=l{{ label.count }} sig_type=std_logic lab={{ pin.net }}}
{% endfor %}
{% endfor %}
