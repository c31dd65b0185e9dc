# incgm: size, draw and sign off the gain stage

SPEC     := specs/pga1db.toml
NAME     := pga1db
DESIGN   := design/$(NAME)
PYTHON   ?= $(shell [ -x build/venv/bin/python ] && echo build/venv/bin/python || echo python3)
INCGM    := $(PYTHON) -m incgm
XSCHEM   := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS    := caparray ota_fc
SOURCES  := $(wildcard incgm/*.py incgm/layout/*.py)

export PDK := ihp-sg13g2

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif

.PHONY: all size netlist layout check-layout check-caps check-ota test pytest signoff clean

all: size netlist layout check-layout

# Size the array and the OTA
size: $(DESIGN)/params.json
$(DESIGN)/params.json $(DESIGN)/params.spice $(DESIGN)/words.txt $(DESIGN)/predicted.json &: $(SPEC) $(SOURCES) build/gmid/tables.json
	$(INCGM) size $(SPEC) --tables build/gmid

# Netlist the schematics with the sizes in numbers
netlist: $(CELLS:%=netlist/%.spice)
netlist/%.spice: xschem/%.sch xschem/%.sym $(DESIGN)/params.spice $(SOURCES)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	$(INCGM) netlist build/xschem/$*.spice $@ --params $(DESIGN)/params.spice --command "make netlist"

# The OTA's netlist holds its boosters too
netlist/ota_fc.spice: xschem/booster_n.sch xschem/booster_n.sym xschem/booster_p.sch xschem/booster_p.sym

# Draw and check the layout
layout: build/gds/caparray.gds
build/gds/caparray.gds: $(DESIGN)/params.json $(SOURCES)
	$(INCGM) layout --params $(DESIGN)/params.json --out build/gds

check-layout: build/gds/caparray.gds
	$(INCGM) check-layout --gds build/gds/caparray.gds --params $(DESIGN)/params.json

# gm/ID tables of the kit's devices, every corner and temperature
.PHONY: tables
tables: build/gmid/tables.json
build/gmid/tables.json: incgm/gmid.py incgm/spice.py
	$(INCGM) tables --out build/gmid

# Capacitances of the netlist in ngspice against the sizing
check-caps: netlist/caparray.spice
	$(PYTHON) -m incgm.capsim

# OTA benches in ngspice against the sizing's predictions
check-ota: $(CELLS:%=netlist/%.spice) $(DESIGN)/predicted.json
	$(PYTHON) -m incgm.otasim

# Tests and sign-off
test: pytest signoff

pytest: all tables
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/$(NAME).toml

clean:
	rm -rf build
