v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
{% set bottom = 20 * rows %}
T { {{- xschem_banner -}} } -80 -80 0 0 0.3 0.3 {hide=instance}
P 4 5 -80 -20 80 -20 80 {{ bottom }} -80 {{ bottom }} -80 -20 {}
{% for pin in pins %}
{% set y = 20 * pin.row %}
{% if pin.right %}
B 5 97.5 {{ y - 2.5 }} 102.5 {{ y + 2.5 }} {name={{ pin.name }} dir=inout}
L 4 80 {{ y }} 100 {{ y }} {}
T { {{- pin.name -}} } 75 {{ y - 6 }} 0 1 0.2 0.2 {}
{% else %}
B 5 -102.5 {{ y - 2.5 }} -97.5 {{ y + 2.5 }} {name={{ pin.name }} dir=inout}
L 4 -100 {{ y }} -80 {{ y }} {}
T { {{- pin.name -}} } -75 {{ y - 6 }} 0 0 0.2 0.2 {}
{% endif %}
{% endfor %}
T {@symname} -80 -40 0 0 0.25 0.25 {}
T {@name} -80 {{ bottom + 5 }} 0 0 0.25 0.25 {}
