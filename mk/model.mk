# ----------------------------------------------------------------------
# model.mk  Model transfer curve with array mismatch samples
# ----------------------------------------------------------------------

.PHONY: transfer
MODEL_RUN  := build/model
MODEL_JSON := $(MODEL_RUN)/spec/model/tt/model.json
DNL_RUN    := build/model_dnl

# ---- Model bench at tt -------------------------------------------------
# One run simulates the block benches and eight conversions at once, on
# eight cores. The run is judged by the parameters file that it writes.
$(MODEL_JSON): | all
	rm -rf $(MODEL_RUN)
	-$(SIGNOFF) sim -j 1 $(CONFIG) model --corner tt --out $(MODEL_RUN) \
	  > $(MODEL_RUN).log 2>&1
	@grep -E '^(model tt|row model_agreement)' $(MODEL_RUN).log
	test -s $@

# ---- Array mismatch at tt ----------------------------------------------
# Thirty samples of the extracted array, a minute on four cores. The log
# is removed when the summary is missing, so that the next make reruns it.
$(DNL_RUN).log: | all
	rm -rf $(DNL_RUN)
	-$(SIGNOFF) sim -j 4 $(CONFIG) dnl --corner tt --samples 30 --out $(DNL_RUN) \
	  > $@ 2>&1
	@grep -E '^(dnl tt mismatch|row dnl)' $@ || { rm -f $@; exit 1; }

# ---- Plot and figures --------------------------------------------------
# The figures go to a file first, because a pipe would hide a failure.
transfer: doc/transfer_curve.png
doc/transfer_curve.png: $(MODEL_JSON) $(DNL_RUN).log lumen/model.py lumen/transfer.py
	$(PYTHON) -m lumen.transfer $(MODEL_JSON) $(DNL_RUN)/spec/dnl --png $@ \
	  > $(MODEL_RUN)/transfer.txt
	@cat $(MODEL_RUN)/transfer.txt
