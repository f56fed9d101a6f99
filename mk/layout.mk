# ----------------------------------------------------------------------
# layout.mk  Core layout and its picture
# ----------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout picture
all: layout
layout: build/layout/lumen_core.gds

# ---- GDS ------------------------------------------------------------------
build/layout/lumen_core.gds: layout/lumen_core.py circuits/gen_core.py build/.deps
	$(PYTHON) layout/lumen_core.py

# ---- Picture for the documents ---------------------------------------------
picture: doc/lumen_core_layout.png
doc/lumen_core_layout.png: build/layout/lumen_core.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@
