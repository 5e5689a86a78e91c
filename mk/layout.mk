# Cell array layout

.PHONY: layout

all: layout

# Draw the cell array with gdstk and the kit's PCells
layout: setup
	$(PYTHON) layout/cell_array.py
