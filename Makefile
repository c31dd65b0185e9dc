# incgm: size, draw and sign off the gain stage

SPEC     := specs/pga1db.toml
NAME     := pga1db
DESIGN   := design/$(NAME)
VENV     := build/venv
INSTALL  := $(VENV)/.installed
PYTHON   := $(VENV)/bin/python
INCGM    := $(PYTHON) -m incgm
XSCHEM   := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS    := caparray ota_fc

# Sources behind each step
COMMAND_SOURCES := $(addprefix incgm/,__init__.py __main__.py cli.py)
SIZING_SOURCES  := $(COMMAND_SOURCES) $(addprefix incgm/,spec.py kit.py caps.py gmid.py spice.py bias.py compare.py ota.py emit.py \
                   layout/__init__.py layout/floorplan.py)
DRAWING_SOURCES := $(COMMAND_SOURCES) incgm/kit.py $(wildcard incgm/layout/*.py)
TABLE_SOURCES   := $(COMMAND_SOURCES) incgm/kit.py incgm/gmid.py incgm/spice.py

export PDK := ihp-sg13g2

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif

.PHONY: all venv size select netlist layout check-layout tables check-caps check-ota test pytest signoff clean

all: size select netlist layout check-layout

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
	$(INCGM) size $(SPEC) --tables build/gmid

# Write the selection sources from the selection words
select: $(DESIGN)/select.spice
$(DESIGN)/select.spice: $(DESIGN)/words.txt $(COMMAND_SOURCES) incgm/emit.py | $(INSTALL)
	$(INCGM) select $< $@ --command "make select"

# Netlist the schematics with the sizes in numbers
netlist: $(CELLS:%=netlist/%.spice)
netlist/%.spice: xschem/%.sch xschem/%.sym $(DESIGN)/params.spice $(COMMAND_SOURCES) incgm/netlist.py | $(INSTALL)
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f build/xschem/$*.spice
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@[ -s build/xschem/$*.spice ] || { echo "make netlist: xschem wrote no netlist of $< (build/xschem/$*.spice is missing or empty)" >&2; exit 1; }
	$(INCGM) netlist build/xschem/$*.spice $@ --params $(DESIGN)/params.spice --command "make netlist"

# The OTA's netlist holds its boosters too
netlist/ota_fc.spice: xschem/booster_n.sch xschem/booster_n.sym xschem/booster_p.sch xschem/booster_p.sym

# Draw and check the layout
layout: build/gds/caparray.gds
build/gds/caparray.gds: $(DESIGN)/params.json $(DRAWING_SOURCES) | $(INSTALL)
	$(INCGM) layout --params $(DESIGN)/params.json --out build/gds

check-layout: build/gds/caparray.gds | $(INSTALL)
	$(INCGM) check-layout --gds build/gds/caparray.gds --params $(DESIGN)/params.json

# gm/ID tables of the kit's devices, every corner and temperature
tables: build/gmid/tables.json
build/gmid/tables.json: $(TABLE_SOURCES) | $(INSTALL)
	$(INCGM) tables --out build/gmid

# Capacitances of the netlist in ngspice against the sizing
check-caps: netlist/caparray.spice | $(INSTALL)
	$(PYTHON) -m incgm.capsim

# OTA benches in ngspice against the sizing's claims and predictions, at the corners and crossings
check-ota: $(CELLS:%=netlist/%.spice) $(DESIGN)/predicted.json $(DESIGN)/select.spice | $(INSTALL)
	$(PYTHON) -m incgm.otasim

# Tests and sign-off
test: pytest signoff

pytest: tables netlist layout select | $(INSTALL)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(NAME).toml

clean:
	rm -rf build
