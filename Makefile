# Maitrim build and test targets

VENV := build/venv
BASE_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
PYTHON ?= $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all test signoff clean setup function plots

all: setup

include $(wildcard mk/*.mk)

# Python environment, made on first use
# A venv keeps the project's packages away from a system Python that refuses pip (PEP 668).
setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/maitrim.toml

clean:
	rm -rf build

# Main job: the whole DAC at typical
function: $(VENV)/.installed all
	signoff sim signoff/maitrim.toml function --corner tt
	$(PYTHON) -m maitrim.plot function build/signoff/maitrim.sim.function/spec/function/tt doc/plots/function_tt.png

# Datasheet plots from the last signoff run of the DAC
PLOT_RUN ?= build/signoff/maitrim

plots: $(VENV)/.installed
	$(PYTHON) -m maitrim.plot all $(PLOT_RUN) doc/plots
