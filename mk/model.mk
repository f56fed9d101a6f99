# ----------------------------------------------------------------------
# model.mk  Model transfer curve from one model bench run
# ----------------------------------------------------------------------

.PHONY: transfer
MODEL_RUN  := build/model
MODEL_JSON := $(MODEL_RUN)/spec/model/tt/model.json

# ---- Model bench at tt -------------------------------------------------
# One run simulates the block benches and eight conversions at once, on
# eight cores. The run is judged by the parameters file that it writes.
$(MODEL_JSON): | all
	rm -rf $(MODEL_RUN)
	-$(SIGNOFF) sim -j 1 $(CONFIG) model --corner tt --out $(MODEL_RUN) \
	  > $(MODEL_RUN).log 2>&1
	@grep -E '^(model tt|row model_agreement)' $(MODEL_RUN).log
	test -s $@

# ---- Plot and figures --------------------------------------------------
transfer: doc/transfer_curve.png
doc/transfer_curve.png: $(MODEL_JSON) lumen/model.py lumen/transfer.py
	$(PYTHON) -m lumen.transfer $(MODEL_JSON) --png $@ | tee $(MODEL_RUN)/transfer.txt
