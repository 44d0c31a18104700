# Nahlo build and checks

CONFIG := signoff/nahlo.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Put the environment's Python first, so that signoff's post scripts use it too
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
BLOCKS := nahlo_pass nahlo_cgpair nahlo_mirror

.PHONY: all deps sizing layout demo model unit signoff test crossings events plots clean

all: sizing

# Make the virtual environment and install the Python packages into it
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Stop on a missing tool
deps: $(VENV)/done
	@for tool in ngspice magic signoff; do command -v $$tool > /dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done

# Sweep the devices and size the blocks
sizing: deps
	$(PYTHON) -m nahlo.gmid --out build/gmid
	$(PYTHON) -m nahlo.sizing --tables build/gmid --targets sizing/targets.csv --c-g-pf 20 --bleed-ua 45
	$(PYTHON) -m nahlo.sizing --tables build/gmid --targets sizing/targets.csv --c-g-pf 20 --bleed-ua 45 --budget-corner ff

# Draw the block layouts into build/gds
layout: deps
	@for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

# Run the whole regulator at the typical corner
demo: layout
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) load_step --corner tt

# Run the model bench at one corner, tt unless CORNER is given
model: layout
	signoff sim $(CONFIG) model --corner $(or $(CORNER),tt)

unit: deps
	$(PYTHON) -m pytest -q tests

# Judge every row at every corner, then each drawn block, then list what is still open
signoff: sizing layout
	signoff run $(CONFIG)
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: layout
	bash tools/crossings.sh

# Run the restart and VPUMP-dip testbenches at the three corners, outside CI
events: layout
	signoff run events/nahlo_events.toml

# Draw the datasheet plots from the last sign-off run, named by RUN, or only those listed in PLOTS
# The layout picture needs the system Python, as the environment has no klayout module
plots: deps
	@test -n "$(RUN)" || { echo "plots: set RUN to the run that made build/signoff/nahlo" >&2; exit 1; }
	/usr/bin/python3 layout/png.py $(BLOCKS) --out doc/img/nahlo_core_layout.png
	$(PYTHON) -m nahlo.plots --run "$(RUN)" $(PLOTS)

clean:
	rm -rf build
