# emmer-comp: build and sign off the default regulator

# laygo2 0.6.9 needs Python 3.11, see README.md
PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV ?= .venv
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

BIN := $(VENV)/bin
CELLS := ldo_pass ldo_cmim ldo_ea ldo_b2 ldo_b1 ldo_bias ldo
LAID_OUT := ldo_pass ldo_cmim ldo_ea ldo_b2 ldo_b1 ldo_bias
TABLE := ldo/devices.toml
STAMP := $(VENV)/.installed
SAMPLES ?= 300
MC_SEED ?= 1
CROSSINGS_WORKERS ?= 4
TABLES := build/tables/sky130_lvt.npz
SIZED := build/sizing/devices.toml

.PHONY: all build netlist layout layout-rules tables size size-commit op signoff test netlist-commit model paper check-model mc crossings agreement clean

all: signoff

$(STAMP): pyproject.toml
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "emmer needs Python 3.11, set PYTHON")'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: netlist layout size

netlist: $(STAMP)
	$(BIN)/emmer netlist --table $(TABLE) --out build/netlist $(CELLS)

layout: $(STAMP)
	$(BIN)/emmer layout --table $(TABLE) --out build/gds $(LAID_OUT)

# Centroids, dummies, guard rings and pass-device straps, which DRC and LVS do not check
layout-rules: layout
	$(BIN)/python -m emmer.layout.rules --table $(TABLE) --gds build/gds

tables: $(TABLES)

$(TABLES): $(STAMP) src/emmer/devices.py src/emmer/templates/device_table.spice.j2
	$(BIN)/python -m emmer.devices --out build/tables

# The committed device table must equal this one, which signoff checks
size: $(TABLES)
	mkdir -p $(dir $(SIZED))
	$(BIN)/emmer size ldo/targets.toml --out $(SIZED)

# Rewrite the committed device table after a change of the targets
size-commit: $(TABLES)
	$(BIN)/emmer size ldo/targets.toml --out $(TABLE)

# Operating points at every corner, written into doc/design.rst
op: $(TABLES)
	$(BIN)/emmer op --doc doc/design.rst

signoff: build layout-rules
	signoff run signoff/ldo.toml

test: $(STAMP) $(TABLES)
	$(BIN)/python -m pytest -q

# Rewrite the committed netlists after a change of the device table
netlist-commit: $(STAMP)
	$(BIN)/emmer netlist --table $(TABLE) --out ldo $(CELLS)

# Rewrite the generated transfer function after a change of the nodal equations
model: $(STAMP)
	$(BIN)/python -m emmer.derive --out src/emmer/nodal.py

paper: $(STAMP)
	$(BIN)/emmer paper tests/cases/paper_example.toml

check-model: $(STAMP)
	$(BIN)/emmer check-model $(sort $(wildcard tests/cases/model_*.toml))

# Output error over SAMPLES mismatch samples at tt, outside CI. signoff sim exits with 1 while the row
# misses its limit, so its status is only printed and the report reads every run
mc: $(STAMP)
	@echo "mc: $(SAMPLES) samples of the offset bench at tt, signoff --seed $(MC_SEED)"
	mkdir -p build/mc
	signoff sim signoff/ldo.toml offset --schematic --corner tt --samples $(SAMPLES) --seed $(MC_SEED) \
		--out build/mc/signoff || echo "mc: signoff sim exited with $$?"
	$(BIN)/python -m emmer.mc build/mc/signoff --samples $(SAMPLES) --seed $(MC_SEED) --out build/mc/report.txt

# Phase margin, K_1 and load-step peaks over the finer grid of corners, loads and C_L, outside CI
crossings: $(STAMP)
	$(BIN)/emmer crossings --netlist ldo/ldo.spice --out build/crossings --workers $(CROSSINGS_WORKERS)

# The exact model against the loop and openloop benches at the least points, on the committed netlist
# and on the study point T10
agreement: $(STAMP)
	$(BIN)/python -m emmer.agreement today=ldo/ldo.spice t10=tests/fixtures/point-t10.spice --out build/agreement \
		--workers $(CROSSINGS_WORKERS)

clean:
	rm -rf build
