# Each block's shortest bench at the crossings of the sign-off corners, outside CI

CROSS_CONFIG := benches/crossings.toml
CROSS_DIR    := build/crossings
CROSS_JOBS   ?= 3
CROSS_RUN    ?= make crossings on $(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")
PYTHON       ?= python3

CROSS_VDD1 := 2.375 2.625
CROSS_VDD2 := 2.2 2.7

# conditions as folder names CORNER_TEMPC_VDD1V_VDD2V; the locked pairs only at their other temperature
CROSS_PLACES := ss_bcs_-20C ss_bcs_85C ff_wcs_-20C ff_wcs_85C ss_wcs_85C ff_bcs_-20C

cross_vdd1 = $(foreach vdd1,$(CROSS_VDD1),$(1)_$(vdd1)V)
cross_supplies = $(foreach part,$(call cross_vdd1,$(1)),$(foreach vdd2,$(CROSS_VDD2),$(part)_$(vdd2)V))

CROSS_CONDITIONS := $(foreach place,$(CROSS_PLACES),$(call cross_supplies,$(place)))

# The vdd2 bench sweeps Vdd2 over its range itself, so it runs once for both ends.
CROSS_SWEPT := $(foreach place,$(CROSS_PLACES),$(call cross_vdd1,$(place)))

# the later benches only once the project's configuration has them
CROSS_PROJECT_BENCHES := $(shell $(PYTHON) -c 'import tomllib; \
  print(" ".join(b["name"] for b in tomllib.load(open("signoff/clibias.toml", "rb")).get("bench", [])))')
CROSS_BENCHES := start dac loop psrr offset pd \
  $(filter stray codestep wake servo_cmp trims servo_balance,$(CROSS_PROJECT_BENCHES))

CROSS_RUNS := $(foreach bench,$(CROSS_BENCHES),$(foreach condition,$(CROSS_CONDITIONS),\
  $(CROSS_DIR)/$(bench)/$(condition)/rc)) \
  $(foreach condition,$(CROSS_SWEPT),$(CROSS_DIR)/vdd2/$(condition)/rc)

CROSS_INPUTS := $(CROSS_CONFIG) $(wildcard ip/*.spice benches/*.sp benches/lib/*.spice) \
  build/seq/seq.vvp build/extracted/dac_array_merged.spice

cross_word = $(word $(1),$(subst _, ,$(notdir $(2))))

.PHONY: crossings crossings-runs

# A sub-make holds the simulations to CROSS_JOBS whatever -j the caller gave.
crossings: build/seq/seq.vvp build/extracted/dac_array_merged.spice
	$(MAKE) -f mk/crossings.mk -j $(CROSS_JOBS) crossings-runs
	$(PYTHON) tools/cross_table.py $(dir $(CROSS_RUNS)) --config $(CROSS_CONFIG) \
	  --limits signoff/clibias.toml --run "$(CROSS_RUN)" -o $(CROSS_DIR)/table.md
	@echo "table in $(CROSS_DIR)/table.md"

crossings-runs: $(CROSS_RUNS)

# A failed run keeps its rc, so the table shows it. Remove its folder to run it again.
$(CROSS_DIR)/%/rc: $(CROSS_INPUTS)
	@mkdir -p $(@D)
	signoff sim $(CROSS_CONFIG) $(firstword $(subst /, ,$*)) --samples 0 -j 1 \
	  --corner $(call cross_word,1,$*)_$(call cross_word,2,$*) \
	  --at temp=$(patsubst %C,%,$(call cross_word,3,$*)) \
	  --at vdd=$(patsubst %V,%,$(call cross_word,4,$*)) \
	  $(if $(call cross_word,5,$*),--at vdd2=$(patsubst %V,%,$(call cross_word,5,$*))) \
	  --out $(@D) > $(@D).log 2>&1; echo $$? > $@; times >> $(@D).log
