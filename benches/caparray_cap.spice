* caparray capacitances at 1 MHz

* The summing node is held at 0 V by vsum, and its current gives the capacitance. Per code, the
* bottom plates of the selected segments follow node drive (AC 1), the others stay at AC ground.
* Then out alone is driven (Cf), then sum itself with every other plate at AC ground (total).

.lib cornerCAP.lib cap_typ
.include ../netlist/caparray.spice
.include ../design/pga1db/select.spice

.param vsel = 1

Vcode code 0 0
Vdrive drive 0 0 ac 0
Vout out 0 0 ac 0
Vsum sum 0 0 ac 0

* Drive C0 always and Ck when sk is high
Bb0 b0 0 V = v(drive)
Bb1 b1 0 V = v(s1) * v(drive)
Bb2 b2 0 V = v(s2) * v(drive)
Bb3 b3 0 V = v(s3) * v(drive)
Bb4 b4 0 V = v(s4) * v(drive)
Bb5 b5 0 V = v(s5) * v(drive)
Bb6 b6 0 V = v(s6) * v(drive)
Bb7 b7 0 V = v(s7) * v(drive)
Bb8 b8 0 V = v(s8) * v(drive)
Bb9 b9 0 V = v(s9) * v(drive)
Bb10 b10 0 V = v(s10) * v(drive)
Bb11 b11 0 V = v(s11) * v(drive)
Bb12 b12 0 V = v(s12) * v(drive)
Bb13 b13 0 V = v(s13) * v(drive)
Bb14 b14 0 V = v(s14) * v(drive)
Bb15 b15 0 V = v(s15) * v(drive)

Xarray sum out b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 0 caparray

.control
set noaskquit
set numdgt = 10
let omega = 2 * pi * 1e6
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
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
