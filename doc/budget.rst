Simulation budget
=================

CI must end within 60 minutes, and the spec check is what it pays for. Every condition of the
specification costs one transient run of the stage testbench (``benches/stage.spice``), which
prints every binding figure, so the cost of CI is the number of runs times the cost of one run.
This document records what a run costs on this machine and what the whole CI run becomes. The
budget itself is set in incgm: architecture, section 7, and the reason it had to be measured is
in Design review of the first release, finding 6.

Each figure below names the command that made it. When you change a bench, run its command
again and replace the row.

Budget probe
------------

The stage testbench needs the finished stage, so its cost is measured now with a probe
(``benches/budget_probe.spice``) that holds the parts of the stage that the solver pays for:

- both sides of the sized array, C0 to C15 and Cf as the kit's ``cap_cmim``, with lengths from
  ``design/pga1db/params.spice``,
- the 2 x 16 bottom-plate switch pairs as transmission gates (W = 2 um, L = 0.13 um), one to
  the input on p1 when the segment is selected and one to vcm otherwise and in p2,
- the summing-node resets on p1e and the output resets on p1 (transmission gates of 8 um),
- one inverter per gate control and per reset clock, which gives each gate its complement,
- a folded-cascode stand-in OTA of sg13_lv devices (NMOS input pair, PMOS folding sources and
  cascodes, NMOS cascodes and sinks) with 0.5 pF on each output,
- clocks p1, p1e and p2 at 20 MS/s, a sine input and the code stepping through 0, 7, 15 and 3
  through ``design/pga1db/select.spice``.

Ideal sources stand in for the OTA's bias, its CMFB and the logic that combines p1 and p2 with
each select, because those blocks are not sized yet. The transient runs 60 clock cycles (3 us)
at the kit's ``tt`` corner with ngspice's default tolerances and ``.tran 0.1n 3u``, which limits
the time step to 0.1 ns. It starts from the computed operating point.

The probe checks its own output, so a broken circuit cannot pass as a cheap one. At eight
amplify phases, two per code, the output must lie between 0.90 and 1.02 of the ideal gain times
the sampled input, and the output common mode must lie within 20 mV of vcm. A code one step off
moves the ratio by 12 %, which leaves the band on either side. Any ngspice error, failed measure
or missing solver statistic fails the probe.

To measure the cost, run this from the repository root:

.. code-block:: sh

   build/venv/bin/python benches/budget_probe.py

It runs the deck three times, one after the other, each on one thread in ``build/budget_probe``
through ``incgm/spice.py``, and prints the median. CPU time is the user and system time of the
ngspice process. The option ``--tmax`` adds a largest time step to the ``.tran`` line, and
``--json FILE`` writes the figures to a file as well.

Measured cost
-------------

The figures below come from ``build/venv/bin/python benches/budget_probe.py`` and
``build/venv/bin/python benches/budget_probe.py --tmax 1n`` on this machine (8 cores, CPU
model "AMD EPYC" in ``/proc/cpuinfo``, ngspice-45 with one thread).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ``.tran 0.1n 3u``
     - ``--tmax 1n``
   * - MOS devices (PSP, sg13_lv)
     - 218
     - 218
   * - MIM capacitors (``cap_cmim``)
     - 34
     - 34
   * - other elements
     - 48 B, 12 V, 3 I, 2 C
     - 48 B, 12 V, 3 I, 2 C
   * - circuit equations
     - 921
     - 921
   * - CPU-s for 60 cycles, three runs
     - 76.34, 76.12, 77.47
     - 20.78, 19.24, 20.28
   * - median CPU-s for 60 cycles
     - 76.34
     - 20.28
   * - median CPU-s per clock cycle
     - 1.272
     - 0.338
   * - time points (rejected)
     - 32932 (399)
     - 7190 (236)
   * - Newton iterations
     - 72069
     - 20802
   * - device load, share of the transient time
     - 68.8 of 75.5 s
     - 18.0 of 19.7 s
   * - output over ideal gain, eight phases
     - 0.9314 to 0.9776
     - 0.9315 to 0.9778

The MOS count is 128 switch devices, 68 inverter devices, 8 reset devices and 14 OTA and bias
devices. Each ``cap_cmim`` holds a capacitor and a 55 mOhm resistor, so ngspice sees 34 more of
each. ngspice's ``listing expand`` of the deck gives the same count as the script.

Device evaluation takes about 90 % of the time, so the cost follows the number of devices and
time points, and the choice of matrix solver hardly matters. The default run is limited by its
0.1 ns largest step. With ``--tmax 1n`` the solver takes 4.6 times fewer time points, and the
eight sampled outputs move by at most 0.082 mV (0.024 % of that output). That is a quarter of
the settling limit, so a coarser step must be chosen against a run with tight tolerances before
the stage testbench uses it.

The machine is shared, and CPU time moves with its load. The same command on the same circuit,
run earlier while the machine carried other jobs, gave 92.59, 90.84 and 101.58 CPU-s. One run of
the default deck under ``/usr/bin/time -v ngspice -b budget_probe.spice`` in
``build/budget_probe`` took 82.99 CPU-s (82.80 user, 0.19 system).

Note that a batch deck which also holds a ``.control`` block with ``run`` runs its analysis
twice (65864 time points and 156.5 CPU-s for this deck), so keep the stage testbench a plain
batch deck.

CI budget
---------

The spec check runs ``benches/stage.spice`` 85 times (45 corner conditions and 40 mismatch
samples), about 10 times for the stretch rows and 20 times for the faults, 115 runs in all. A
run is about 35 clock cycles and three holds. The architecture's own figures (40 CPU-s per run
at 46 CPU-s per 60 cycles) make that about 52 cycle lengths, and the same length is used here.
The runs are taken as equal in length and packed onto the cores in rounds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - architecture
     - ``.tran 0.1n 3u``
     - ``--tmax 1n``
   * - CPU-s per clock cycle
     - 0.77
     - 1.272
     - 0.338
   * - CPU-s per run (52 cycles)
     - 40
     - 66.2
     - 17.6
   * - CPU-minutes for 115 runs
     - about 75
     - 126.8
     - 33.7
   * - minutes on 8 cores (15 rounds)
     - 10
     - 16.5
     - 4.4
   * - minutes on 2 cores (58 rounds)
     - 40
     - 64.0
     - 17.0

With the default time step, a run costs 66 CPU-s against the budget of 40 CPU-s, because the
probe holds more than the architecture's estimate did (218 MOS devices with the clock inverters
and resets, against 143). On the 8 cores of this machine the spec check then takes 16.5 of the
60 minutes. On 2 cores it takes 64 minutes by itself and CI cannot end in time. For 2 cores the
spec check alone must stay below 62 CPU-s per run (3600 s over 58 rounds), and the rest of CI
needs its share of that hour too.

These figures are for the schematic. The budget applies to the extracted netlist, whose RC
network adds nodes and time points that are not measured yet, and the four faults that
re-extract the layout add their extraction time. Conditions are never cut to fit. If the stage
testbench exceeds its budget, it must be made cheaper (a time step chosen against a tight run,
as the ``--tmax 1n`` column shows is possible) or the budget must be reopened.

Table build
-----------

``make tables`` (``incgm tables --out build/gmid``) runs one deck per process corner and
temperature, 15 in all, each holding both device types at the ten lengths and sweeping VGS and
VDS from 0 to 1.2 V in 25 mV steps at VSB of 0 to 0.6 V in 0.1 V steps and 0.8 and 1.0 V
(21,609 points a deck). The same run builds the narrow fingers' tables that the switches are
sized from: one more deck per corner and temperature with both device types as single fingers
of 0.5, 0.75, 1, 1.5, 2, 3 and 4 um at 0.13 um, on the same VGS and VSB steps and with VDS at 0,
0.6 and 1.2 V (1,323 points a deck). The decks run on a pool as wide as the cores, one thread
each.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ``make tables``, 8 cores, before the narrow fingers
     - ``taskset -c 0-2 make tables``, 3 cores
   * - ngspice CPU-s, sum over the 15 main decks
     - 113.5 (167 with other jobs on the machine)
     - 124.6 (165.3 with other jobs on the machine)
   * - ngspice CPU-s, sum over the 15 narrow fingers' decks
     - none
     - 6.9 (8.1 with other jobs on the machine)
   * - CPU-s to convert the raw files
     - 23.4
     - 22.8
   * - wall time
     - 19.3 s on 8 workers, 84 s with ``--jobs 2``
     - 52.3 s on 3 workers
   * - disk
     - 426 MB of tables in ``build/gmid``, and up to 680 MB of raw files until they are converted
     - 20 MB more for the 210 narrow fingers' tables

On 2 cores the build takes under 1.5 minutes of the hour, and the narrow fingers add about 5 %
to its ngspice time.

Raw-file reader
---------------

The table build reads every raw file of its decks before it converts them, 135 files of
2401 points and 264 vectors (5.1 MB) each. Both incgm's own reader (``read_raw`` in
``incgm/spice.py``) and spicelib's ``RawRead`` read these files, and they give the same arrays,
bit for bit, for every vector of the nine raw files of one deck. The table build keeps incgm's
reader, which is the faster.

To write one deck's raw files and keep them, run:

.. code-block:: sh

   build/venv/bin/python -m incgm tables --out build/rawread --corners tt --temps 27 --keep-raw

To compare the arrays of the two readers, run:

.. code-block:: sh

   build/venv/bin/python -c "
   import glob, numpy; from incgm import spice; from spicelib import RawRead
   for path in sorted(glob.glob('build/rawread/runs/tt_27/sweep*.raw')):
       own, other = spice.read_raw(path), RawRead(path, '*', 'ngspice', verbose=False)
       names = other.get_trace_names()
       print(path, len(names), 'vectors', sum(numpy.array_equal(own[name], other.get_wave(name)) for name in names), 'equal')
   "

It prints 264 vectors and 264 equal for each of the nine files.

The figures below are the CPU time (``timeit -p``) to read ``build/rawread/runs/tt_27/sweep0.raw``
and take every vector as an array, from three runs of each command on this machine. Each run
prints the best of its repetitions. ``RawRead`` reads the file in one pass when it is given
``'*'`` as the traces to read, and one trace at a time otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - reader
     - command
     - ms per file
   * - incgm
     - ``build/venv/bin/python -m timeit -p -n 50 -r 10 -s "from incgm import spice"
       "raw = spice.read_raw('build/rawread/runs/tt_27/sweep0.raw'); [raw[name] for name in
       raw.names]"``
     - 1.27, 1.62, 1.79
   * - spicelib, one pass
     - ``build/venv/bin/python -m timeit -p -n 50 -r 10 -s "from spicelib import RawRead"
       "raw = RawRead('build/rawread/runs/tt_27/sweep0.raw', '*', 'ngspice', verbose=False);
       [raw.get_wave(name) for name in raw.get_trace_names()]"``
     - 3.84, 4.39, 4.26
   * - spicelib, trace by trace
     - ``build/venv/bin/python -m timeit -p -n 1 -r 5 -s "from spicelib import RawRead"
       "raw = RawRead('build/rawread/runs/tt_27/sweep0.raw', verbose=False);
       [raw.get_wave(name) for name in raw.get_trace_names()]"``
     - 940, 870, 882

incgm's reader takes about 0.2 CPU-s of the 23.4 CPU-s that a table build spends converting
its raw files, and spicelib's would take about 0.6 CPU-s in one pass. Because the benches read
their figures from ngspice's printed output and the tables keep incgm's reader, nothing in the
project imports spicelib, so it is no longer among the pinned packages. The figures above were
taken with spicelib 1.6.4 installed in the project's venv, and the commands that use it need
spicelib installed first (``build/venv/bin/pip install spicelib==1.6.4``).

Benches
-------

``make check-ota`` (``build/venv/bin/python -m incgm.otasim``) runs the OTA's AC testbench, and
its step testbench at code 0, the middle code and the top code, at 21 conditions: the five
process corners at 27 C and 1.2 V, the other four corners at -40 and 85 C and 1.08 V, and the
rppd extremes against those four corners. That is 84 runs side by side on one thread each. The
figures below are the ngspice CPU time of each run from that command on this machine, and the
whole command's time from ``/usr/bin/time -v make check-ota``, which sized the committed spec
again first (about 15 CPU-s).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - testbench
     - CPU-s per run
     - what it runs
   * - ``design/pga1db/benches/ota_ac.spice``
     - 1.0 to 2.2
     - operating point, AC sweep to 100 GHz, four more operating points and an AC sweep at the
       swing edge
   * - ``design/pga1db/benches/ota_step.spice``
     - 6.9 to 8.9
     - a switched-capacitor transient over four amplify phases and a long hold, once per code
   * - the 84 runs
     - 518.7 (ngspice), 537.2 (user, whole command)
     - 88 s wall on 8 cores, so about 4.5 minutes on 2

The OTA benches run on the bias block's netlist, and a bench whose bias is off stops after its
operating point.

``make check-bias`` (``build/venv/bin/python -m incgm.biassim``) runs the bias block's operating
point at 25 conditions and its start-up from 0 V at 40 (20 conditions, two supply ramps), 65
runs. The figures are the ngspice CPU time of each run from that command on this machine.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - testbench
     - CPU-s per run
     - what it runs
   * - operating point
     - 0.3 to 0.5
     - the block alone on its supply, every device current and node
   * - start-up
     - 1.3 to 2.5
     - an operating point, then a 40 us transient from 0 V with the ports loaded by the OTA's
       gates, and vbcm by the CMFB's two switched capacitors, at most 20 ns a step
   * - the 65 runs
     - 85.5 (ngspice)
     - well under a minute on 2 cores

The start-up's steps and tolerances (20 ns, reltol 1e-4) were held against a run with 2 ns and
reltol 1e-5 (``--tight``, 11.7 CPU-s a run): the end currents moved by at most 0.001 % and the
start-up times by at most 7.3 ns. The planted fault ``bias_no_startup`` runs ``make check-bias``
twice, once on a clean copy and once on the patched one.

``make check-caps`` (``build/venv/bin/python -m incgm.capsim``) runs one AC deck of 48 points in
0.12 CPU-s.

Stage testbench
---------------

The stage testbench (``design/pga1db/benches/stage.spice``, written by ``make bench``) runs 29
clock cycles in one transient of 1747 ns: the offset cycle, 16 gain cycles, two small-signal
cycles, six held settling cycles and four held swing rungs, each held phase 27.3 ns longer than
a normal one. Before it, a DC sweep of 300 points finds the SC CMFB node's level. The schematic
netlist it runs on (``netlist/pga1db.spice``) holds 316 MOS devices (82 in each switch bank, 42
in the clock generator, 67 in the OTA with its boosters, 43 in the bias block), 142 MIM
capacitors (69 in each array, the CMFB's four) and 36 rppd bodies.

The largest time step (2 ns) and the clock, input and code edges (0.3 ns) were chosen against a
run with tight tolerances (reltol 1e-4, 0.05 ns largest step). Each figure of the chosen run
moved by less than a tenth of its row's tolerance at both conditions compared.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - figure (row tolerance)
     - largest difference, tt, 27 C, 1.2 V
     - largest difference, ss, -40 C, 1.08 V
     - chosen run at ss, -40 C, 1.08 V
   * - step_db, 15 values (0.1 dB)
     - 0.0005 dB
     - 0.0011 dB
     - 0.9932 to 1.0011 dB
   * - code0_db (0.15 dB)
     - 0.0027 dB
     - 0.0008 dB
     - -0.0174 dB
   * - err_pct, 6 values (0.1 %)
     - 0.0007 %
     - 0.0085 %
     - 0.0062 to 0.0158 % (tight: 0.0148 to 0.0212 %)
   * - vpp (0.8 V floor)
     - 0
     - 0
     - 0.95 V
   * - idd_ma (1.5 mA ceiling)
     - 0.0014 mA
     - 0.0004 mA
     - 0.677 mA

The tight runs took 327 and 317 CPU-s, the chosen ones 46 to 67 CPU-s. The figures come from
the stage bench on the committed netlists, run through ``incgm.stagebench.standalone`` with
``tight`` set, one thread each (the chosen run at ss, -40 C, 1.08 V is the one in
``make check-stage-crossings``).

The issue asked for at most 30 CPU-s a run. On this machine a run took 45 to 65 CPU-s alone on
one thread and 68 CPU-s on average in the sign-off's spec check, which runs eight at once:
``signoff run signoff/pga1db.toml --only spec`` took 772 s of wall time and 96 CPU-minutes for
its 85 runs. The machine's speed moved by about 40 % over the day (the same deck took 29.4 and
40.8 CPU-s at two times), so the figures are ranges. Three changes brought a run down from the
first prototype's 90 CPU-s:

- the time step and edges above, instead of the first 0.5 ns largest step (3830 time points for
  19 cycles, against 2627 with 5 ns and 3080 with 2 ns and 0.3 ns edges);
- 29 cycles instead of 39: the settling codes are read inside their held phases, which step
  from the same reset as a normal phase, and the swing ladder has four rungs above 0.8 Vpp;
- a switch topology of 82 devices a side and 42 in the clock generator, against 268 switch and
  gating devices for per-segment gating, which cost about 20 % more time a run.

A bench run is therefore still above its budget, and ``signoff/pending`` lists it
(``incgm:budget:stage_bench``). Its cost in CI is in the whole run below.

The extracted OTA
-----------------

``signoff extract signoff/pga1db.toml ota_fc`` writes the OTA's extraction with wire resistance
and capacitance in 6.2 s (4.9 CPU-s). It holds 714 transistor fingers, 4 MIM capacitors, 2378
resistors and 3472 capacitors on 1200 nodes, against 67 transistors in the schematic netlist.
On it, ``make check-ota-extracted`` takes 45 to 50 CPU-s for an AC run and about 345 CPU-s for
a step run, 40 times the schematic's 7 to 9 CPU-s, so it runs the step at code 0 only and
stays out of CI. ``make check-parasitics`` takes 1.2 s and runs in CI.

The extracted bias block
------------------------

``signoff extract signoff/pga1db.toml bias_cgm`` writes the bias block's extraction with wire
resistance and capacitance: 591 transistor fingers (8 of them dummies) and 37 rppd bodies, 2429
resistors and 2549 capacitors on 1077 nodes, against 80 devices in the schematic netlist. On it,
``make check-bias-extracted`` runs the start-up bench at its 40 runs in 2258 CPU-s, 46 to 72
CPU-s a run against the schematic's 1.3 to 2.5, so it stays out of CI and writes
``doc/bias_extracted.txt``. Every run starts and ends within 1 % of its operating point, in 0.77
to 1.15 us after the supply reaches 90 % (the schematic: 0.69 to 1.06 us).

Other stages
------------

The five stages in ``tests/cases/stages/`` and the two refused ones in ``tests/cases/refused/``
cost the following, each from ``/usr/bin/time -v`` on this machine.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - command
     - time
     - what it runs
   * - ``make -j8 cases``
     - 137.6 CPU-s (user), 40 s wall on 8 cores
     - seven sizings side by side (12 to 38 CPU-s each, the refusals 1 to 11 CPU-s), then the
       views, netlists, layout and ring check of each stage
   * - ``make check-cases``
     - 307.0 CPU-s (user), 55 s wall on 8 cores
     - per stage, ``check-caps`` at every code (up to 64 codes) and ``check-ota`` at tt and at
       the condition of the longest predicted settling: 45 ngspice runs in all, 295.9 CPU-s,
       the step runs 6.7 to 12.6 CPU-s each

On 2 cores the two took about 4 minutes. These figures were measured before the bias block,
which runs each sizing twice and adds the block's layout to each stage; they were not measured
again, and the whole CI run below holds them.

Whole CI run
------------

``.ci/run`` on a clean clone of the repairs' commit with an empty HOME, timed by
``/usr/bin/time -v bash .ci/run``, took 1277 s (21.3 minutes) of wall time on the 8 cores of this
machine. It spent 5990 CPU-s of user time and 110 CPU-s of system time in all its processes.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - part
     - wall time, 8 cores
     - what it runs
   * - build and ``make cases``
     - 287 s
     - the tables with the narrow fingers' tables, the committed design's views, netlists and
       layouts, five other stages' sizings and four refused specs
   * - pytest
     - 225 s
     - 1008 tests
   * - ``make check-bias``, ``check-invariant``, ``check-cases``, ``check-parasitics``,
       ``check-powerup-corners``
     - about 190 s
     - as before, and the OTA's power-up from 0 V at the five corners (about 3 CPU-minutes)
   * - ``signoff run``: drc, lvs and pex
     - 42 s
     - caparray, ota_fc and bias_cgm
   * - ``signoff run``: spec check
     - 358 s
     - 85 runs of the stage bench on the schematic netlist
   * - ``signoff run``: faults
     - 177 s
     - ten faults, three of them running the stage bench at the five corners on a clean and a
       patched copy (``make check-stage-corners``)

Run one after another on one core, this work would take about 102 minutes, so on 2 cores CI
would need about 51 minutes. The run of the stage's own commit, with less work, spent 10504 CPU-s
and 2008 s of wall time, its spec check 697 s, so this machine's speed moves by more than the
margin left on 2 cores. The spec check's 85 runs are the largest part, which is why
``signoff/pending`` holds the bench's cost (``incgm:budget:stage_bench``). On the 8 cores of this
machine CI ends inside the hour.
