v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T { {{- xschem_banner -}} } -400 -700 0 0 0.3 0.3 {}
T {swbank: one side's switches for {{ segments }} segments, the summing node and the output} -400 -660 0 0 0.5 0.5 {}
T {Sizes come from params.spice written by incgm size. A switch whose PMOS the sizing
leaves out is its NMOS alone.} -400 -620 0 0 0.3 0.3 {}
{% for port in ports %}
C {iopin.sym} -400 {{ 20 * loop.index0 - 540 }} 0 1 {name=p{{ loop.index }} lab={{ port }}}
{% endfor %}
{% set label = namespace(count=0) %}
{% for group in groups %}
T { {{- group.title -}} } -40 {{ group.y - 150 }} 0 0 0.4 0.4 {}
{% for device in group.devices %}
{% set x, y = device.x, device.y %}
{% set top, bottom = (device.source, device.drain) if device.pmos else (device.drain, device.source) %}
C {sg13g2_pr/{{ device.model }}.sym} {{ x }} {{ y }} 0 0 {name={{ device.name }}
w={{ device.w }}
l={{ device.l }}
ng={{ device.ng }}
m=1
model={{ device.model }}
spiceprefix=X
}
{% for pin_x, pin_y, end_x, end_y, rotation, net in [(20, -30, 20, -50, 1, top), (20, 30, 20, 50, 3, bottom),
                                                      (-20, 0, -40, 0, 0, device.gate), (20, 0, 40, 0, 2, device.bulk)] %}
{% set label.count = label.count + 1 %}
N {{ x + pin_x }} {{ y + pin_y }} {{ x + end_x }} {{ y + end_y }} {lab={{ net }}}
C {lab_pin.sym} {{ x + end_x }} {{ y + end_y }} {{ rotation }} 0 {name=l{{ label.count }} sig_type=std_logic lab={{ net }}}
{% endfor %}
{% endfor %}
{% endfor %}
