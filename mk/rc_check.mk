# Cell array AVSS return check

.PHONY: rc-check

# Compare code 1023 on the RC and the capacitance-only array at tt, slow and fast
rc-check: layout
	$(PYTHON) benches/rc_check.py
