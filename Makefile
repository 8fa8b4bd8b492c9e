# ==============================================================================
# Makefile  Build, test and sign-off of the Avrel library
# ==============================================================================

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

PYTHON312      ?= python3.12
VENV            = .venv
PY              = $(VENV)/bin/python
UV              = $(VENV)/bin/uv
UV_VERSION      = 0.13.15
IHP_GDSFACTORY  = ihp-gdsfactory==2.0.1

# ngspice finds the kit's models only through PDK, and the machine's default
# PDK is another kit.
export PDK := ihp-sg13g2

# The set-up compiles the packages' bytecode into the venv, which saves about
# 20 s on every import of gdsfactory and ihp-gdsfactory. No bytecode is
# written later, and the pytest cache and matplotlib's font cache (which
# gdsfactory's import builds) go under build/, so that the targets CI calls
# write nothing into the source folders or HOME.
export PYTHONDONTWRITEBYTECODE := 1
export MPLCONFIGDIR            := $(CURDIR)/build/matplotlib
PYTEST_CACHE = build/pytest_cache

# gdsfactory makes a scratch folder under TMPDIR when it is imported, so the
# steps that import it get TMPDIR under build/
SCRATCH    = $(CURDIR)/build/tmp
IN_SCRATCH = mkdir -p $(SCRATCH) && TMPDIR=$(SCRATCH)

# pyenv's python3.12 shim runs only while a 3.12 version is selected
PYENV_312 = $(shell pyenv versions --bare 2>/dev/null | grep -E '^3\.12(\.[0-9]+)?$$' | tail -n 1)

.DEFAULT_GOAL := all
.NOTPARALLEL:
.PHONY: all setup gds lef extract lib verilog block signoff test views lsup-compare c2-study hardening-study clean

# ------------------------------------------------------------------------------
# Pipeline
# ------------------------------------------------------------------------------

all: setup gds lef lib verilog kit-compare block signoff

setup: $(PY)

$(PY):
	@command -v $(PYTHON312) >/dev/null 2>&1 || \
	  { echo "setup: $(PYTHON312) not found; set PYTHON312 to a Python 3.12 interpreter" >&2; exit 1; }
	@export PYENV_VERSION="$${PYENV_VERSION:-$(PYENV_312)}"; \
	  $(PYTHON312) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 12))' 2>/dev/null || \
	  { echo "setup: $(PYTHON312) does not run Python 3.12 (with pyenv, install 3.12 or set PYENV_VERSION)" >&2; exit 1; }; \
	  echo "$(PYTHON312) -m venv $(VENV)"; \
	  $(PYTHON312) -m venv $(VENV)
	$(PY) -m pip install --quiet uv==$(UV_VERSION) \
	  && $(UV) pip install --python $(PY) --compile-bytecode -r requirements.txt \
	  && $(UV) pip install --python $(PY) --compile-bytecode --no-deps $(IHP_GDSFACTORY) \
	  || { rm -rf $(VENV); exit 1; }

gds: $(PY)
	$(IN_SCRATCH) $(PY) -m avrel.build

lef: gds
	$(PY) -m avrel.lef

# The characteriser simulates the very netlists that signoff's checks
# simulate, so they come from signoff extract.
extract: lef
	signoff extract signoff/avrel.toml --out build/extract

lib: extract
	$(PY) -m avrel.characterise

verilog: lib
	$(PY) -m avrel.characterise.verilog

# kit-compare extracts and characterises the kit's sg13g2_inv_1 and
# sg13g2_buf_2 as the library's cells are, writes the study into
# build/kit_compare/, and fails where a figure lies more than 1 % from the
# committed doc/kit_compare.rst.
.PHONY: kit-compare
kit-compare: extract lib
	$(PY) benches/kit_compare.py

block: lef lib
	mkdir -p build/block
	openroad -no_init -no_splash -exit -log build/block/openroad.log block/flow.tcl
	$(PY) block/stream.py

signoff:
	signoff run signoff/avrel.toml

# The tests simulate the extracted netlists that the reported figures come
# from, so they need extract. pytest-xdist runs one worker on each core that
# this process may use, and keeps each xdist_group of tests, which share one
# costly fixture, on one worker.
test: extract
	$(IN_SCRATCH) $(PY) -m pytest -q -n $$(nproc) --dist loadgroup -o cache_dir=$(PYTEST_CACHE) tests

# ------------------------------------------------------------------------------
# Developer targets
# ------------------------------------------------------------------------------

# views copies the built abstracts, Liberty and Verilog models and the kit
# study into the committed folders, so neither all, test nor CI may call it.
# The study is written without its comparison with the committed document,
# which it replaces.
views: lef lib verilog
	cp build/lef/avr_*.lef lef/
	mkdir -p lib
	cp build/lib/avrel_*.lib lib/
	cp build/verilog/avr_*.v verilog/
	$(PY) benches/kit_compare.py --write-only
	cp build/kit_compare/kit_compare.rst doc/kit_compare.rst
	cp build/kit_compare/kit_compare.png doc/kit_compare.png

# lsup-compare runs the PSLC against DCVS sweep on the extracted netlists and
# writes doc/lsup_compare.rst with its plots, so neither all, test nor CI may
# call it.
lsup-compare: extract
	$(IN_SCRATCH) $(PY) benches/lsup_compare.py

# c2-study runs the topology study of avr_c2_x1 on its schematic beside the
# plain C-element and writes doc/c2_study.rst with its plot, so neither all,
# test nor CI may call it.
c2-study: $(PY)
	$(IN_SCRATCH) $(PY) benches/c2_study.py

# hardening-study runs the critical-charge searches on the extracted
# avr_c2_x1 and the plain C-element and writes section 7 of
# doc/hardening.rst with its plot, so neither all, test nor CI may call it.
hardening-study: extract
	$(IN_SCRATCH) $(PY) benches/hardening_study.py

clean:
	rm -rf build
