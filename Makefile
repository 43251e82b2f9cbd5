# thalamsize: `make` runs the main job on the default specification; `make test` runs the tests,
# builds everything from source and runs `signoff run` whole. See README.md.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON311 ?= python3.11
VENV      := .venv
PY        := $(VENV)/bin/python
SPEC      ?= spec/column.toml
SIZES     ?= design/column.sizes.toml
CONFIG    := signoff/column.toml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_BIN  := $(shell command -v klayout 2>/dev/null)

.PHONY: all venv netlist layout build signoff test pytest pending clean

all: build signoff

venv: $(VENV)/.done
$(VENV)/.done: requirements.lock pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.lock
	$(PY) -m pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

# Netlists and benches from the committed sizes (never the solver: DR-6).
netlist: venv
	$(PY) -m thalamsize netlist --sizes $(SIZES) --spec $(SPEC) --out build

# Placement with laygo2 (JSON), then the SG13_dev PCells drawn by KLayout. Where the klayout
# binary is missing, the same script runs under the klayout Python module.
layout: netlist
	$(PY) -m thalamsize layout --sizes $(SIZES) --out build/layout
	mkdir -p build/gds
ifneq ($(KLAYOUT_BIN),)
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_BIN) -zz -r thalamsize/layout/draw_klayout.py \
	  -rd json=build/layout/col_tile.json -rd gds=build/gds/col_tile.gds
else
	$(PY) thalamsize/layout/draw_klayout.py build/layout/col_tile.json build/gds/col_tile.gds
endif

build: netlist layout

signoff: build
	signoff run $(CONFIG)

pytest: venv
	$(PY) -m pytest -q

pending:
	@echo "== signoff/pending (what stands open) =="
	@cat signoff/pending

# The README's test command: unit tests, everything built from source, signoff run whole.
test: pytest build
	$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)

clean:
	rm -rf build
