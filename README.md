# incgm

incgm sizes, draws and hands off a digitally programmed, fully differential switched-capacitor
gain stage and its bias on IHP SG13G2 (1.2 V devices). It reads a spec file and builds its own
gm/ID tables from ngspice. From them it sizes the capacitor-segment array together with the
gain-boosted folded-cascode OTA, its SC CMFB and the constant-gm bias block, and then the stage's
switches and clock generator. It writes the xschem parameter include and the stage's schematic,
on which the stage testbench runs, draws one side of the array, the OTA and the bias block with
klayout.db, and hands them to `signoff`. The stage's own layout, which places these blocks with
the switches and clocks, is not drawn yet, so the stage is measured on its schematic netlist
only. On the extracted OTA, rows 3 and 4 already fail at ss, -40 C, 1.08 V (`signoff/pending`).
The first release is one stage with 1 dB steps and 4 gain bits (0 to 15 dB) at 20 MS/s, described
by `specs/pga1db.toml`.

## Requirements

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11, ngspice, xschem,
KLayout, Magic and Netgen on `PATH`, and `signoff`, the sign-off tool this project needs. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands on `signoff/pending`, which lists what is not built or not met yet.

## Use

Two commands do everything, on a fresh machine too. Run the main job on the committed spec
file:

    make

and then the tests, which are pytest, the bias block's benches, the checks of the other stages in
`tests/cases/` and the whole sign-off:

    make test

`make -j8 cases` before `make test` sizes the other stages side by side on eight cores.

`make` first installs the pinned Python packages of `pyproject.toml` into a venv in
`build/venv`, and installs them again whenever `pyproject.toml` changes. It then runs
`incgm tables` (gm/ID tables of the kit's devices at every process corner and temperature, in
`build/gmid/`), `incgm size` (the capacitor array, the OTA and its bias block, the switches and
clocks, written to `design/pga1db/`),
`incgm select` (the selection sources `select.spice` from the selection words `words.txt`),
`incgm schematic` (the schematics and testbenches whose shape follows the bit count, written
from `templates/` to `design/pga1db/xschem/` and `design/pga1db/benches/`, and the bias block's
schematic, whose resistors take as many rppd bodies as the sizing gives them, and the stage's
schematics), `incgm bench` (the stage testbench), `make netlist`
(xschem netlists in `netlist/`), `incgm layout` (writes `build/gds/`) and `incgm check-layout`
(the dummy-ring check of the array, and the guard-ring and common-centroid check of the OTA's
input pair). CI runs `.ci/run`, which does all of the above from a clean clone.

`make` ends with the sizing's summary, which `incgm size` also prints as its last lines. It gives
C0 and ID1, each block's current where the supply current at the spec's supply is largest, each
block's area, the slowest settling and the largest settling error over every condition, and the
largest output noise at code 0, each against the spec file's limit or target. A row that does not
meet its limit or target says `miss`. The stage area says `open` while blocks are not drawn,
because their area is not known before layout. `make size` on the committed spec file ends with:

```
incgm summary: design/pga1db/ against specs/pga1db.toml
figure                    value      at                                            limit          verdict
C0                        107.09 fF
ID1                       188.4 uA
OTA current               1181.3 uA  ff 85 C 1.2 V bcs rppd
bias block current        163.9 uA   ff 85 C 1.2 V bcs rppd
switches and clocks       0 uA       no static current
supply current            1.345 mA   ff 85 C 1.2 V bcs rppd                        1.500 mA       met
capacitor arrays area     17658 um2  two sides, floorplan
OTA area                             not drawn yet
bias block area                      not drawn yet
switches and clocks area             not drawn yet
stage area                17658 um2  without OTA, bias block, switches and clocks  30000 um2      open
settling time             18.65 ns   sf -40 C 1.08 V wcs rppd                      24.00 ns       met
settling error            0.0138 %   sf -40 C 1.08 V wcs rppd                      0.1000 %       met
output noise              909 uV     ff -40 C 1.32 V                               400 uV target  miss
```

At the end of `make` the OTA and the bias block are drawn, and the summary takes their areas from
`build/gds/` (34614 and 9381 um2 in the same run), so the stage area, 61652 um2 without the
switches and clocks, is a miss against the 30000 um2 limit. `incgm summary SPEC --gds build/gds`
prints the summary again from `params.json` and `predicted.json` without sizing. The currents,
settling and noise are the sizing's predictions, and the stage bench's measurements of them stand
on `signoff/pending`.

Each step has its own prerequisites, so make runs only what a change needs. A change to the
drawing code re-draws the layout without sizing again, a changed `words.txt` gives a new
`select.spice` without sizing again, and pytest reads the committed sizing outputs. The
tables are read from ngspice's binary raw files by incgm's own reader in `incgm/spice.py`,
which is faster than spicelib's on these files (see `doc/budget.rst`).

A few more targets check the design against ngspice outside the chain: `make check-caps`
compares the array's netlist with the sizing at every code, and `make check-ota` runs the OTA's
AC bench, and its step bench at code 0, the middle code and the top code, at the five process
corners, at the four other corners at -40 and 85 C and 1.08 V, and at the rppd extremes against
those corners, with the OTA on the bias block's netlist. Each bench first judges the bias by
every branch current against the bias block's prediction at that condition and reads no figure
when one is off. `make check-ota` then
judges the DC gain (70 dB at mid-swing, 60 dB at the swing edges), the loop's phase margin
(60 deg), every VDS - VDsat margin the sizing claims, and gm, GBW and settling time against the
sizing's predictions (25 %). It exits 1 on any miss. The unity-gain crossing lies further below
the predicted GBW than 25 %, and passes only within the range that its row on `signoff/pending`
states.

| target | what it does |
|---|---|
| `make check-powerup-corners` | the OTA with its bias block and SC CMFB from 0 V with a 10 ns supply ramp, no node set and the clocks running, at the five corners: the first valid sample against the sizing's `powerup_ns` (25 %), then every branch within its window, the output common mode within 10 mV of vcm and the supply current within 10 % of its prediction; part of `make test` |
| `make check-powerup` | the same at the five corners and the eight crossings; it writes `doc/ota_powerup.txt` and stays out of CI |
| `make check-ota-mismatch` | the OTA's step bench at tt, 27 C, 1.2 V with the kit's mismatch on, 20 fixed seeds: each branch within its window widened by 4 of the sigma the sizing predicts for it, and the output offset's sigma against the predicted one (25 %); it writes `doc/ota_mismatch.txt` and stays out of CI |

### Listed misses

A check whose failure is known stands on `signoff/pending` under its key, and its row states the
range of each figure it excuses, written in the reason as `(range FIGURE: LOW to HIGH UNIT)` or
`(range FIGURE at WHERE: ...)`, where `%` is the error against the prediction. `incgm/listed.py`
runs such a check (`make check-parasitics`, `make check-cases`) and lets its failure stand only
where every miss lies within a range its row states. A check that cannot run (a missing, empty or
unreadable input, or a crash) fails whatever the row says, and so does a listed check that
passes, because a row under which nothing fails must be removed.

## Bias

The bias block `bias_cgm` is a PMOS constant-gm loop (a diode and a device four times as wide
whose source sits on an rppd resistor, held by an NMOS mirror) with a one-shot start-up, and the
legs, masters and level generators that give the OTA its ten bias lines. `incgm/bias.py` sizes it
from the gm/ID tables and predicts every branch current, level and node at every condition.

- The loop's current is solved from the tables, VGS1(I) = VGS2(I, VSB = I R) + I R, with each
  device at the drain voltage it has, so the prediction follows the supply as well.
- Each gate line has a master of whole fingers of its OTA device, at least four times smaller.
  The masters of the sinks, the CMFB sources and the booster folds sit under a cascode whose
  gate a level generator sets, so each master's drain sits where its OTA device's does. The NMOS
  masters close their loop through a source follower, because an lv NMOS master's gate lies
  only 0.2 V above its drain at 85 C, and an rppd of 40 kOhm keeps the OTA's gate line off the
  loop.
- Each level is a leg's current through an rppd with a diode on top whose VGS, less its
  cascode's, holds the master's drain at the level. The booster references mix a share of a
  diode's VGS into the level, because the current times the resistor alone rises by 49 % from
  -40 to 85 C while the cascodes' window allows 37 % (the design review, finding 20). The sizing
  picks that share and the level.
- The core, the start-up's mirror s2 and every leg have fingers of 2.5 um: the kit's lv devices carry a
  current per um that depends on the finger's width (in ngspice a 16.9 um NMOS carries 14.4 uA
  as one finger and 9.3 uA as four at the same VGS), so mirrored devices share it.
- The block is predicted to draw 122.9 uA at tt, 27 C, 1.2 V (ngspice: 118.8 uA, `make check-bias`,
  which holds each of its currents within 10 % of the prediction). With it the OTA is predicted to draw 1.217 mA at
  ss, 85 C, 1.2 V with low rppd, where row 5 is budgeted, and 1.345 mA at the worst, ff, 85 C
  with low rppd, 0.155 mA below the 1.5 mA limit before the switches and clocks (`incgm size`,
  `design/pga1db/predicted.json`). The stage bench measures 1.002 mA at tt, 27 C, 1.2 V, 0.4 %
  above the prediction for the OTA and its bias, and 1.234 mA at the worst locked condition
  (ff, 85 C, 1.2 V; `signoff run`, spec check).
- The sizing runs twice: first with every OTA current scaled by the core's current, then with
  each line's current as the sized block gives it. Where the block's own levels leave an OTA
  margin below its floor (20 mV and the 4 mV model allowance), `incgm size` prints it and
  `predicted.json` records it.

| target | what it does |
|---|---|
| `make check-bias` | the operating point at the five corners and at -40 and 85 C with 1.08 and 1.32 V (every core, leg and master current within 10 % of its prediction, the booster references within 6 mV, gm of the core's diode within 25 %), and the start-up from 0 V with 10 ns and 10 us supply ramps at every corner at -40 and 85 C with 1.08 and 1.32 V, the ports loaded by the OTA's gates, and vbcm by the CMFB's two switched capacitors (the currents 1 % from the operating point at the end, the start-up time against its prediction) |
| `make check-bias-crossings` | the operating point at the crossings the corners leave out (ss, -40 C and ff, 85 C at 1.08 V, and the rppd extremes against the MOS corners), judged like `check-bias`; it writes `doc/bias_crossings.txt` and stays out of CI |
| `make check-bias-extracted` | the start-up on the block that `signoff extract` writes, judged by the block's supply current; a run takes about a CPU-minute there, so it writes `doc/bias_extracted.txt` and stays out of CI |

`make check-bias` is part of `make test`, and the planted fault `bias_no_startup`, which leaves
the start-up device out of the schematic, must make its start-up bench find the loop dead.
`benches/ibias.spice` is the sign-off's bench of the stretch row `bias_vs_supply`: the block's
current at 1.08 and 1.32 V against 1.2 V.

## Stage

The stage (cell `pga1db`) holds both capacitor arrays, a switch bank beside each, the clock
generator, the OTA and the bias block. `incgm/stage.py` holds its topology and
`incgm schematic SPEC --stage PARAMS` draws it from `templates/xschem/` (`pga1db`, `swbank`,
`clkgen`) for the spec's bit count. `make netlist` writes `netlist/pga1db.spice`, which holds every
cell below the top.

| port | what it is |
|---|---|
| `inp`, `inn` | differential input, sampled in p1 |
| `outp`, `outn` | differential output, valid at the end of p2 |
| `vcm` | output and bottom-plate common mode |
| `vcmi` | OTA input common mode; the summing nodes are reset to it |
| `s1` to `s15` | thermometer selects; C0 is always selected (words in `design/pga1db/words.txt`) |
| `p1`, `p1e`, `p2` | sample, early sample (falls first) and amplify clocks, non-overlapping |
| `VDD`, `VSS` | supply |

C0's bottom plate is each side's bus. In p1 a transmission gate on p1 ties the bus to the input,
and each selected segment reaches the bus through its select switch, a gate pair held by its
select for the whole sample, so a segment samples through two switches in series. An idle switch,
held by the select's complement, keeps an unselected segment on vcm in p1, and in p2 a vcm switch
on each segment ties every bottom plate to vcm. The summing node's reset to vcmi opens on p1e,
before the input switches, and the output's reset to vcm resets Cf on p1. The clock generator
buffers each clock and gives its complement with inverters of its own, and inverts each select.
A select may change in p2 only, as the stage bench changes it.

`incgm/switches.py` sizes every switch at ss, -40 C and the least supply, where a gate pair
conducts least, over the voltages it passes (the vcm switches over the plate's whole return from
the input it sampled). The bus, select and summing-node switches share the sampling time constant
(0.45, 0.3 and 0.25 of it), each vcm switch takes the part of the amplify phase's time constant
that the OTA's sizing holds for the switches, and the idle switches get the selected path's time
constant. In p1 the OTA holds its output against the output's reset through Cf, as far as the
summing node's reset lets the summing node move, so that reset is sized to keep this load below a
quarter of the load and Cf, and the output's reset is sized for it. The two resets' open
capacitance counts in the OTA's feedback factor and load (`params.json` `stage.switch_ff`: 2.1 fF
on each summing node and 42.9 fF on each output), so the OTA is sized with it. A gate pair's
predicted resistance lies within 8 % of ngspice at one point (`tests/test_switches.py`).

| target | what it does |
|---|---|
| `make bench` | writes `design/pga1db/benches/stage.spice`, the stage testbench, from the spec and the sizing |
| `make check-invariant` | from `netlist/pga1db.spice` and `words.txt`, the capacitance on each summing node and Cf at every code, and the sampled capacitance against a^k C0 (0.1 %); part of `make test` |
| `make check-stage-corners` | the stage bench at the five process corners at 27 C, every figure against the locked limits; the planted faults of the stage bench are caught here |
| `make check-stage-crossings` | the stage bench at every MOS corner at -40 and 85 C and at the rppd and MIM extremes against them, all at the least supply; it writes `doc/stage_crossings.txt` and stays out of CI |

### The stage testbench

`design/pga1db/benches/stage.spice` is the sign-off's bench `stage`: one run prints every figure
of rows 1 to 5, so each condition costs one run. It drives the ports only and, at the start, holds
the SC CMFB's node where the output resets carry no current (a DC sweep finds that level), because
that node has no DC path. Its cycles, at the spec's clock rate:

| cycles | what they give |
|---|---|
| code 0, no input | the output offset, taken from every gain |
| each code, 0.3 V of output, signs alternating | `step_db` for each step and `code0_db` |
| top code, 0.1 Vpp of output | the small-signal gain of the swing test |
| codes 0, 7 and 15, +0.4 V and then -0.4 V, each held | `err_pct` at the end of a normal amplify phase against the held output, and `static_err_pct` |
| top code, 0.85 to 1.0 Vpp, signs alternating, held | `vpp`: each sign's ladder holds while every rung settles within 0.1 % and stays within 0.1 dB of the small-signal gain; the lesser sign's ladder is the figure |

A held amplify phase lasts ten of the sizing's slowest predicted time constants longer (27.3 ns).
`idd_ma` is the mean supply current over the three cycles at the top code. After each run,
`python3 -m incgm.biaswindow` judges the bias by that current against the sizing's prediction for
the OTA and its bias at the same condition (`idd_ratio`, 0.85 to 1.15, the project's row
`bias_window`), and the bench prints every other figure whether or not the bias holds. The time
step was chosen against a run with tight tolerances (`doc/budget.rst`).

## Layout

`incgm layout` draws the three cells with klayout.db from the project's own primitives, and
places no kit cell. The capacitor array comes from `params.json`. The OTA takes its devices and
connections from `netlist/ota_fc.spice` and checks their sizes against `params.json`, so layout
and schematic cannot drift apart. Its devices are rows of shared-diffusion fingers
(`incgm/layout/mos.py`), grouped by bulk into guard rings (`incgm/layout/ring.py`). The NMOS
devices sit in a p+ ring, the input pair and each booster's input pair in n-wells of their own,
and the VDD-bulk PMOS devices in an n-well ring. The input pair is two rows in a cross-coupled
ABBA pattern with a shorted dummy finger at each end. Every net's Metal2 straps run to a Metal3
line of its own on the right, where the ports are labelled, and the CMFB capacitors are MIMs
beside them. `incgm layout` prints the OTA's width, height and area.

The bias block takes its devices from `netlist/bias_cgm.spice` in the same way. The core pair sits
in one n-well ring, common-centroid, and the core mirror in one p+ ring, interleaved with a
shorted dummy at each row end; the legs sit beside their references with the same finger, and
each resistor is a meander of its rppd bodies (`incgm/layout/rppd.py`: body, salicide block and
contacts from the kit's Rppd rules) in a p+ ring.

`signoff run` checks the three cells in DRC, LVS and extraction. Two more targets use the OTA's
extraction, which `signoff extract` writes to `build/extracted/ota_fc.spice`:

| target | what it does |
|---|---|
| `make check-parasitics` | compares the extracted wiring on the summing nodes and outputs with the sizing's assumption (10 %); part of `make test` |
| `make check-ota-extracted` | runs the OTA's AC bench and its step bench at code 0 on the extracted netlist at the five corners and the eight crossings, judged like `check-ota` against the same predictions, and writes `doc/ota_extracted.txt`; a step run takes about 6 CPU-minutes, so it stays out of CI |

A failure of `check-parasitics` passes CI only within the ranges its row on `signoff/pending`
states.

## Other stages

To size another stage, write its spec file and run the same commands on it:

    build/venv/bin/python -m incgm size my_stage.toml --out build/my_stage
    build/venv/bin/python -m incgm schematic my_stage.toml --out build/my_stage
    build/venv/bin/python -m incgm layout caparray --spec my_stage.toml --params build/my_stage/params.json --out build/my_stage/gds

`incgm layout` and `incgm check-layout` take the design from `--spec`, in `design/NAME/` as
`incgm size` writes it, or from `--params`. Given both, `params.json` must be the spec's own
design, and given neither, they end with an error.

A spec that cannot be met ends with an error that names the binding constraint and its figures
(for example the time constant against the share of the amplify phase it needs, the arrays'
area against the area limit, or the current the OTA needs against the most ID1 that the supply
limit allows, worked out branch by branch), exits with status 2 and writes nothing. The C0 walk
is tried under a fixed grid of supply limits from the spec's down, 1.2 % apart, and the first
design that fits the spec's own limit is taken, so a looser limit never refuses what a tighter
one sized within that grid's 40 steps. The Makefile's variables
`SPEC`, `NAME`, `DESIGN`, `NETLISTS` and `WORK` point every step at another stage, which is how
`make cases` sizes the stages in `tests/cases/stages/` side by side (use `make -j`), writes
their views and netlists, draws each array and runs its ring check, and checks
that the ones in `tests/cases/refused/` end with the error their `.says` file gives. `make
check-cases` then runs `check-caps` and `check-ota` on each stage, the OTA benches at tt and at
the condition of the longest predicted settling only. A case's check that fails must stand on
`signoff/pending` as a listed miss with the range of each figure it misses.

## Spec file

Every key drives the sizing and every bench that uses it. A key outside its range, an unknown
key or table, or a missing required key is an error.

| key | unit | range | what it drives |
|---|---|---|---|
| `[stage] name` | | a name of letters, digits and `_` | the design folder `design/NAME/` |
| `[stage] step_db` | dB | 0.01 to 6 | the step a = 10^(step/20): segment ratios, the least C0, the gains checked at every code |
| `[stage] bits` | | 2 to 6 | 2^bits codes and segments, the selection words, the templated schematics and benches, the settling codes 0, 2^(bits-1) - 1 and 2^bits - 1 |
| `[stage] fs_mhz` | MHz | 0.1 to 200 | the amplify phase, half a period less the non-overlap, which the OTA must settle in; the benches' clocks |
| `[stage] settling_pct` | % | 0.001 to 5 | the step bench's settling band; the sizing settles to half of it |
| `[stage] swing_vpp` | V | 0.05 to 2.4 | the differential output swing: half of it is the step the OTA slews and the step bench's target, and each output's swing edge (a quarter of it) sets the margins and the gain at the edges |
| `[stage] load_pf` | pF | 0.01 to 20 | the load on each output in the sizing and the OTA benches |
| `[stage] noise_uv` | uV | 1 to 1e5, optional | output noise target at code 0: C0 grows toward it while the current and area limits allow |
| `[stage] idd_max_ma` | mA | 0.01 to 100 | supply-current limit: the OTA and its bias block take at most 0.97 of it where the bias gives the most current (the OTA 0.85 while it is sized, which also caps ID1 in the search); the switches and clocks draw under 1 % of the stage's current |
| `[stage] area_max_um2` | um2 | 100 to 1e7 | area limit: the two arrays take at most 0.6 of it, which ends the C0 search |
| `[clock] nonoverlap_ns` | ns | 0 to 100, less than half a phase | the gap between p1 and p2 |
| `[clock] early_ns` | ns | 0 to 100, well inside a phase | how much earlier p1e falls than p1 |
| `[supply] vdd`, `vdd_min`, `vdd_max` | V | 0.9 to 1.5, `vdd_min < vdd < vdd_max` | the nominal supply, and the supplies of every corner and crossing |
| `[common_mode] vcm` | V | 0.1 to 1.4, with the swing inside 0 and `vdd_min` | the outputs' and bottom plates' common mode |
| `[common_mode] vcmi` | V | 0.1 to 1.4, below `vdd_min` | the OTA's input common mode and the summing-node reset |
| `[caps] c0_ff` | fF | 1 to 5000, optional | C0 fixed instead of searched |
| `[caps] width_um` | um | 0.5 to 75, optional | the segments' width (default: the kit's least MIM width, Mim_a) |

## Files

| path | what it holds |
|---|---|
| `specs/pga1db.toml` | the stage's spec file |
| `incgm/` | the tool: spec reader, kit rules, gm/ID tables, capacitor array, OTA, layout, checks |
| `design/pga1db/` | sizing outputs, generated by `incgm size` (`select.spice` by `make select`) and committed |
| `design/pga1db/xschem/`, `design/pga1db/benches/` | the array's schematic and symbol and the testbenches that follow the bit count, generated by `incgm schematic` and committed |
| `templates/` | the jinja2 templates `incgm schematic` writes them from |
| `xschem/` | the drawn schematics and symbols (OTA and boosters) |
| `netlist/` | numeric netlists, generated by `make netlist` and committed |
| `benches/` | the drawn ngspice decks (the sign-off's bias bench and the budget probe) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, its input cases (other stages' spec files among them) and the planted faults |
| `doc/` | budget and design review |
