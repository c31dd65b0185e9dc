# incgm

incgm sizes, draws and hands off a digitally programmed, fully differential switched-capacitor
gain stage and its bias on IHP SG13G2 (1.2 V devices). It reads a spec file, builds its own
gm/ID tables from ngspice, sizes the capacitor-segment array together with the gain-boosted
folded-cascode OTA and its SC CMFB (the constant-gm bias comes in a later release), writes the
xschem parameter include, draws the layout with klayout.db and hands the block to `signoff`. The first release is one stage with 1 dB steps and 4 gain bits
(0 to 15 dB) at 20 MS/s, described by `specs/pga1db.toml`.

## Requirements

You need the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3.11, ngspice, xschem,
KLayout, Magic and Netgen on `PATH`, and `signoff`, the sign-off tool this project needs. Only
a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands on `signoff/pending`, which lists what is not built or not met yet.

## Use

Two commands do everything, on a fresh machine too. Run the main job on the committed spec
file:

    make

and then the tests, which are pytest, the checks of the other stages in `tests/cases/` and the
whole sign-off:

    make test

`make -j8 cases` before `make test` sizes the other stages side by side on eight cores.

`make` first installs the pinned Python packages of `pyproject.toml` into a venv in
`build/venv`, and installs them again whenever `pyproject.toml` changes. It then runs
`incgm tables` (gm/ID tables of the kit's devices at every process corner and temperature, in
`build/gmid/`), `incgm size` (the capacitor array and the OTA, written to `design/pga1db/`),
`incgm select` (the selection sources `select.spice` from the selection words `words.txt`),
`incgm schematic` (the schematics and testbenches whose shape follows the bit count, written
from `templates/` to `design/pga1db/xschem/` and `design/pga1db/benches/`), `make netlist`
(xschem netlists in `netlist/`), `incgm layout` (writes `build/gds/`) and `incgm check-layout`
(the dummy-ring check of the array, and the guard-ring and common-centroid check of the OTA's
input pair). CI runs `.ci/run`, which does all of the above from a clean clone.

Each step has its own prerequisites, so make runs only what a change needs. A change to the
drawing code re-draws the layout without sizing again, a changed `words.txt` gives a new
`select.spice` without sizing again, and pytest reads the committed sizing outputs. The
tables are read from ngspice's binary raw files by incgm's own reader in `incgm/spice.py`,
which is faster than spicelib's on these files (see `doc/budget.rst`).

A few more targets check the design against ngspice outside the chain: `make check-caps`
compares the array's netlist with the sizing at every code, and `make check-ota` runs the OTA's
AC bench, and its step bench at code 0, the middle code and the top code, at the five process
corners, at the four other corners at -40 and 85 C and 1.08 V, and at the rppd extremes against
those corners. Each bench first judges its bias by every branch
current against its sized value and reads no figure when one is off. `make check-ota` then
judges the DC gain (70 dB at mid-swing, 60 dB at the swing edges), the loop's phase margin
(60 deg), every VDS - VDsat margin the sizing claims, and gm, GBW and settling time against the
sizing's predictions (25 %). It exits 1 on any miss. The unity-gain crossing is printed as a
listed miss, which `signoff/pending` holds.

## Layout

`incgm layout` draws both cells with klayout.db from the project's own primitives, and places no
kit cell. The capacitor array comes from `params.json`. The OTA takes its devices and
connections from `netlist/ota_fc.spice` and checks their sizes against `params.json`, so layout
and schematic cannot drift apart. Its devices are rows of shared-diffusion fingers
(`incgm/layout/mos.py`), grouped by bulk into guard rings (`incgm/layout/ring.py`). The NMOS
devices sit in a p+ ring, the input pair and each booster's input pair in n-wells of their own,
and the VDD-bulk PMOS devices in an n-well ring. The input pair is two rows in a cross-coupled
ABBA pattern with a shorted dummy finger at each end. Every net's Metal2 straps run to a Metal3
line of its own on the right, where the ports are labelled, and the CMFB capacitors are MIMs
beside them. `incgm layout` prints the OTA's width, height and area.

`signoff run` checks both cells in DRC, LVS and extraction. Two more targets use the OTA's
extraction, which `signoff extract` writes to `build/extracted/ota_fc.spice`:

| target | what it does |
|---|---|
| `make check-parasitics` | compares the extracted wiring on the summing nodes and outputs with the sizing's assumption (10 %); part of `make test` |
| `make check-ota-extracted` | runs the OTA's AC bench and its step bench at code 0 on the extracted netlist at the five corners and the eight crossings, judged like `check-ota` against the same predictions, and writes `doc/ota_extracted.txt`; a step run takes about 6 CPU-minutes, so it stays out of CI |

A failure of `check-parasitics` passes CI only while `signoff/pending` lists it.

## Other stages

To size another stage, write its spec file and run the same commands on it:

    build/venv/bin/python -m incgm size my_stage.toml --out build/my_stage
    build/venv/bin/python -m incgm schematic my_stage.toml --out build/my_stage

A spec that cannot be met ends with an error that names the binding constraint and its figures
(for example the time constant against the share of the amplify phase it needs, or the arrays'
area against the area limit), exits with status 2 and writes nothing. The Makefile's variables
`SPEC`, `NAME`, `DESIGN`, `NETLISTS` and `WORK` point every step at another stage, which is how
`make cases` sizes the stages in `tests/cases/stages/` side by side (use `make -j`), writes
their views and netlists, draws each array and runs its ring check, and checks
that the ones in `tests/cases/refused/` end with the error their `.says` file gives. `make
check-cases` then runs `check-caps` and `check-ota` on each stage, the OTA benches at tt and at
the condition of the longest predicted settling only. A case's check that fails must stand on
`signoff/pending` as a listed miss.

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
| `[stage] idd_max_ma` | mA | 0.01 to 100 | supply-current limit: the OTA takes at most 0.7 of it where the bias gives the most current, which also caps ID1 in the search |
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
| `benches/` | the drawn ngspice decks (the OTA's bias stand-in and the budget probe) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest, its input cases (other stages' spec files among them) and the planted faults |
| `doc/` | budget and design review |
