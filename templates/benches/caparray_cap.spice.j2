* caparray capacitances at 1 MHz
{{ spice_banner }}

* The summing node is held at 0 V by vsum, and its current gives the capacitance. Per code, the
* bottom plates of the selected segments follow node drive (AC 1), the others stay at AC ground.
* Then out alone is driven (Cf), then sum itself with every other plate at AC ground (total).

.lib cornerCAP.lib cap_typ
.include ../../../netlist/caparray.spice
.include ../select.spice

.param vsel = 1

Vcode code 0 0
Vdrive drive 0 0 ac 0
Vout out 0 0 ac 0
Vsum sum 0 0 ac 0

* Drive C0 always and Ck when sk is high
Bb0 b0 0 V = v(drive)
{% for k in range(1, segments) %}
Bb{{ k }} b{{ k }} 0 V = v(s{{ k }}) * v(drive)
{% endfor %}

Xarray sum out {{ bottoms | join(" ") }} 0 caparray

.control
set noaskquit
set numdgt = 10
let omega = 2 * pi * 1e6
foreach code {{ range(segments) | join(" ") }}
  alter vcode dc = $code

  * Drive the selected bottom plates
  alter @vdrive[acmag] = 1
  ac lin 1 1meg 1meg
  let sampled_$code = imag(i(vsum)) / omega
  print sampled_$code
  alter @vdrive[acmag] = 0

  * Drive out alone for Cf
  alter @vout[acmag] = 1
  ac lin 1 1meg 1meg
  let feedback_$code = imag(i(vsum)) / omega
  print feedback_$code
  alter @vout[acmag] = 0

  * Drive sum with every other plate at AC ground
  alter @vsum[acmag] = 1
  ac lin 1 1meg 1meg
  let total_$code = -imag(i(vsum)) / omega
  print total_$code
  alter @vsum[acmag] = 0
  destroy all
end
.endc

.end
