# Bias mirror and source array

.PHONY: gmid-tables bias-sim bias-crossings

# Regenerate the gm/ID tables from ngspice sweeps
gmid-tables:
	$(PYTHON) sizing/gmid.py

# Run the block bench at the three sign-off corners
bias-sim:
	for corner in tt slow fast; do \
	  signoff sim signoff/maitrim.toml bias --corner $$corner --out build/signoff/bias.$$corner || exit 1; \
	done

# Run the block bench at the corner crossings, outside CI
bias-crossings:
	signoff sim signoff/maitrim.toml bias --corner slow --at temp=105 --at vdd=3.0 --out build/signoff/bias.slow-hot
	signoff sim signoff/maitrim.toml bias --corner fast --at temp=-40 --at vdd=3.6 --out build/signoff/bias.fast-cold
	signoff sim signoff/maitrim.toml bias --corner slow --at vdd=3.6 --out build/signoff/bias.slow-contention
