Design review
=============

The plan of the first release was read once before design work, by three readers working
concrete cases with the kit's models and rules, and a second time by reading alone. This table
keeps each finding with the case that failed, what the design does about it and what covers it
now. Where the part is not built yet, the row of ``signoff/pending`` that holds it is named,
and the rule the part must follow is written into that row.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - 1
     - high
     - Dummies at the MIM space (0.6 um) merge their Metal5 plates with the segment's, so every
       bottom plate joins the dummy net and the stage has no gain.
     - ``kit.py`` derives one ring gap from the kit's rules. The Metal5 term is the bottom-plate
       tap (Via4 kept 0.81 um off the MIM, 0.19 um via, 0.05 um end enclosure), the wide-line
       space and the dummy's own 0.6 um enclosure (1.89 um). The TopMetal1 term is the 1.64 um
       space plus both strap overhangs. The strap is 1.9 um wide so that one TopVia2 lands on it,
       which gives 2.40 um at W = 1.14 um (the review's 2.14 um had a 1.64 um strap with no
       TopVia2). Generator and check read the same value from ``params.json``.
     - ``tests/test_kit.py`` (ring gap at 1.14 and 1.4 um, width just below Mim_a);
       ``tests/test_layoutcheck.py`` (dummy at 0.6 um, one grid step either side of the gap,
       a missing dummy on each side); faults ``caparray_dummy_at_mim_space`` and
       ``caparray_dummy_removed`` in ``signoff/pga1db.toml``; drc, lvs and pex of caparray.
   * - 2
     - high
     - A 1/0.13 um transmission gate sized at tt reaches 184 kOhm at ss, -40 C, 1.08 V, so
       sampling leaves 1.3 % and the vcm switches add a 5.3 ns pole.
     - ``switches.py`` sizes every switch at ss, -40 C, 1.08 V over the voltages it passes (vcm
       +- 0.2 V for the input's, the plate's return from its sampled input for the vcm switches),
       each within its share of the sampling or amplify phase's time constant. The two resets'
       open capacitance counts in beta and CL,eff, so the OTA is sized with it. No switch needed
       bootstrapping: the widest, the bus switch, is 45/45 um. The project's gm/ID tables, with
       their own tables of narrow fingers (finding 33), give 5.36 kOhm at tt, 27 C, 1.2 V and
       181 kOhm at ss, -40 C, 1.08 V with the signal at 0.55 V for a 1/0.13 um pair, against
       5.37 and 184 kOhm in ngspice with 0.1 mV across the pair, which confirms the review's figure.
     - ``tests/test_switches.py`` (every target against a hand calculation, gate pairs against ngspice
       with 0.1 mV across them, the open capacitance against the tables); the stage bench at ss,
       -40 C, 1.08 V (``doc/stage_crossings.txt``: 0.0152 % and -0.0110 dB) and in ``signoff run``
       (schematic).
   * - 3
     - high
     - One common mode cannot serve an NMOS input pair (vcm >= 0.65 V at ss, -40 C) and the
       output's top stack (vcm <= 0.68 V) at 1.08 V.
     - The spec file gives two common modes. The OTA has a PMOS input pair with its bulk on the
       tail, so its input common mode is low (vcmi = 0.3 V), and vcm = 0.54 V serves the output
       and the bottom plates. ``spec.py`` refuses a vcm whose swing does not fit under vdd_min,
       and ``ota.py`` checks VDS - Vdsat of every device at both swing edges at ss, ff, sf and
       fs, -40 and 85 C, 1.08 V, with each rppd corner's bias currents (finding 16). The sinks
       and sources run at gm/ID = 25 and 24 and the cascodes at 22, so that the 0.4 V of swing
       per output fits in 1.08 V.
     - ``tests/test_spec.py`` (vcm just past each edge, vcmi at vdd_min);
       ``tests/test_ota.py`` (every claim at least 20 mV, vcm 2 mV past the tightest margin
       fails); ``make check-ota`` (every margin in ngspice at 21 conditions).
   * - 4
     - high
     - A plain folded cascode reaches about 55 dB, so 1/(A beta) is -0.118 dB and the worst of
       40 mismatch samples of code 0 is -0.174 dB.
     - Both cascodes are gain-boosted by folded-cascode boosters (a PMOS-input one for the NMOS
       cascodes, an NMOS-input one for the PMOS cascodes). ``ota.py`` predicts the DC gain at
       mid-swing and with the outputs at vcm +- 0.2 V from the tables, and requires 73 and
       63 dB at the crossings, because the prediction runs 2.3 to 3.1 dB above ngspice there.
       ``make check-ota`` judges 70 and 60 dB in ngspice at 21 conditions; the least is
       70.9 dB at mid-swing and 70.1 dB at the edges, both at ss, 85 C, 1.08 V with low rppd. The boosters' unity-gain frequency is set
       three times above the loop's crossover and checked below the folding-node pole.
     - ``tests/test_ota.py`` (gain at every process corner at 1.08 V, 85 C; booster between
       crossover and fold pole); ``benches/ota_ac.spice``; rows ``gain_code0*``.
   * - 5
     - high
     - A 0.8 mV linearity bound on the swing figure failed row 4 at tt where rows 2 and 3 passed.
     - The stage bench measures the swing as the specification words it: at each rung err_pct
       within row 3 and the settled output within 0.1 dB of G_small v_in, with G_small from the
       same run at 0.1 Vpp. Each sign has its own ladder and the lesser one is the figure.
     - ``tests/test_stagebench.py`` (each rung just inside and past the band and the compression
       limit, both signs in either order); rows ``swing*`` on the schematic (0.95 V everywhere,
       the ladder's top).
   * - 6
     - high
     - The CI compute budget was scaled from an inverter chain and did not close.
     - A probe deck with the 2 x 16 bottom-plate switches, the sized MIM segments and a
       transistor-level folded cascode measures the CPU time per clock cycle on one thread;
       ``doc/budget.rst`` records it with its command.
     - ``benches/budget_probe.spice``; ``doc/budget.rst``. The stage bench's own figure waits
       for ``benches/stage.spice`` (``pga1db:spec:*`` rows).
   * - 7
     - medium
     - With Cf reset every p1 no amplify phase steps from -0.4 to +0.4 V, and one hold for three
       codes leaves two codes without a final value.
     - Each of codes 0, 7 and 15 gets two held amplify phases, +0.4 V and then -0.4 V, each
       measured from its own reset against its own held output. A planted slow OTA
       (``ota_tail_quarter``, a quarter of the tail current) must make err_pct fail.
     - ``tests/test_stagebench.py`` (the plan of cycles and holds); ``tests/test_stage_sim.py``
       (err_pct within 1.7 of a single pole fitted to the held output); fault
       ``ota_tail_quarter``; rows ``settling*`` on the schematic.
   * - 8
     - medium
     - C0 chosen from geometry alone (37.5 fF) leaves beta at 0.044 and needs 570 uA per input
       device.
     - ``ota.py`` solves C0, beta (with the input pair's own capacitance), gm1 and the currents
       together. It starts from the least C0 that the 2.505 um shortest segment allows
       (37.4 fF at W = 1.14 um), searches the input pair's length and gm/ID for the least
       current that settles at every corner at -40, 27 and 85 C and 1.08 V, each with the
       current the constant-gm bias gives there, and raises C0 while the current falls.
     - ``tests/test_caps.py`` (C0 0.1 % either side of the least); ``tests/test_ota.py``
       (every condition settles, 1 % less current does not).
   * - 9
     - medium
     - The output noise was taken as 2kT/C0, low by the factor 1/beta.
     - ``ota.py`` predicts the noise as 2kT/(beta Cf) plus the OTA's thermal noise, and grows
       C0 toward the spec file's target only while the current stays within its share of row 5's
       limit and the two arrays within 0.6 of row 6's. The arrays reach that area first, so
       the predicted noise stays above the 400 uV target.
     - ``design/pga1db/predicted.json``; ``incgm:stretch:noise``.
   * - 10
     - medium
     - Shorting Cf on p1 lets the input switches open against a driven summing node, a 2.1 %
       gain error at code 0.
     - The summing node's only switch, its reset to vcmi, opens on p1e, half a nanosecond before
       the input's bus switch, and Cf is reset by tying the output to vcm on p1.
     - ``make check-invariant`` (each output on vcm in p1 only, the summing node on vcmi in p1
       only, at every code); rows ``gain_code0*`` on the schematic (worst -0.041 dB).
   * - 11
     - medium
     - The bias draws 18 % more at 85 C than at 27 C, and the closed-form constant-gm current
       misses by 22 to 28 %.
     - The core is built in ``bias.py``: a 4:1 PMOS loop (L = 1 um, gm/ID 15 at tt, 27 C) whose
       current is solved from VGS1(I) = VGS2(I, VSB = I R) + I R at every condition, with rppd's
       sheet resistance and temperature coefficients read from the kit. Every OTA current
       follows it: 0.79 at -40 C, 1.16 at 85 C and 1.36 at ss, 85 C with low rppd, against tt,
       27 C. The sizing holds the OTA's current within its share of row 5 at the worst of these
       at 1.2 V (0.90 mA at ss, 85 C, low rppd). Solved from the project's gm/ID tables, the
       review's 4:1 loop (L = 1 um, 4.18 kOhm, 39.7 uA at tt, 27 C) gives gm R = 0.92 and 35 %
       more current at 85 C, against the review's 1.28 and 18 %, so the bias is budgeted from the
       tables. The rest of the block (start-up, distribution, layout) is not built.
     - ``tests/test_bias.py`` (the solved loop current against ngspice within 0.6 % at ss,
       85 C, low rppd and ff, -40 C; rppd's temperature change against ngspice);
       ``tests/test_ota.py``; ``incgm:cell:bias_cgm``; rows ``supply_current*``.
   * - 12
     - medium
     - Cutting C7 by 20 % fails step 6-7 (0.809 dB) but not step 7-8 (1.021 dB).
     - None to the design. The fault names row 1 and fails it at step 6-7; step 7-8 is a listed
       miss with this arithmetic.
     - ``tests/test_caps.py`` (step 6-7 fails; step 7-8 as an expected failure);
       ``incgm:fault:c7_step_7_8``; ``incgm:fault:c7_length_cut``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - case
     - what the design does
     - covered by
   * - 1
     - The load capacitance sets gm1 and most of the current, yet no row names it. An OTA sized
       for 0.2 pF settles in 2.9 time constants on an ADC that samples on 1 pF, a 5 % error.
     - The spec file fixes the load at 0.5 pF on each output, ``spec.py`` requires the key, and
       ``params.spice`` passes it to the benches as ``cload``. Every sizing and every bench of
       rows 1 to 5 must use that value, and the datasheet must state it as their condition. The
       OTA testbench ``benches/ota_step.spice`` at tt with 1 pF on each output in place of
       0.5 pF settles to 0.1 % in 22.8 ns of the 24 ns amplify phase (0.072 % left at its end,
       against 14.1 ns and 0.0005 % at 0.5 pF), so the margin is gone before corners and
       switches. The spec file is the user's statement of the load, so nothing waits on a
       confirmation; the row goes once ``stage.spice`` and the datasheet use it.
     - ``tests/test_spec.py`` (a missing key fails); ``incgm:condition:load``.
   * - 2
     - A constant-gm loop also rests at zero current. Runs that start from the operating point
       pass whether or not the start-up works, for example at ss, -40 C, 1.08 V with a slow
       VDD ramp.
     - Not built. The bias gets a transient start-up bench on its extracted netlist: every node
       at 0 V, a fast and a slow VDD ramp, every process corner at the temperature and supply
       extremes, and the final current within the operating point's.
     - ``incgm:bench:bias_startup``.

Findings of the review of the change
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 38 30

   * - #
     - failing case
     - what the design does
     - covered by
   * - 13
     - A constant-gm core with no start-up rests with no current and every node inside the
       rails, so a check of node voltages passes a bias that never started. The OTA's own bench
       stand-in showed the same kind of state: at ss, -40 C, 1.08 V its sink master sat at
       vbn = -9.65 V and carried its current by gate leakage.
     - Each OTA bench judges its bias by 19 branch currents (the tail, and per half the sinks,
       cascodes, sources and every booster branch) against their sized values times the bias's
       scale at that condition, within 10 % for the main branches and 20 % for the boosters'
       (their currents are differences of two mirrors), and prints no figure when one is off.
       The bias block replaced the stand-in (finding 20). Its own benches judge every core, leg
       and master current against the sizing's prediction within 10 %, and a transient from
       0 V with 10 ns and 10 us supply ramps at every corner at -40 and 85 C and 1.08 and 1.32 V
       must end within 1 % of the operating point. Without its start-up device the loop stays
       dead at ss, -40 C with both supplies and both ramps.
     - ``tests/test_otasim.py`` (each window just past, a dead branch, the worst branch in both
       orders, a halved tail leg caught); ``tests/test_biassim.py``; fault
       ``bias_no_startup``; ``make check-ota``; ``make check-bias``;
       ``make check-bias-extracted``.
   * - 14
     - Under a layout fault only the top cell's labelled nets can be probed, so a stage bench
       that reads an inner bias net errors out and the fault is not caught.
     - The stage bench reads ports only, besides holding the SC CMFB node at its level for the
       operating point, and ``incgm.biaswindow`` judges the bias after each run by the supply
       current against the sizing's prediction at the same condition (row ``bias_window``). Every
       other figure is printed whether or not the bias holds. The CMFB node must be labelled in
       the top cell's layout so that the hold reaches it under a layout fault.
     - ``incgm:cell:pga1db``; ``pga1db:spec:*``; ``incgm:fault:c7_length_cut``;
       ``incgm:fault:bias_resistor_short``.
   * - 15
     - A patched selection table never reached the benches, and a layout change re-sized.
     - ``select.spice`` has a make rule of its own from ``words.txt``, the sizing no longer
       writes it, and the sizing's prerequisites hold no drawing code. pytest reads the
       committed design outputs.
     - ``tests/test_build.py`` (one bit of ``words.txt`` flipped changes exactly that source;
       a layout change does not size; the import walk of each step's sources).
   * - 16
     - With the currents a constant-gm bias gives (1.18 and 1.4 times), the least VDS - Vdsat
       margin fell from 20 mV to 13 and 2 mV, before the boosters' input offset.
     - The sizing scales every branch current with the constant-gm core's current at each
       condition and judges every margin and the gain at the eight extreme crossings with each
       rppd corner, at both swing edges, with the boosters' systematic offsets modelled (their
       mirrors sit at two VDS, which moved F by 6 mV in ngspice). A margin's claim is 20 mV plus
       three sigma of the booster offset where the prediction allows it, and otherwise the
       prediction less 4 mV (8 mV at the booster folds), never below 20 mV. ngspice meets every
       claim at 21 conditions with the scaled currents (``make check-ota``: least slack 0.7 mV,
       m4 at ff, 85 C, 1.08 V, low rppd). The 3-sigma guard is not met: three attempts are recorded on its pending row.
       Long booster devices (sigma 0.8 and 1.1 mV) put the booster's mirror pole at 0.1 to 0.4
       of the loop's crossover, and the step took 58 ns to settle. Lengths in between (sigma
       1.5 to 2.3 mV) left the boosters ringing near 110 MHz. Twice the booster current would
       take the OTA past its share of row 5.
     - ``tests/test_ota.py`` (every claim at least 20 mV at every crossing, vcm just past the
       floor fails, the bias scale); ``make check-ota``; ``incgm:check:ota_offset_headroom``.
   * - 17
     - One master held at m6's VDS gave bp0 (at 0.6 V) 41 % more current and the booster_p
       branch 32 % less.
     - The boosters' folding devices and booster_p's tail have lines of their own (vbnf, vbpt,
       vbpf); only booster_n's tail shares vbp with m0. In the bias block the sinks', sources'
       and folds' masters sit under cascodes at their devices' levels; the tail's and booster_p's
       tail's masters are diodes, with no room for a cascode, and the sizing predicts their
       devices' currents at their own VDS. The OTA benches judge every branch against the
       block's prediction (``make check-ota``).
     - ``tests/test_netlist.py`` (the OTA's ports and connections); ``tests/test_bias.py``;
       ``make check-ota``; ``incgm:check:bias_diode_masters``.
   * - 18
     - Tried with spec files written for other stages, the tool wrote a 3-bit, 1/8 dB stage at
       20 MS/s as a success although slewing outlasted the amplify phase; stopped its C0 search
       at 2.85 times the least C0; and wrote a 5-bit stage's netlist with 16 of its 32 segments.
     - A slewing time past the phase is an infinite overrun, and a spec that cannot be met ends
       with its binding constraint and figures and writes nothing. The C0 search walks up while
       the least current falls, and otherwise stops on the area limit, on a segment that cannot
       be drawn, or three steps past its closest miss. ``incgm schematic`` writes the array's
       schematic, its symbol and the three testbenches for 2 to 6 bits from templates, and the
       step bench runs at code 0, the middle code and the top code. Five more stages (2, 3, 5 and
       6 bits, steps of 1/8 to 3 dB, 10 to 25 MS/s, bands of 0.02 to 0.2 %, loads of 0.3 to 1 pF)
       size, and their netlists hold the same summing-node capacitance at every code. In
       pga3db and pgahalf the step settles 25.0 to 26.7 % sooner than predicted while gm and GBW
       agree within 9 %. A waveform of pgahalf at tt, 27 C (code 0) shows why: the error falls
       with a time constant near the predicted 2.06 ns for the first 2 ns and then with 1.2 to
       1.5 ns, so no single exponential fits the step and the prediction, which takes the
       small-signal time constant from the loop's crossover, is conservative there.
     - ``tests/test_ota.py`` (the C0 walk, the binding constraint's text, the current cap);
       ``tests/test_schematic.py``; ``tests/test_cases.py``; ``make cases``; ``make check-cases``;
       ``incgm:case:pga3db:check-ota`` and ``incgm:case:pgahalf:check-ota``.
   * - 19
     - The first extraction of the OTA layout settled in 23.4 ns at tt, 27 C (schematic 13.1 ns,
       predicted 16.5 ns) and drew 0.79 of its predicted supply current at ss, 85 C, 1.08 V.
       The two halves' folding nodes coupled 112 fF to each other where their sinks shared one
       Activ. The supply straps, 0.2 um wide, dropped enough to set the two halves apart by
       17 mV at the output. The op at ss, 85 C found a false point with the sink masters' gates
       kilovolts above VDD.
     - The two halves' sinks and sources are matched rows side by side instead of interleaved.
       The straps of the fast nets keep an empty place on each side. The supply, tail and
       folding-node straps and lines are widened. The boosters, cascodes and switches sit next
       to the input pair's and boosters' wells, with the large arrays at the far ends. Each
       strap starts at the first row that has it. The extracted benches clamped each bias
       master's gate toward both rails until the bias block replaced the stand-in; they now run
       on the block without clamps. The extracted OTA then settles in 17.4 ns at tt, 27 C,
       draws 0.985 to 0.989 of its predicted current, and keeps 70 and 60 dB and 60 deg.
       Its wiring is still 2 to 5 times what the sizing assumes on the summing nodes and
       outputs. The boosters are now sized with 50 fF of wiring on each cascode gate (the
       extraction gives 35 to 48 fF), which raised their branch current from 11.3 to 15.3 uA.
       At 12 of the 13 conditions the extracted step then ends its amplify phase 0.017 to
       0.036 % from its final value. At ss, -40 C, 1.08 V it ends 0.136 % away, unchanged by
       the booster current, while its small-signal figures hold (80.0 dB, 76.5 deg, 504 MHz),
       so the cause lies in the large-signal step and is not found yet. With the new booster
       current the schematic steps of pga3db and pgahalf agree with their predictions within
       19 %, where they were 25 to 27 % sooner (finding 18), and pgafine's are 25.05 % sooner
       at tt, just past the bound.
     - ``make check-ota-extracted`` (doc/ota_extracted.txt); ``make check-parasitics``;
       ``incgm:check:ota_parasitics``; ``incgm:check:ota_extracted``; ``tests/test_ota_layout.py``.
   * - 20
     - Sized against ideal levels that hold over every condition, the OTA met its 24 mV floor
       (20 mV and the 4 mV model allowance) at 85 C with 1 to 4 mV to spare (its committed
       predictions). A bias block makes each level from a mirrored current through an rppd, and
       that product rises by 49 % from -40 to 85 C where the cascodes' window allows 37 % (m6
       needs 130 mV at -40 C and 178 mV at 85 C at 1.08 V, from the tables). With such levels
       ``incgm size`` found m6 at 18.2 mV at ss, -40 C, 1.08 V.
       A master diode-connected through its cascode ran out of room at ff, 85 C, where an lv
       NMOS master's gate lies 0.2 V above its drain, and mirrors whose fingers differed carried
       55 % apart at one VGS (14.4 against 9.3 uA in ngspice for 16.9 um of lv NMOS as one
       finger and as four).
     - Each booster reference mixes a share of a diode's VGS into its level, chosen per level by
       the sizing (0.15 for vrefn and vrefp in the committed design); the core runs at gm/ID
       26, deep enough that I R follows the rppd corner within 1 %; the NMOS masters close their loop
       through a source follower behind a 40 kOhm rppd; every mirror shares a 2.5 um finger;
       the sizing runs a second time with each line's current as the sized block gives it, and
       then moves the levels on the block's own levels until each stack keeps equal slack.
       Recorded attempts at the floor, all at 1.08 V and each an ``incgm size`` run of the
       variant: pure I R levels left m6 and m3 at 18.2 to 19.9 mV at ss, -40 C; a density ratio
       between diode and cascode changes nothing, because
       their thresholds cancel; the VGS share with the core at gm/ID 15 and 20 left 23.1 to
       23.8 mV at ff and fs with the rppd extremes; wider sinks and cascodes (m6 at gm/ID 26,
       m5 at 24) moved the miss to the boosters' cascode bn5 (17 to 20 mV) and took the OTA to
       1.09 mA; legs calibrated at 1.08 V instead of 1.2 V left m5 and m6 at 23.7 mV. With the
       block's own levels the committed design predicts m5, m6 and the booster cascode bn5 at
       22.7 to 23.8 mV at ff and fs, 85 C, 1.08 V with the rppd extremes, against the 24 mV
       floor, and booster_p's fold source bp6 at 27.96 mV against its 28 mV at ss, -40 C,
       1.08 V, low rppd (``make size``); in ngspice every margin meets its claim at the 21
       bench conditions (``make check-ota``).
     - ``tests/test_bias.py``; ``make check-bias``; ``make check-ota``;
       ``incgm:check:ota_bias_floor``; ``incgm:check:ota_offset_headroom``.

Findings of the stage's first simulation
----------------------------------------

These came from running the stage bench on the stage's schematic netlist at the corners and
crossings while the stage was built. Each was mended in the design, and the run that shows it
mended is named.

.. list-table::
   :header-rows: 1
   :widths: 4 8 26 30 32

   * - #
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - 27
     - high
     - At ss, -40 C, 1.08 V code 0 came out 1.35 % low and step 0-1 at 0.894 dB. The outputs
       were not back at vcm at the end of p1: from the previous sample's 0.69 and 0.39 V they
       still sat 3.4 mV apart. In p1 the OTA holds its output against the output's reset
       through Cf, as far as the summing node's reset (2 um, 1.1 kOhm) lets the summing node
       move, which adds gm1 R_sum Cf, about 0.4 pF, to the reset's load and gave it a 5 ns time
       constant.
     - The summing node's reset is sized to keep that load below a quarter of the load and Cf
       (10 um, 235 Ohm), and the output's reset is sized for the load, Cf, the OTA's own output
       and that hold (25/25 um). Code 0 is now -0.017 dB and the least step 0.993 dB there.
     - ``tests/test_switches.py`` (both targets against a hand calculation); ``doc/stage_crossings.txt``.
   * - 28
     - high
     - With the resets mended, err_pct reached 0.186 % at code 0 at ss, -40 C, 1.08 V. The vcm
       switches were NMOS alone, sized at VDS = 0 at vcm, but C0's plate returns from 0.74 V,
       where the NMOS has vcm on its source side and 0.54 V of VGS, near its threshold when cold.
     - Each vcm switch is sized over its plate's whole return, vcm +- 0.2 V over the gain of the
       lowest code that selects it, which gives the wide ones a PMOS. err_pct is now 0.016 %
       there.
     - ``tests/test_switches.py`` (each vcm switch's range); ``doc/stage_crossings.txt``.
   * - 29
     - medium
     - From an operating point with the SC CMFB node at the bias's vbcm, a mismatch sample's
       output common mode started 100 mV low and moved 15 mV a cycle. The node has no DC path,
       and its two 60 fF capacitors against about 4 pF of source gates let the common mode move
       about 40 times a level error before the loop corrects it, over some 40 cycles.
     - The stage bench holds the node at the level where the output resets carry no current,
       found by a DC sweep of the holding source, and lets it go after 1 ps; the level matches
       what the SC CMFB settles to within 0.1 mV. The OTA's CMFB is unchanged in this release.
     - ``design/pga1db/benches/stage.spice``; ``incgm:check:ota_cmfb_start``.
   * - 30
     - medium
     - Gating each segment's input and vcm switches with p1 and p2 took 10 transistors a
       segment, 268 in the stage besides the OTA and bias, and the stage bench about 20 % more
       CPU time than the chosen topology. A bus switched by its own vcm switch instead needed a
       370 um NMOS to return 1.35 pF of bus to vcm at ss, -40 C, with 347 fF on the bus.
     - Each segment reaches the input through a select switch held by its select and the bus
       switch on p1, a vcm switch on p2, and an idle switch held by the select's complement, so
       the clocks reach every segment through shared lines and each select needs one inverter.
     - ``make check-invariant`` (every code, both phases).
   * - 31
     - medium
     - The most ID1 the supply limit allows was taken as the tail and the two sources, 3 ID1 at the
       bias's greatest scale, 293.7 uA at 1.5 mA, but pga1db's OTA draws 1.275 mA, its share of
       the limit, at 211.3 uA, because the boosters and each bias line's own current count too. The
       C0 walk only took pairs that settle below that ceiling, so its path followed the limit: a
       6 dB, 2-bit stage at 20 MS/s needed 1.682 mA under limits of 1.6 to 1.9 mA and 1.933 mA under 2.0 to
       2.2 mA, where the first design would have fitted 2.0 mA.
     - The ceiling is the ID1 at which the OTA's branches draw its share of the limit at the worst
       condition, found by halving. Each pair's least settling ID1 comes from one fixed ladder,
       whatever the ceiling. The walk is tried under a fixed grid of limits from the spec's down
       (1.2 % apart, 40 of them) and the first design that fits the spec's limit is taken, so a
       looser limit never refuses what a tighter one sized within the grid. pga1db sizes to the
       same design as before. The 6 dB stage is refused at 1.5 and 2.0 mA with the current it
       needs and the ceiling its pair allows (at 2.0 mA the design sized again on its own bias block's
       currents needs 1.924 mA), and sized at 2.3 mA.
     - ``tests/test_ota.py`` (the ceiling against the branches at the worst condition, the grid,
       the limits in both orders with the walk stood in); ``tests/cases/refused/pga6db15.toml`` and
       ``pga6db20.toml`` in ``make cases``.
   * - 32
     - medium
     - The bias block's start-up prediction and its start-up bench loaded vbcm with the gates of
       the OTA's sources (m3, 12.8 pF by W L Cox), but vbcm meets no gate of the OTA. The
       sample-phase switches put one switched capacitor (30 fF) per output on it, with its other
       plate on vcm, and the CMFB's node drives the sources. vbcm was the slowest line of the
       prediction, 592 ns of slewing and 315 ns of settling of the 1034 ns predicted at tt, 27 C,
       1.2 V, and 1036 and 344 ns of 1520 ns at ss, -40 C, 1.08 V. The bench carried the same
       load, and ngspice came out 28 to 44 % shorter than predicted at -40 C.
     - ``bias.port_loads`` puts the CMFB's two switched capacitors (60 fF, to VDD) on vbcm, and
       the prediction and the bench both take their loads from it. The other ports are the
       gates the schematics put on them. Wiring and the switches' junctions are left out on
       every port. The predicted start-up fell to 407 ns at tt, 27 C, 1.2 V, while every fast
       ramp in ngspice settled in 0.69 to 0.77 us (0.94 us at tt, -40 C, 1.08 V before), 43.5
       to 114.7 % longer. Once s1 lets go, the core relaxes from several times its current and
       every line follows it, which the 12.8 pF had hidden.

       The prediction now takes the core's relaxation (``bias.relaxation``). ng holds 7.65 pF
       of gates at tt, 27 C, 1.2 V by the tables' cgg (23.6 pF by W L Cox, because the mirror
       runs near weak inversion), and the loop gain of 0.40 slows its pole at N1's gm, with
       pg's pole beside it, to 139 ns (116 to 157 ns over the start-up conditions, against
       114 to 142 ns fitted to p1's current in ngspice). Near weak inversion gm follows the
       current, so the core's current x falls as dx/dt = -x (x - 1) / tau and reaches 1 % in
       tau ln(101 (1 - 1 / x0)). The overdrive x0 is taken with s1's gate on VSS (11.2 at
       tt, 27 C). In ngspice the core peaks at only 1.6 to 5.3 times its current, because the
       ramp leaves su near 0.27 V, and the last line (m6 or b6) settles 31 to 62 ns after p1.
       The two terms the model leaves out about cancel. The predicted start-up is 755 ns at
       tt, 27 C, 1.2 V and 723 to 809 ns over the 20 conditions, and ngspice lies within
       -7.5 and +4.7 % of it on every fast ramp. The OTA's power-up prediction starts after
       the relaxation too, and the OTA's power-up in ngspice at the five corners comes 15.4 to
       17.3 % sooner than predicted (4.0 to 7.0 % before), within the 25 % limit.
     - ``tests/test_bias.py`` (vbcm's load against two 30 fF capacitors, the netlist's switches
       onto them and the drawn MIMs, it fails with the gates' load, and the core's relaxation
       and its loop gain); ``tests/test_biassim.py`` (the bench's loads, and the start-up
       against the test's hand calculation with the core's relaxation, 755.3 ns at tt, 27 C, 1.2 V);
       ``make check-bias`` (65 runs, every fast ramp within 25 % of its prediction);
       ``make check-powerup-corners``.
   * - 33
     - high
     - The switches were sized from the gm/ID tables' conductance per um, which comes from one
       5 um finger, but the select, vcm and idle switches of c1 to c15 were single fingers of
       0.5 to 4.98 um. At ss, -40 C, 1.08 V a narrow NMOS finger conducts far less per um: with
       0.1 mV across it, ngspice showed 2.8 times the predicted resistance at 1 um, 1.9 times at
       2 um and 1.18 times at 4 um (the PMOS 1.15, 1.04 and 1.01 times), and a 0.67/0.67 um pair
       302 kOhm against 110 kOhm predicted, so those switches' time constants were longer than
       their shares. The test of a gate pair against ngspice drove 1 uA through it, a large-signal
       point whose own error made the narrow pair look close, and so the fault went unseen.
     - ``incgm tables`` also builds tables of single fingers of 0.5 to 4 um at 0.13 um (15 more
       decks, 6.9 ngspice CPU-s). The switches take each device's finger count and read one
       finger's conductance and drain capacitance between the neighbouring tabled widths, the
       5 um table at 5 um and above, and a finger below 0.5 um is an error. Because resistance no
       longer scales as 1/W, each ratio's narrowest drawn pair is found by a search on width and
       the least total width is kept. The narrow switches grew (select c1 from 1.115 to
       1.805 um, idle c1 from 0.5 to 1.22 um), the vcm switches of c9 to c13 and the select of
       c15 became a narrow NMOS with a PMOS of whole fingers, and the bus switch, the resets and
       the OTA are unchanged. The stage bench meets every row at the five corners and the 16
       crossings (worst err_pct 0.0367 % and least step 0.9963 dB at ss, -40 C, high rppd and
       MIM).
     - ``tests/test_switches.py`` (0.67/0.67, 2/2 and 10/10 um pairs and a 1 um NMOS alone against
       ngspice with 0.1 mV across them, within 8 %; each ratio's narrowest pair; the least total
       width with the ratios in both orders; a finger below the least tabled width);
       ``tests/test_gmid.py`` (narrow tables against ``.op``, the width interpolation at and just
       inside the ends, a missing or garbled narrow table); ``make check-stage-corners``;
       ``doc/stage_crossings.txt``.
