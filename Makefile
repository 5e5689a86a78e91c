# Maitrim build and test targets

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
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
