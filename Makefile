# incgm: size, draw and sign off the gain stage

SPEC     := specs/pga1db.toml
NAME     := pga1db
DESIGN   := design/$(NAME)
NETLISTS := netlist
WORK     := build
VENV     := build/venv
INSTALL  := $(VENV)/.installed
PYTHON   := $(VENV)/bin/python
INCGM    := $(PYTHON) -m incgm
XSCHEM   := xschem --rcfile xschem/xschemrc -n -s -q -x \
            --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(DESIGN)/xschem'
CELLS    := caparray ota_fc
VIEWS    := $(addprefix $(DESIGN)/,xschem/caparray.sch xschem/caparray.sym \
            $(addprefix benches/,caparray_cap.spice ota_ac.spice ota_step.spice ota_powerup.spice))
CASES    := $(basename $(notdir $(wildcard tests/cases/stages/*.toml)))
REFUSED  := $(basename $(notdir $(wildcard tests/cases/refused/*.toml)))

# Sources behind each step
COMMAND_SOURCES := $(addprefix incgm/,__init__.py __main__.py cli.py)
SIZING_SOURCES  := $(COMMAND_SOURCES) $(addprefix incgm/,spec.py kit.py caps.py gmid.py spice.py bias.py compare.py ota.py emit.py switches.py \
                   stage.py layout/__init__.py layout/floorplan.py layout/rppd.py layout/mos.py)
DRAWING_SOURCES := $(COMMAND_SOURCES) incgm/kit.py incgm/netlist.py $(wildcard incgm/layout/*.py)
TABLE_SOURCES   := $(COMMAND_SOURCES) incgm/kit.py incgm/gmid.py incgm/spice.py
VIEW_SOURCES    := $(COMMAND_SOURCES) $(addprefix incgm/,spec.py emit.py schematic.py bias.py gmid.py kit.py spice.py \
                   stage.py switches.py ota.py caps.py compare.py stagebench.py layout/__init__.py layout/floorplan.py \
                   layout/rppd.py layout/mos.py) $(wildcard templates/*/*.j2)

export PDK := ihp-sg13g2

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif

.PHONY: all venv size select schematic bench check-invariant check-stage-corners check-stage-crossings netlist layout check-layout tables check-caps check-ota cases \
        check-cases check-parasitics check-ota-extracted check-bias check-bias-crossings check-bias-extracted check-powerup check-powerup-corners test pytest \
        signoff clean

# End on the sizing's summary with the drawn areas, where it is seen
all: size select schematic bench netlist layout check-layout
	@$(INCGM) summary $(SPEC) --design $(DESIGN) --gds $(WORK)/gds

# Install the pinned Python packages in the project's venv. Each Python step takes the venv
# as an order-only prerequisite, so that a new install rebuilds nothing. CI's make -B all
# builds everything against the pins.
venv: $(INSTALL)
$(INSTALL): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# Size the array and the OTA
size: $(DESIGN)/params.json
$(DESIGN)/params.json $(DESIGN)/params.spice $(DESIGN)/words.txt $(DESIGN)/segments.csv $(DESIGN)/predicted.json &: $(SPEC) $(SIZING_SOURCES) build/gmid/tables.json | $(INSTALL)
	$(INCGM) size $(SPEC) --tables build/gmid --out $(DESIGN)

# Write the selection sources from the selection words
select: $(DESIGN)/select.spice
$(DESIGN)/select.spice: $(DESIGN)/words.txt $(COMMAND_SOURCES) incgm/emit.py | $(INSTALL)
	$(INCGM) select $< $@ --command "make select"

# Write the bit-dependent schematics and benches from the templates
BIAS_VIEWS := $(DESIGN)/xschem/bias_cgm.sch $(DESIGN)/xschem/bias_cgm.sym
STAGE_VIEWS := $(foreach cell,pga1db swbank clkgen,$(DESIGN)/xschem/$(cell).sch $(DESIGN)/xschem/$(cell).sym)
schematic: $(VIEWS) $(BIAS_VIEWS) $(STAGE_VIEWS)
$(VIEWS) &: $(SPEC) $(VIEW_SOURCES) | $(INSTALL)
	$(INCGM) schematic $(SPEC) --out $(DESIGN)

# The bias block's resistors take as many rppd bodies as the sizing gives them
$(BIAS_VIEWS) &: $(SPEC) $(DESIGN)/params.json $(VIEW_SOURCES) | $(INSTALL)
	$(INCGM) schematic $(SPEC) --out $(DESIGN) --bias $(DESIGN)/params.json

# The stage top, its switch bank and its clock generator take the sizing's devices
$(STAGE_VIEWS) &: $(SPEC) $(DESIGN)/params.json $(VIEW_SOURCES) incgm/stage.py | $(INSTALL)
	$(INCGM) schematic $(SPEC) --out $(DESIGN) --stage $(DESIGN)/params.json

# The stage testbench: its cycles follow the spec, its inputs the drawn gains and its holds the
# slowest predicted time constant
STAGE_BENCH := $(DESIGN)/benches/stage.spice
bench: $(STAGE_BENCH)
$(STAGE_BENCH): $(SPEC) $(DESIGN)/params.json $(DESIGN)/predicted.json $(VIEW_SOURCES) | $(INSTALL)
	$(INCGM) bench $(SPEC) --design $(DESIGN)

# Netlist the schematics with the sizes in numbers
define netlist-recipe
	@mkdir -p $(WORK)/xschem $(NETLISTS) $(HOME)/.xschem
	rm -f $(WORK)/xschem/$(notdir $@)
	$(XSCHEM) -o $(WORK)/xschem -N $(notdir $@) $<
	@[ -s $(WORK)/xschem/$(notdir $@) ] || { echo "make netlist: xschem wrote no netlist of $< ($(WORK)/xschem/$(notdir $@) is missing or empty)" >&2; exit 1; }
	$(INCGM) netlist $(WORK)/xschem/$(notdir $@) $@ --params $(DESIGN)/params.spice --command "make netlist"
endef
NETLIST_SOURCES := $(DESIGN)/params.spice $(COMMAND_SOURCES) incgm/netlist.py | $(INSTALL)

netlist: $(CELLS:%=$(NETLISTS)/%.spice) $(NETLISTS)/bias_cgm.spice $(NETLISTS)/pga1db.spice
$(NETLISTS)/caparray.spice: $(DESIGN)/xschem/caparray.sch $(DESIGN)/xschem/caparray.sym $(NETLIST_SOURCES)
	$(netlist-recipe)
$(NETLISTS)/bias_cgm.spice: $(DESIGN)/xschem/bias_cgm.sch $(DESIGN)/xschem/bias_cgm.sym $(NETLIST_SOURCES)
	$(netlist-recipe)

# The stage's netlist holds every cell below it
$(NETLISTS)/pga1db.spice: $(DESIGN)/xschem/pga1db.sch $(STAGE_VIEWS) $(DESIGN)/xschem/caparray.sch $(DESIGN)/xschem/caparray.sym \
                          $(BIAS_VIEWS) xschem/ota_fc.sch xschem/ota_fc.sym xschem/booster_n.sch xschem/booster_n.sym \
                          xschem/booster_p.sch xschem/booster_p.sym $(NETLIST_SOURCES)
	$(netlist-recipe)

# The OTA's netlist holds its boosters too
$(NETLISTS)/ota_fc.spice: xschem/ota_fc.sch xschem/ota_fc.sym xschem/booster_n.sch xschem/booster_n.sym \
                          xschem/booster_p.sch xschem/booster_p.sym $(NETLIST_SOURCES)
	$(netlist-recipe)

# Draw and check the layout
layout: $(WORK)/gds/caparray.gds $(WORK)/gds/ota_fc.gds $(WORK)/gds/bias_cgm.gds
$(WORK)/gds/caparray.gds: $(DESIGN)/params.json $(DRAWING_SOURCES) | $(INSTALL)
	$(INCGM) layout caparray --spec $(SPEC) --params $(DESIGN)/params.json --out $(WORK)/gds

# The OTA takes its connections from its netlist and its sizes from the sizing
$(WORK)/gds/ota_fc.gds: $(DESIGN)/params.json $(NETLISTS)/ota_fc.spice $(DRAWING_SOURCES) | $(INSTALL)
	$(INCGM) layout ota_fc --spec $(SPEC) --params $(DESIGN)/params.json --netlist $(NETLISTS)/ota_fc.spice --out $(WORK)/gds

# The bias likewise, its resistors as meanders of the sizing's rppd bodies
$(WORK)/gds/bias_cgm.gds: $(DESIGN)/params.json $(NETLISTS)/bias_cgm.spice $(DRAWING_SOURCES) | $(INSTALL)
	$(INCGM) layout bias_cgm --spec $(SPEC) --params $(DESIGN)/params.json --netlist $(NETLISTS)/bias_cgm.spice --out $(WORK)/gds

check-layout: $(WORK)/gds/caparray.gds $(WORK)/gds/ota_fc.gds | $(INSTALL)
	$(INCGM) check-layout --spec $(SPEC) --params $(DESIGN)/params.json --gds $(WORK)/gds/caparray.gds
	$(INCGM) check-layout --cell ota_fc --spec $(SPEC) --params $(DESIGN)/params.json --gds $(WORK)/gds/ota_fc.gds

# The stage's netlist against the sizing at every code: the summing node, Cf and the sampled capacitance
check-invariant: $(NETLISTS)/pga1db.spice $(DESIGN)/words.txt $(DESIGN)/params.json | $(INSTALL)
	$(PYTHON) -m incgm.invariant --netlist $(NETLISTS)/pga1db.spice --words $(DESIGN)/words.txt \
	    --params $(DESIGN)/params.json --cell pga1db

# gm/ID tables of the kit's devices, every corner and temperature
tables: build/gmid/tables.json
build/gmid/tables.json: $(TABLE_SOURCES) | $(INSTALL)
	$(INCGM) tables --out build/gmid

# Capacitances of the netlist in ngspice against the sizing, at every code
check-caps: $(NETLISTS)/caparray.spice $(DESIGN)/select.spice $(VIEWS) | $(INSTALL)
	$(PYTHON) -m incgm.capsim --spec $(SPEC) --design $(DESIGN) --select $(DESIGN)/select.spice \
	    --netlist $(NETLISTS)/caparray.spice --folder $(WORK)/capsim/caparray

# The bias block alone in ngspice: its operating point against the sizing's predictions, and its
# start-up from 0 V with a fast and a slow supply ramp
check-bias: $(NETLISTS)/bias_cgm.spice $(DESIGN)/predicted.json | $(INSTALL)
	$(PYTHON) -m incgm.biassim --spec $(SPEC) --design $(DESIGN) --netlist $(NETLISTS)/bias_cgm.spice \
	    --folder $(WORK)/biassim --bench op --bench startup

# The bias block's operating point at the crossings the corners leave out (slow and cold, fast and
# hot at the least supply, the rppd extremes against the MOS corners), run once per design outside
# CI; it writes its report to doc/bias_crossings.txt
check-bias-crossings: $(NETLISTS)/bias_cgm.spice $(DESIGN)/predicted.json | $(INSTALL)
	@mkdir -p $(WORK)
	$(PYTHON) -m incgm.biassim --spec $(SPEC) --design $(DESIGN) --netlist $(NETLISTS)/bias_cgm.spice \
	    --folder $(WORK)/biassim --bench crossings > $(WORK)/bias_crossings.txt 2>&1; status=$$?; \
	    cat $(WORK)/bias_crossings.txt; \
	    { echo "# Generated by \`make check-bias-crossings\`: the bias block's operating point at the crossings"; \
	      grep -v '^ngspice CPU time' $(WORK)/bias_crossings.txt; } > doc/bias_crossings.txt; exit $$status

SPEC_VALUE = $(PYTHON) -c "import sys; from incgm import spec; print(getattr(spec.load(sys.argv[1]), sys.argv[2]))" $(SPEC)
STAGE_INPUTS := $(STAGE_BENCH) $(NETLISTS)/pga1db.spice $(NETLISTS)/ota_fc.spice $(NETLISTS)/bias_cgm.spice \
                $(NETLISTS)/caparray.spice $(DESIGN)/select.spice

# The stage bench at the five process corners at 27 C, every figure against the locked limits:
# the planted faults of the stage bench are caught here (signoff/pending says why not by signoff)
check-stage-corners: $(STAGE_INPUTS) | $(INSTALL)
	$(PYTHON) -m incgm.stagesim --conditions corners --bench $(STAGE_BENCH) --predicted $(DESIGN)/predicted.json \
	    --vdd $$($(SPEC_VALUE) vdd) --folder $(WORK)/stagesim_corners

# The stage bench at the crossings the locked conditions leave out (every MOS corner at -40 and
# 85 C, and the rppd and MIM extremes against them, all at the least supply), once per design
# outside CI; it writes its report to doc/stage_crossings.txt
check-stage-crossings: $(STAGE_INPUTS) | $(INSTALL)
	@mkdir -p $(WORK)
	$(PYTHON) -m incgm.stagesim --bench $(STAGE_BENCH) --predicted $(DESIGN)/predicted.json \
	    --vdd $$($(SPEC_VALUE) vdd_min) --folder $(WORK)/stagesim > $(WORK)/stage_crossings.txt 2>&1; status=$$?; \
	    cat $(WORK)/stage_crossings.txt; \
	    { echo "# Generated by \`make check-stage-crossings\`: the stage bench at the crossings, on the schematic netlist"; \
	      cat $(WORK)/stage_crossings.txt; } > doc/stage_crossings.txt; exit $$status

# The start-up from 0 V on the bias block as the sign-off tool extracts it (parasitics rc), judged by
# the block's supply current at every corner and extreme. A run takes about a CPU-minute on the
# extraction, so it stays out of CI and writes its report to doc/bias_extracted.txt.
BIAS_EXTRACTED := build/extracted/bias_cgm.spice
$(BIAS_EXTRACTED): build/gds/bias_cgm.gds netlist/bias_cgm.spice signoff/$(NAME).toml
	signoff extract signoff/$(NAME).toml bias_cgm

check-bias-extracted: $(BIAS_EXTRACTED) $(DESIGN)/predicted.json $(DESIGN)/params.json | $(INSTALL)
	@mkdir -p $(WORK)
	$(PYTHON) -m incgm.biassim --spec $(SPEC) --design $(DESIGN) --netlist $(BIAS_EXTRACTED) --extracted \
	    --startup-row incgm:check:bias_extracted \
	    --folder $(WORK)/biassim_extracted > $(WORK)/bias_extracted.txt 2>&1; status=$$?; \
	    cat $(WORK)/bias_extracted.txt; \
	    { echo "# Generated by \`make check-bias-extracted\`: the start-up bench on the extraction that"; \
	      echo "# \`signoff extract\` writes ($(BIAS_EXTRACTED))"; \
	      grep -v '^ngspice CPU time' $(WORK)/bias_extracted.txt; } > doc/bias_extracted.txt; exit $$status

# OTA benches in ngspice against the sizing's claims and predictions, at the corners and crossings
# (OTA_SAMPLE=1: at tt and at the condition of the longest predicted settling only)
check-ota: $(CELLS:%=$(NETLISTS)/%.spice) $(NETLISTS)/bias_cgm.spice $(DESIGN)/predicted.json $(DESIGN)/select.spice $(VIEWS) | $(INSTALL)
	$(PYTHON) -m incgm.otasim --spec $(SPEC) --design $(DESIGN) --select $(DESIGN)/select.spice \
	    --netlists $(NETLISTS) --folder $(WORK)/otasim $(if $(OTA_SAMPLE),--sample)

# The OTA's step bench at tt, 27 C with the kit's mismatch on, one run per fixed seed: each seed's
# branch currents within their mismatch windows and its output offset, and the offset's sigma against
# the sizing's. 20 seeds take about 5 CPU-minutes, so it stays out of CI and writes its report to
# doc/ota_mismatch.txt
OTA_SEEDS := 20
.PHONY: check-ota-mismatch
check-ota-mismatch: $(CELLS:%=$(NETLISTS)/%.spice) $(NETLISTS)/bias_cgm.spice $(DESIGN)/predicted.json $(DESIGN)/select.spice $(VIEWS) | $(INSTALL)
	@mkdir -p $(WORK)
	$(PYTHON) -m incgm.otasim --mismatch $(OTA_SEEDS) --spec $(SPEC) --design $(DESIGN) --select $(DESIGN)/select.spice \
	    --netlists $(NETLISTS) --folder $(WORK)/otasim_mismatch > $(WORK)/ota_mismatch.txt 2>&1; status=$$?; \
	    cat $(WORK)/ota_mismatch.txt; \
	    { echo "# Generated by \`make check-ota-mismatch\`: ota_step at tt, 27 C with the kit's mismatch on, $(OTA_SEEDS) seeds"; \
	      grep -v '^ngspice CPU time' $(WORK)/ota_mismatch.txt; } > doc/ota_mismatch.txt; exit $$status

# The OTA with its bias block and SC CMFB from 0 V, the clocks running: the first valid sample against
# the sizing's predicted power-up time. A run takes about 35 CPU-s, so the five corners (3 CPU-minutes)
# run in make test, and the corners with the crossings (13 runs, 8 CPU-minutes) run once per design
# outside CI and write their report to doc/ota_powerup.txt.
POWERUP_INPUTS := $(CELLS:%=$(NETLISTS)/%.spice) $(NETLISTS)/bias_cgm.spice $(DESIGN)/predicted.json $(DESIGN)/select.spice $(VIEWS)
check-powerup-corners: $(POWERUP_INPUTS) | $(INSTALL)
	$(PYTHON) -m incgm.powerup --corners --spec $(SPEC) --design $(DESIGN) --select $(DESIGN)/select.spice \
	    --netlists $(NETLISTS) --folder $(WORK)/powerup_corners

check-powerup: $(POWERUP_INPUTS) | $(INSTALL)
	@mkdir -p $(WORK)
	$(PYTHON) -m incgm.powerup --spec $(SPEC) --design $(DESIGN) --select $(DESIGN)/select.spice \
	    --netlists $(NETLISTS) --folder $(WORK)/powerup > $(WORK)/ota_powerup.txt 2>&1; status=$$?; \
	    cat $(WORK)/ota_powerup.txt; \
	    { echo "# Generated by \`make check-powerup\`: the OTA's power-up from 0 V with its bias block and SC CMFB"; \
	      grep -v '^ngspice CPU time' $(WORK)/ota_powerup.txt; } > doc/ota_powerup.txt; exit $$status

# The OTA extracted by the sign-off tool (parasitics rc), its wiring against the sizing's, and
# its benches at the corners and crossings. The benches take about 6 CPU-minutes a run on the
# extracted netlist, so they run outside CI and write their report to doc/ota_extracted.txt.
EXTRACTED := build/extracted/ota_fc.spice
$(EXTRACTED): build/gds/ota_fc.gds netlist/ota_fc.spice signoff/$(NAME).toml
	signoff extract signoff/$(NAME).toml ota_fc

check-parasitics: $(EXTRACTED) incgm/parasitics.py | $(INSTALL)
	@$(LISTED) incgm:check:ota_parasitics -- $(PYTHON) -m incgm.parasitics --netlist $(EXTRACTED)

OTA_EXTRACTED_RUN = $(PYTHON) -m incgm.otasim --codes 0 --spec $(SPEC) --design $(DESIGN) \
	--select $(DESIGN)/select.spice --netlists $(NETLISTS)
check-ota-extracted: $(EXTRACTED) $(NETLISTS)/ota_fc.spice $(NETLISTS)/bias_cgm.spice $(DESIGN)/predicted.json $(DESIGN)/select.spice $(VIEWS) | $(INSTALL)
	@mkdir -p $(WORK)
	$(OTA_EXTRACTED_RUN) --extracted $(NETLISTS)/ota_fc.spice --folder $(WORK)/otasim_schematic \
	    > $(WORK)/ota_schematic.txt 2>&1; status=$$?; cat $(WORK)/ota_schematic.txt; \
	$(OTA_EXTRACTED_RUN) --extracted $(EXTRACTED) --ugf-row incgm:check:ota_extracted --folder $(WORK)/otasim_extracted \
	    > $(WORK)/ota_extracted.txt 2>&1 || status=1; cat $(WORK)/ota_extracted.txt; \
	    { echo "# Generated by \`make check-ota-extracted\`: the same benches on the schematic netlist, then on"; \
	      echo "# the extraction that \`signoff extract\` writes ($(EXTRACTED))"; \
	      grep -v '^ngspice CPU time' $(WORK)/ota_schematic.txt; echo; \
	      grep -v '^ngspice CPU time' $(WORK)/ota_extracted.txt; } > doc/ota_extracted.txt; exit $$status

# Remake a target without sizing again, whatever the file times say: the sizing's outputs count as
# just written, so a planted fault on one of them reaches the netlists and benches as it is
# (make unsized-netlist)
KEEP_SIZING := -o build/gmid/tables.json $(foreach file,$(addprefix $(DESIGN)/,params.json params.spice words.txt \
               segments.csv predicted.json),-W $(file))
unsized-%:
	$(MAKE) --no-print-directory $(KEEP_SIZING) $*

# Run a check under its key on signoff/pending: its failure stands only where the row lists it and
# each miss lies within a range the row states. A check that cannot run fails whatever the row
# says, and so does a listed check that passes.
LISTED = $(PYTHON) -m incgm.listed

# Other stages: each case sized with its views, netlists and array layout, side by side (make -j), then
# checked in ngspice one after another, each run spread over the cores
CASE_MAKE = $(MAKE) --no-print-directory
case-variables = SPEC=tests/cases/stages/$(1).toml NAME=$(1) DESIGN=build/cases/$(1)/design \
                 NETLISTS=build/cases/$(1)/netlist WORK=build/cases/$(1)
cases: $(CASES:%=build/cases/%/built) $(REFUSED:%=build/cases/%/refused)
build/cases/%/built: tests/cases/stages/%.toml $(SIZING_SOURCES) $(VIEW_SOURCES) $(DRAWING_SOURCES) incgm/netlist.py incgm/stage.py \
                     build/gmid/tables.json | $(INSTALL)
	$(CASE_MAKE) $(call case-variables,$*) size select schematic bench netlist check-invariant layout check-layout
	touch $@

# A case that cannot be met must end with its stated error and write nothing
build/cases/%/refused: tests/cases/refused/%.toml tests/cases/refused/%.says $(SIZING_SOURCES) \
                       build/gmid/tables.json | $(INSTALL)
	rm -rf build/cases/$* && mkdir -p build/cases/$*
	if $(INCGM) size $< --out build/cases/$*/design 2> build/cases/$*/size.err; then \
	    echo "make cases: $< was sized, but it cannot be met" >&2; exit 1; fi
	cat build/cases/$*/size.err
	grep -qF -f tests/cases/refused/$*.says build/cases/$*/size.err || \
	    { echo "make cases: the error does not say $$(cat tests/cases/refused/$*.says)" >&2; exit 1; }
	[ ! -e build/cases/$*/design ] || { echo "make cases: $< wrote build/cases/$*/design" >&2; exit 1; }
	touch $@

# A case's check that fails must stand on signoff/pending as incgm:case:NAME:check-caps or
# incgm:case:NAME:check-ota, a listed miss with the range of each figure; any other failure fails
# the target
check-cases: cases
	@status=0; for name in $(CASES); do for check in check-caps check-ota; do \
	    $(LISTED) --log build/cases/$$name/$$check.txt incgm:case:$$name:$$check -- \
	        $(CASE_MAKE) $(call case-variables,$$name) OTA_SAMPLE=1 $$check || status=1; \
	done; done; exit $$status

# Tests and sign-off
test: pytest check-bias check-invariant check-cases check-parasitics check-powerup-corners signoff

pytest: tables netlist layout select schematic cases | $(INSTALL)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(NAME).toml

clean:
	rm -rf build
