SHELL := /bin/bash
PYTHON ?= python3.11
VENV := .venv
STAVE := $(VENV)/bin/stave
CELLS := boost_buf boost_pp slice_tap
CORNERS := typ,slow
JOBS ?= 2

export PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp
export STAVE_JOBS ?= $(JOBS)

.PHONY: setup rails cells char views signoff pytest test static-fmax clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

rails: setup
	time $(STAVE) rails --corners $(CORNERS) --out build/rails/corners.toml

cells: setup
	time for cell in $(CELLS); do $(STAVE) cell $$cell || exit 1; done

char: setup
	time for cell in $(CELLS); do $(STAVE) char $$cell --corners $(CORNERS) || exit 1; done

# copy freshly built views over the committed ones
views:
	cp build/rails/corners.toml signoff/corners.toml
	cp build/spice/*.spice spice/
	cp build/lef/*.lef lef/
	cp build/lib/typ/*.lib lib/typ/
	cp build/lib/slow/*.lib lib/slow/
	cp build/verilog/*.v verilog/

signoff:
	time signoff run signoff/stave.toml

pytest: setup
	time $(VENV)/bin/python -m pytest -q

test: setup rails cells char pytest static-fmax signoff

static-fmax:
	$(MAKE) -C benches/static OUT=$(CURDIR)/build/static

clean:
	rm -rf build
