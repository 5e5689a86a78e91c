# Dynamic benches in RTZ mode, outside CI

.PHONY: dynamic-rtz

# Run both codings in RTZ mode, one ngspice a bench
dynamic-rtz: $(VENV)/.installed
	signoff run dynamic/rtz.toml -j 2
