# ----------------------------------------------------------------------
# area.mk  Device areas of the blocks
# ----------------------------------------------------------------------

.PHONY: area
area: build/area.txt
build/area.txt: scripts/device_area.py circuits/lumen_core.spice \
                circuits/lumen_comparator.spice circuits/lumen_bias.spice
	mkdir -p build
	$(PYTHON) scripts/device_area.py $(filter %.spice,$^) > $@
	cat $@
