# ----------------------------------------------------------------------
# checks.mk  Long runs outside CI, recorded in doc/records.rst
# ----------------------------------------------------------------------

.PHONY: accuracy edges
TIGHT := build/accuracy/lumen.toml

# ---- Simulator accuracy ---------------------------------------------------
# Same benches with gmin and abstol 100 times smaller. The figures must not
# move.
$(TIGHT): $(CONFIG)
	mkdir -p build/accuracy
	sed -e 's/gmin=1e-15/gmin=1e-17/' -e 's/abstol=1e-16/abstol=1e-18/' $< > $@
	grep -q 'gmin=1e-17 abstol=1e-18' $@

accuracy: all $(TIGHT)
	for config in $(CONFIG) $(TIGHT); do \
	  echo "== $$config"; \
	  $(SIGNOFF) sim $$config leakage --corner tt || exit 1; \
	  $(SIGNOFF) sim $$config dnl --corner tt --samples 0 || exit 1; \
	  $(SIGNOFF) sim $$config convert --corner tt --at iph=4.8e-10 || exit 1; \
	done 2>&1 | tee build/accuracy/summary.log | grep -E '^(==|leakage|dnl|convert)'

# ---- Rounding edge at 16 pA -----------------------------------------------
edges: all
	mkdir -p build/edges
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --at iph=1.59e-11,1.61e-11 2>&1 \
	  | tee build/edges/summary.log | grep -E '^convert'
