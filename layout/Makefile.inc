# ------------------------------------------------------------------------------
# Makefile.inc        comparator layout and its picture
# ------------------------------------------------------------------------------

# Python with the klayout module
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

layout: build/layout/comparator.gds

build/layout/comparator.gds: layout/comparator.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/comparator.py $@

layout-plot: doc/comparator_layout.png

doc/comparator_layout.png: layout/plot.py build/layout/comparator.gds
	$(PYTHON_EXE) layout/plot.py build/layout/comparator.gds $@
