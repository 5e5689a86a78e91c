# Latch driver sizing tables

.PHONY: delay-tables

delay-tables:
	$(PYTHON) sizing/delay.py
