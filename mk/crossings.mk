# Corner crossings

.PHONY: crossings

CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_BENCHES := driver bias trim step
CROSSINGS_CASES := slow_hot fast_cold fast_hot_low sf fs contention rppd_wcs rppd_bcs

# Run each bench at each case, one ngspice at a time
# A run that fails or misses a limit must not stop the others, so the loop goes on and the table judges every log.
crossings: $(VENV)/.installed
	mkdir -p $(CROSSINGS_OUT)
	for bench in $(CROSSINGS_BENCHES); do \
	  for case in $(CROSSINGS_CASES); do \
	    echo "crossings: $$bench at $$case"; \
	    signoff sim $(CROSSINGS_CONFIG) $$bench --corner $$case -j 1 --out $(CROSSINGS_OUT)/$$bench.$$case 2>&1 \
	      | tee $(CROSSINGS_OUT)/$$bench.$$case.log; \
	  done; \
	done

# Tabulate every figure against its limit
	$(PYTHON) crossings/table.py $(CROSSINGS_CONFIG) $(CROSSINGS_OUT)
