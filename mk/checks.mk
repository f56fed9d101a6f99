# ----------------------------------------------------------------------
# checks.mk  Long runs outside CI, recorded in doc/records.rst
# ----------------------------------------------------------------------

.PHONY: accuracy edges
TIGHT   := build/accuracy/lumen.toml
SUMMARY := grep -hE '^(leakage|dnl|convert) tt'

# ---- Simulator accuracy ---------------------------------------------------
# Same benches with gmin and abstol 100 times smaller. The figures must not
# move. Run with make -j2 to take both settings at once. signoff sim exits
# non-zero when --at puts a point outside a row, so each run is checked by
# the line of figures that it must print.
$(TIGHT): $(CONFIG)
	mkdir -p build/accuracy
	sed -e 's/gmin=1e-15/gmin=1e-17/' -e 's/abstol=1e-16/abstol=1e-18/' $< > $@
	grep -q 'gmin=1e-17 abstol=1e-18' $@

build/accuracy/%.log: all $(TIGHT)
	config=$(if $(filter tight,$*),$(TIGHT),$(CONFIG)); \
	for bench in leakage "dnl --samples 0" "convert --at iph=4.8e-10"; do \
	  $(SIGNOFF) sim $$config $$bench --corner tt --out build/accuracy/$*/$${bench%% *}; \
	done > $@.part 2>&1; \
	test $$($(SUMMARY) $@.part | grep -c =) -eq 3 && mv $@.part $@

accuracy: build/accuracy/default.log build/accuracy/tight.log
	@for setting in default tight; do echo "== $$setting"; $(SUMMARY) build/accuracy/$$setting.log; done

# ---- Rounding edge at 16 pA -----------------------------------------------
edges: all
	mkdir -p build/edges
	-$(SIGNOFF) sim $(CONFIG) convert --corner tt --at iph=1.59e-11,1.61e-11 \
	  --out build/edges/convert > build/edges/summary.log 2>&1
	test $$(grep -c '^convert tt.*code=' build/edges/summary.log) -eq 2
	@grep -E '^convert tt' build/edges/summary.log
