# ---------------------------------------------------------------------------
# Makefile: set-up, characterisation, tests and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3.11
VENV     := build/venv
PY       := $(VENV)/bin/python
JOBS     ?=
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export OMP_NUM_THREADS := 1

JOBFLAG  := $(if $(JOBS),-j $(JOBS),)

CELLS     := dfrtp_2 dlclkp_1 sdlclkp_4 edfxtp_1 dlxtn_1 sdfxtp_1
EXTRACTED := $(CELLS:%=build/extracted/sky130_fd_sc_hd__%.spice)

.PHONY: all setup extract sample library charlib study default-study test signoff clean

all: sample default-study

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# netlists from the kit's layouts, one cell at a time
extract: $(EXTRACTED)

build/extracted/%.spice: | setup
	$(PY) -m uvula extract $*

# lib/ copied to build/lib, then the CI sample characterised afresh into it
sample: setup extract
	$(PY) -m uvula $(JOBFLAG) sample

# every cell at every corner; lib/ takes the result
library: setup extract
	$(PY) -m uvula $(JOBFLAG) library
	rm -rf lib && mkdir -p lib && cp -r build/lib/* lib/

# the wire study: the embedded default (one layer, one width) into build/wires, the full one into reports/
default-study: setup
	$(PY) -m uvula $(JOBFLAG) study --default

study: setup
	$(PY) -m uvula $(JOBFLAG) study

# CharLib and PySpice pin an older liberty-parser than the project's, so they get a venv of their own
CHARLIB_VENV := build/charlib/venv
CHARLIB_NETLISTS := $(patsubst %,build/extracted/sky130_fd_sc_hd__%.spice,dfrtp_2 edfxtp_1 sdfxtp_1)

$(CHARLIB_VENV)/.installed:
	$(PYTHON) -m venv $(CHARLIB_VENV)
	$(CHARLIB_VENV)/bin/pip install --quiet --disable-pip-version-check charlib==1.0.0 PySpice==1.5
	touch $@

# run apart from CI; writes reports/charlib_tt.md
charlib: setup $(CHARLIB_VENV)/.installed $(CHARLIB_NETLISTS)
	$(PY) -m uvula $(JOBFLAG) charlib

test: setup extract
	$(PY) -m pytest -q --durations=20

signoff:
	signoff run signoff/uvula.toml

clean:
	rm -rf build
