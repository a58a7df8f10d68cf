SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
STAVE := $(VENV)/bin/stave
CELLS := boost_buf boost_buf_2 boost_pp boost_xor2 boost_maj3 boost_s2d slice_tap slice_end slice_clkstrap
CORNERS := typ,slow
JOBS ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp
export STAVE_JOBS ?= $(JOBS)

.PHONY: setup rails cells char grid views signoff library pytest test static-fmax clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

rails: setup
	time $(STAVE) rails --corners $(CORNERS) --out build/rails/corners.toml

cells: setup
	time (count=0; for cell in $(CELLS); do count=$$((count + 1)); \
		echo "cell $$count of $(words $(CELLS)): $$cell"; $(STAVE) cell $$cell || exit 1; done)

char: setup
	time (count=0; for cell in $(CELLS); do count=$$((count + 1)); \
		echo "characterisation $$count of $(words $(CELLS)): $$cell"; $(STAVE) char $$cell --corners $(CORNERS) || exit 1; done)

# copy freshly built views over the committed ones
views:
	cp build/rails/corners.toml signoff/corners.toml
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/lib/typ/*.lib lib/typ/
	cp build/lib/slow/*.lib lib/slow/
	cp build/verilog/*.v verilog/
	if ls build/lib/grid/*.toml > /dev/null 2>&1; then mkdir -p lib/grid && cp build/lib/grid/*.toml lib/grid/; fi

# the full 5 by 5 setup and hold tables from which characterisation drops data-slew points; run after a
# change of a cell or of the slew index, then make views
grid: setup
	time (for cell in $(filter-out slice_tap slice_end slice_clkstrap,$(CELLS)); do $(STAVE) char $$cell --corners $(CORNERS) --full-grid || exit 1; done)

signoff:
	time signoff run signoff/stave.toml

pytest: setup
	time $(VENV)/bin/python -m pytest -q

# the main job: every cell from source through sign-off
library: setup rails cells char signoff

# what CI runs: the main job with the tests and the static multiplier
test: setup rails cells char pytest static-fmax signoff

static-fmax:
	$(MAKE) -C benches/static OUT=$(CURDIR)/build/static

clean:
	rm -rf build
