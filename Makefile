CORNER ?= typ_1p20V_25C
CONFIG := signoff/bendiv.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

LAYOUT := build/layout/prescaler.gds

.PHONY: all setup build test check signoff pending layout layout-plot sim-osc sim-divider sim-refwindow sim-vcmon sim-pump sim-quad sim-model sim-loop sim-logic clean

all: build

include model/model.mk

setup:
	bash .ci/setup

build: model

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# The tests run beside signoff rather than before it, to keep their minutes off the run's length,
# and their log is printed after it. The pending list and bench times are printed whatever the verdict.
check: build
	@status=0; mkdir -p build; \
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$tests || status=1; \
	echo "--- pytest"; cat build/pytest.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	$(PYTHON) -m bendiv.report build/signoff/bendiv/report.json || status=1; \
	exit $$status

sim-osc sim-divider sim-refwindow sim-vcmon sim-pump sim-quad sim-model sim-loop sim-logic: sim-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean: clean-model
	rm -rf build/signoff build/venv

# band choice against temperature at tt, ss and ff, outside CI
.PHONY: drift
drift:
	$(PYTHON) -m bendiv.drift --folder build/drift

# the drawn prescaler; $(PYTHON_EXE) carries the klayout module
layout:
	$(PYTHON_EXE) layout/prescaler.py $(LAYOUT)

layout-plot: layout
	$(PYTHON_EXE) layout/render_prescaler.py $(LAYOUT) doc/plots/prescaler_layout.png
