# Bias mirror and source array

.PHONY: gmid-tables width-table bias-sim

# Regenerate the gm/ID tables from ngspice sweeps
gmid-tables:
	$(PYTHON) sizing/gmid.py

# Regenerate the finger width table from an ngspice sweep
width-table:
	$(PYTHON) sizing/width.py

# Run the block bench at the three sign-off corners
bias-sim:
	for corner in tt slow fast; do \
	  signoff sim signoff/maitrim.toml bias --corner $$corner --out build/signoff/bias.$$corner || exit 1; \
	done
