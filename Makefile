# organpressure-cdc build

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/cdc.toml

.PHONY: all netlist rtl layout picture convert crossed leads flow datasheet check test clean

all: netlist rtl layout

netlist: $(NETLISTS)

rtl: build/rtl/cdc_ctrl.vvp

# Make ~/.xschem first: xschem can exit 1 with no netlist without it
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) $(notdir $<) > /dev/null
	@test -s $@

layout: build/layout/cdc_capbank.gds

build/layout/cdc_capbank.gds: layout/cdc_capbank.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $(dir $@)magic.log 2>&1 < /dev/null
	@test -s $@

# The committed picture of the bank
picture: build/layout/cdc_capbank.gds
	klayout -zz -r layout/cdc_capbank_png.py

build/rtl/cdc_ctrl.vvp: rtl/cdc_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# One conversion at each of 4.5, 6.0 and 7.5 pF at the typical corner
convert: all
	signoff sim $(CONFIG) convert --corner tt --samples 0

# Short benches at the crossed corners and conversions at four of them, outside CI, into build/crossed/table.md
crossed: all
	python3 scripts/crossed.py $(if $(JOBS),--jobs $(JOBS))

# Conversions at tt with longer sensor leads, outside CI, into doc/leads.rst
leads: all
	python3 scripts/leads.py

# Control logic through the OpenROAD flow, into build/flow
flow:
	python3 scripts/cdc_flow.py

# The datasheet's curves and supply split from the last full run of signoff/cdc.toml
RUN ?= the last run of signoff/cdc.toml in build/signoff/cdc
datasheet:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 scripts/plot_datasheet.py build/signoff/cdc
	python3 scripts/power_table.py build/signoff/cdc "$(RUN)"

check:
	python3 -m pytest -q tests

test: all check
	signoff run signoff/cdc_capbank.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
