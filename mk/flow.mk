# RTC encoder through OpenROAD-flow-scripts

.PHONY: flow flow-bench

# Routed layout of the encoder in build/flow, run afresh
flow:
	$(PYTHON) flow/run.py flow

# Slack and violations of the routed layout, from a fresh run
flow-bench:
	$(PYTHON) flow/run.py bench
