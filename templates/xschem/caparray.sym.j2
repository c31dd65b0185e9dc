v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
{% set bottom = 20 * (segments + 3) %}
{% set ground = 20 * (segments + 1) %}
T { {{- xschem_banner -}} } -60 -80 0 0 0.3 0.3 {hide=instance}
P 4 5 -60 -20 60 -20 60 {{ bottom }} -60 {{ bottom }} -60 -20 {}
{% for name in ["sum", "out"] + bottoms %}
{% set y = 20 * loop.index0 %}
B 5 -82.5 {{ y - 2.5 }} -77.5 {{ y + 2.5 }} {name={{ name }} dir=inout}
L 4 -80 {{ y }} -60 {{ y }} {}
T { {{- name -}} } -55 {{ y - 6 }} 0 0 0.2 0.2 {}
{% endfor %}
B 5 77.5 {{ ground - 2.5 }} 82.5 {{ ground + 2.5 }} {name=VSS dir=inout}
L 4 60 {{ ground }} 80 {{ ground }} {}
T {VSS} 55 {{ ground - 6 }} 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} -60 {{ bottom + 5 }} 0 0 0.25 0.25 {}
