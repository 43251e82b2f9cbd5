# thalamsize: `make` runs the main job on the default specification; `make test` runs the tests,
# builds everything from source and runs `signoff run` whole. See README.md.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON311 ?= python3.11
VENV      := .venv
PY        := $(VENV)/bin/python
SPEC      ?= spec/column.toml
SIZES     ?= design/column.sizes.toml
HELD      ?= design/column.held.toml
SOLVED    := build/sizes/column.sizes.toml
BIAS_SIZES ?= design/bias.sizes.toml
BIAS_HELD  ?= design/bias.held.toml
BIAS_SOLVED := build/sizes/bias.sizes.toml
IV_SIZES  ?= design/iv.sizes.toml
IV_HELD   ?= design/iv.held.toml
IV_SOLVED := build/sizes/iv.sizes.toml
CONFIG    := signoff/column.toml
TABLES    := build/tables/.done
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KLAYOUT_BIN  := $(shell command -v klayout 2>/dev/null)

.PHONY: all venv tables size figures netlist layout build check-layout check-op predict agree mc mc-groups signoff test pytest pytest-first pytest-rest pending clean

# The main job on the default specification: the device tables, the solver's sizes (build/sizes/,
# which signoff holds equal to the committed sizes files of design/),
# the netlists and layout from the committed sizes, the project's layout check, then signoff.
all: $(TABLES) size build check-layout signoff

venv: $(VENV)/.done
$(VENV)/.done: requirements.lock pyproject.toml
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.lock
	$(PY) -m pip install -q --disable-pip-version-check --no-deps -e .
	touch $@

# Device tables (build step 1): sg13_hv_nmos and sg13_hv_pmos at 5 process corners x 3 temperatures,
# 30 decks on at most `nproc` cores, into build/tables/ (never committed). The sweep and its budget in
# counts (decks, operating points a deck) are stated in thalamsize/tablegen.py. Rebuilt when the
# generator, the loader or the plot changes; .done is written only when every table is.
tables: $(TABLES)
$(TABLES): $(VENV)/.done thalamsize/tablegen.py thalamsize/tables.py thalamsize/tableplot.py
	$(PY) -m thalamsize tables --out build/tables

# The solver (build step 2): the sizes of col_tile, col_bias and col_iv from the specification table,
# its limits, rows and margins, the held devices and the tables, into build/sizes/ (with solve.json,
# each row's predicted figure at each corner). design/column.sizes.toml, bias.sizes.toml and
# iv.sizes.toml are these files, committed; `make build` renders from the committed files and never
# runs the solver (DR-6).
# SIZE_JOBS processes predict corners at once.
SIZE_JOBS ?= $(shell nproc)
size: $(TABLES)
	$(PY) -m thalamsize size --spec $(SPEC) --held $(HELD) --out $(SOLVED) \
	  --bias-held $(BIAS_HELD) --bias-out $(BIAS_SOLVED) --iv-held $(IV_HELD) --iv-out $(IV_SOLVED) \
	  --jobs $(SIZE_JOBS)

# The small copy of the tables' plot that docs/design-notes.md shows (committed; its PNG metadata
# names this target).
figures: $(TABLES)
	$(PY) -c 'from thalamsize import tableplot as t; t.plot("build/tables", "docs/gmid_tt_27.png", dpi=80, source=t.DOCS_SOURCE)'

# Netlists and benches from the committed sizes (never the solver: DR-6).
netlist: venv
	$(PY) -m thalamsize netlist --sizes $(SIZES) --bias-sizes $(BIAS_SIZES) --iv-sizes $(IV_SIZES) --spec $(SPEC) --out build

# Placement with laygo2 (JSON), then the SG13_dev PCells drawn by KLayout, for col_tile, col_bias and
# col_iv, each from its own sizes. Where the klayout binary is missing, the same script runs under the klayout
# Python module. The kit's PCell library writes a module of its own under a fixed name in the
# temporary folder while it loads, so each build gives it a folder inside its own build/ (signoff
# builds its planted faults at the same time, each in a copy of the project).
LAYOUT_TMP := $(CURDIR)/build/tmp
ifneq ($(KLAYOUT_BIN),)
DRAW = TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT_BIN) -zz -r thalamsize/layout/draw_klayout.py \
	  -rd json=build/layout/$(1).json -rd gds=build/gds/$(1).gds
else
DRAW = TMPDIR=$(LAYOUT_TMP) $(PY) thalamsize/layout/draw_klayout.py build/layout/$(1).json build/gds/$(1).gds
endif
layout: netlist
	mkdir -p build/gds $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) $(PY) -m thalamsize layout --sizes $(SIZES) --out build/layout
	TMPDIR=$(LAYOUT_TMP) $(PY) -m thalamsize layout --cell col_bias --sizes $(BIAS_SIZES) --out build/layout
	TMPDIR=$(LAYOUT_TMP) $(PY) -m thalamsize layout --cell col_iv --sizes $(IV_SIZES) --out build/layout
	$(call DRAW,col_tile)
	$(call DRAW,col_bias)
	$(call DRAW,col_iv)

build: netlist layout

# The project's own layout check on the drawn GDS (guard ring, mirror dummies, each part of the n+
# Activ within LU.b of a tie), which signoff does not make. It reads each cell's build/gds/CELL.gds
# and build/cells/CELL.spice as they are and fails when either is missing; `make build` makes them.
check-layout: venv
	$(PY) -m thalamsize check-layout build/gds/col_tile.gds --schematic build/cells/col_tile.spice
	$(PY) -m thalamsize check-layout build/gds/col_bias.gds --cell col_bias --schematic build/cells/col_bias.spice
	$(PY) -m thalamsize check-layout build/gds/col_iv.gds --cell col_iv --schematic build/cells/col_iv.spice

# signoff runs the benches and their post script, which reads the device tables, and compares the
# committed sizes with the solver's ([[rebuilt]]).
signoff: build $(TABLES) size
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory check-op

# The tests read build/tables, so the tables are built from source first. They run as two pytest
# processes at once, the longest files in the first, because one process leaves a core of the CI
# machine idle for six minutes.
PYTEST_FIRST := tests/test_faults.py tests/test_solver.py tests/test_tables.py tests/test_mismatch.py \
                tests/test_equations.py tests/test_edge_post.py
PYTEST_REST  := $(filter-out $(PYTEST_FIRST),$(sort $(wildcard tests/test_*.py)))

pytest: venv tables
	$(MAKE) --no-print-directory -j2 -Otarget pytest-first pytest-rest

pytest-first pytest-rest: venv tables
	$(PY) -m pytest -q $(if $(filter pytest-first,$@),$(PYTEST_FIRST),$(PYTEST_REST))

pending:
	@echo "== signoff/pending (what stands open) =="
	@cat signoff/pending

# The equation layer's predictions at every corner (tables and build/sizes/predicted.json), and
# after a signoff run, each corner's predicted slope and supply current beside the simulated ones.
predict: $(TABLES)
	$(PY) -m thalamsize predict --sizes $(SIZES) --spec $(SPEC)

agree: venv
	$(PY) -m thalamsize agree --spec $(SPEC)

# monte carlo of col_array16's schematic, outside make test (build/mc, docs/mc_hist.png)
MC_JOBS ?= $(shell nproc)
mc: netlist $(TABLES)
	$(PY) -m thalamsize mc --jobs $(MC_JOBS) --png docs/mc_hist.png

mc-groups: netlist $(TABLES)
	$(PY) -m thalamsize mc --groups --jobs $(MC_JOBS)

# After a signoff run: every bench run it left found its operating point by ngspice's DC solver,
# not by the transient-op fallback whose figures signoff's runner judges (signoff/pending, row
# tool:transient_op). It fails when there is no run to read.
check-op: venv
	$(PY) -m thalamsize check-op build/signoff/column/spec

# The README's test command: the tables, unit tests, the solver, everything built from source, the
# layout check, signoff run whole, then the operating-point check on signoff's bench runs.
test: tables pytest size build
	$(MAKE) --no-print-directory check-layout
	$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory check-op

clean:
	rm -rf build
