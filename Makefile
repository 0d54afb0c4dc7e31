# ==============================================================================
# Makefile  build, extract and sign off the uvtau library
# ==============================================================================

PYTHON312 ?= $(HOME)/.pyenv/versions/3.12.1/bin/python
ifeq ($(wildcard $(PYTHON312)),)
PYTHON312 := /root/.pyenv/versions/3.12.1/bin/python
endif

VENV    := .venv
PYTHON  := $(VENV)/bin/python
CELLS   := DLYE_X1 ITAIL_PD DLYP4 RBIAS
BLOCKS  := RING24
GDS     := $(CELLS:%=build/gds/%.gds)
PEX     := $(CELLS:%=build/pex/%.spice)
BLOCK_PEX := $(BLOCKS:%=build/pex/%.spice)

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export UV_CACHE_DIR := $(CURDIR)/build/uv-cache
export UV_NATIVE_TLS := 1
export MPLCONFIGDIR := $(CURDIR)/build/mpl
export TMPDIR := /tmp

.PHONY: all venv gds lef pex spice lib verilog views datasheets block test pytest signoff review clean

all: gds pex spice lib block

# ---- environment -------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	test -x $(PYTHON) || $(PYTHON312) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir uv
	$(VENV)/bin/uv pip install --quiet --python $(PYTHON) -r requirements.txt
	$(VENV)/bin/uv pip install --quiet --python $(PYTHON) --no-deps ihp-gdsfactory==2.0.1
	touch $@

# ---- layout and abstracts ----------------------------------------------------

gds lef: build/.layout

LAYOUT_SOURCES := $(addprefix uvtau/,__init__.py build.py devices.py draw.py layers.py lef.py template.py) \
                  $(wildcard uvtau/cells/*.py)

# Blocks read their row cells back from GDS, so they build in a second run.
build/.layout: $(VENV)/.installed $(LAYOUT_SOURCES)
	$(PYTHON) -m uvtau.build $(CELLS)
	$(PYTHON) -m uvtau.build $(BLOCKS)
	touch $@

views: build/.layout build/.lib build/.spice
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/spice/*.spice spice/

# ---- extraction --------------------------------------------------------------

pex: $(PEX) $(BLOCK_PEX)

build/pex/%.spice: build/.layout cells/%.cdl uvtau/pex.py
	$(PYTHON) -m uvtau.pex $*

# ---- simulation netlists -----------------------------------------------------

spice: build/.spice

build/.spice: $(VENV)/.installed $(wildcard cells/*.cdl) uvtau/netlist.py uvtau/cells/__init__.py
	$(PYTHON) -m uvtau.netlist $(CELLS) $(BLOCKS)
	touch $@

# ---- characterisation --------------------------------------------------------

lib verilog: build/.lib

build/.lib: $(PEX) $(wildcard uvtau/characterize/*.py) signoff/uvtau.toml
	$(PYTHON) -m uvtau.characterize
	touch $@

datasheets:
	$(PYTHON) -m uvtau.characterize.datasheet

# ---- routed block ------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BLOCK_CELLS    := DLYE_X1 ITAIL_PD
BLOCK_LEF      := build/lef/uvtau_site.lef $(BLOCK_CELLS:%=build/lef/%.lef)
BLOCK_SOURCES  := block/uvblk.v block/uvblk.tcl block/uvblk_helpers.tcl block/uvblk_gds.py

block: build/block/uvblk.gds

build/block/uvblk.gds: build/.layout $(BLOCK_SOURCES)
	@mkdir -p build/block; rm -f $@; start=$$(date +%s); \
	if openroad -exit -no_init block/uvblk.tcl > build/block/openroad.log 2>&1; then \
	  $(KLAYOUT_PYTHON) block/uvblk_gds.py --def build/block/uvblk.def $(BLOCK_LEF:%=--lef %) \
	    $(BLOCK_CELLS:%=--cell build/gds/%.gds) --out $@; status=$$?; \
	else \
	  status=1; tail -n 20 build/block/openroad.log; \
	fi; \
	echo "time block: $$(( $$(date +%s) - start )) s"; exit $$status

# ---- tests and sign-off ------------------------------------------------------

test: pytest signoff

pytest: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "time pytest: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); signoff run signoff/uvtau.toml; status=$$?; \
	echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

review:
	bash benches/review/run.sh

clean:
	rm -rf build
