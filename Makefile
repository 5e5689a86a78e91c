# Maitrim build and test targets

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all test signoff clean

all:

include $(wildcard mk/*.mk)

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/maitrim.toml

clean:
	rm -rf build

# Main job: the whole DAC at typical
.PHONY: setup function
setup:
	$(PYTHON) -m pip install -q -e ".[test]"

function: all
	signoff sim signoff/maitrim.toml function --corner tt
	$(PYTHON) -m maitrim.plot function build/signoff/maitrim.sim.function/spec/function/tt doc/plots/function_tt.png
