# THALIS SG13G2 SCL library

PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG := signoff/sg13g2_scl.toml
RANGE := signoff/sg13g2_scl_range.toml
VARIANTS := signoff/sg13g2_scl_variants.toml
VENV := build/venv
HDL_VENV := build/venv-hdl21
PY := $(CURDIR)/$(VENV)/bin/python
export PYTHONPATH := $(CURDIR)/klayout/python
export PDK := ihp-sg13g2

.PHONY: all venvs cdl gds lef extract netlist char lib verilog char-range lib-range variants views datasheet test pytest signoff signoff-range signoff-variants pending update clean

all: views datasheet

# Create the venvs
venvs: $(VENV)/.done $(HDL_VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --disable-pip-version-check -q -r requirements.txt
	touch $@

$(HDL_VENV)/.done: requirements-hdl21.txt
	$(PYTHON) -m venv $(HDL_VENV)
	$(HDL_VENV)/bin/pip install --disable-pip-version-check -q -r requirements-hdl21.txt
	touch $@

# Write the schematic netlists
cdl: | $(HDL_VENV)/.done
	$(HDL_VENV)/bin/python schematic/write_cdl.py --out build/cdl

# Compile the stick diagrams
gds: | $(VENV)/.done
	$(PY) -m scl.build --out build/gds

lef: gds
	$(PY) -m scl.lef --gds-dir build/gds --out build/lef

# Extract with Magic through signoff, with the library's own netlist switched off
extract: gds
	signoff extract $(CONFIG) -D netlist=

# Add the island junctions, measured from the layout
netlist: extract
	$(PY) -m scl.islands --config $(CONFIG) --gds-dir build/gds --extracted-dir build/extracted --out build/netlist

char: netlist
	$(PY) -m scl.characterize --config $(CONFIG) --netlist-dir build/netlist --out build/char --jobs $(JOBS)

lib: char lef
	$(PY) -m scl.liberty --char build/char --lef-dir build/lef --out build/lib

verilog: lib
	$(PY) -m scl.verilog --lib build/lib/sg13g2_scl_tt.lib --out build/verilog

# Characterise the bias range's corners on the same netlist
char-range: netlist
	$(PY) -m scl.characterize --config $(RANGE) --netlist-dir build/netlist --out build/char-range --jobs $(JOBS)

lib-range: char-range lef
	$(PY) -m scl.liberty --char build/char-range --lef-dir build/lef --out build/lib

# Build the sizing variants' views, with the tap that DRC places beside them
variants: | $(VENV)/.done $(HDL_VENV)/.done
	rm -rf build/variants
	$(PY) -m scl.build --variants --out build/variants/gds
	$(PY) -m scl.build --out build/variants/gds scl_tap
	$(HDL_VENV)/bin/python schematic/write_cdl.py --out build/variants/cdl --variants build/variants/cdl
	$(PY) -m scl.lef --gds-dir build/variants/gds --out build/variants/lef

views: cdl lef lib lib-range verilog variants

# Print the datasheet of the last recorded signoff run
datasheet: | $(VENV)/.done
	@$(PY) -m scl.datasheet

# Copy the built views over the committed ones
# Copy the schematics first, since the extraction matches the layout against them
update: cdl
	cp build/cdl/*.cdl cdl/
	$(MAKE) views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

pytest: | $(VENV)/.done
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

signoff-range:
	signoff run $(RANGE)

signoff-variants:
	signoff run $(VARIANTS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: all
	$(MAKE) pytest
	$(MAKE) signoff; status=$$?; $(MAKE) signoff-range || status=1; $(MAKE) signoff-variants || status=1; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/cdl build/char build/char-range build/extracted build/netlist build/signoff build/variants
