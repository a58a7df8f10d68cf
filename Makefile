SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
STAVE := $(VENV)/bin/stave
CELLS := boost_buf boost_buf_2 boost_pp boost_xor2 boost_maj3 boost_s2d slice_tap slice_end slice_clkstrap
CORNERS := typ,slow
JOBS ?= $(shell nproc)
ifeq ($(shell echo '$(JOBS)' | grep -Ex '[1-9][0-9]*'),)
$(error JOBS must be a whole number above zero, not '$(JOBS)')
endif

export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp
# a JOBS on the command line wins over STAVE_JOBS in the environment
ifeq ($(origin JOBS),command line)
export STAVE_JOBS := $(JOBS)
else
export STAVE_JOBS ?= $(JOBS)
endif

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

# copy freshly built views over the committed ones, only when every view of every cell is built
VIEWS := build/rails/corners.toml build/lef/site.lef \
	$(foreach cell,$(CELLS),build/spice/$(cell).spice build/lef/$(cell).lef build/lib/typ/$(cell).lib \
		build/lib/slow/$(cell).lib build/verilog/$(cell).v)

views:
	@missing=$$(for file in $(VIEWS); do [ -f $$file ] || echo $$file; done); \
	if [ -n "$$missing" ]; then \
		echo "make views: $$(echo "$$missing" | wc -l) views are not built, so nothing was copied:" >&2; \
		echo "$$missing" | sed 's/^/  /' >&2; exit 1; fi
	cp build/rails/corners.toml signoff/corners.toml
	cp $(foreach cell,$(CELLS),build/spice/$(cell).spice) spice/
	cp build/lef/site.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	cp $(foreach cell,$(CELLS),build/lib/typ/$(cell).lib) lib/typ/
	cp $(foreach cell,$(CELLS),build/lib/slow/$(cell).lib) lib/slow/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/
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
