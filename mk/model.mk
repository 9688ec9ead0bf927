# Verilog-A model: the model bench at the typical corner, its fit and comparison kept in build/model

MODEL_DIR := build/model
MODEL_RUN := $(MODEL_DIR)/run/spec/model/tt

.PHONY: model-fit

model-fit: pex
	rm -rf $(MODEL_DIR)
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_DIR)/run
	cp $(MODEL_RUN)/fit.json $(MODEL_RUN)/clibias_fit.spice $(MODEL_RUN)/comparison.csv $(MODEL_DIR)/
	@echo "fit in $(MODEL_DIR)/fit.json, model card in $(MODEL_DIR)/clibias_fit.spice, comparison in $(MODEL_DIR)/comparison.csv"

# DAC linearity from the fitted bit weights at the three corners; outside CI
LINEARITY_DIR := build/dac-linearity
LINEARITY_RUN ?= make dac-linearity on $(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")

.PHONY: dac-linearity
dac-linearity: pex
	rm -rf $(LINEARITY_DIR)
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --out $(LINEARITY_DIR)
	$(PYTHON) tools/dac_linearity.py $(foreach corner,tt ss_cold ff_hot,\
	  $(corner)=$(LINEARITY_DIR)/spec/model/$(corner)/fit.json) \
	  --run "$(LINEARITY_RUN)" -o $(LINEARITY_DIR)/table.md
