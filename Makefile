# clibias: build, simulate and sign off
BENCH ?= main
CORNER ?= tt
TEMP ?=
CONFIG := signoff/clibias.toml
PYTHON ?= python3

SIM_AT := $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: all sim test pytest signoff plots model-fit sweep-rejection clean

all: seq pex

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk

sim: seq pex
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIM_AT)

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the verdict decides, the pending list is printed
signoff: seq pex
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config -j $$(nproc) || status=$$?; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

test: seq pytest signoff

# the plots in doc/img, from the typical corner
PLOT_RUNS := build/signoff/clibias.sim.vdd2+psrr/spec
WAKE_RUNS := build/signoff/clibias.sim.wake/spec/wake
plots: seq pex
	signoff sim $(CONFIG) vdd2 psrr --corner tt --samples 0
	signoff sim $(CONFIG) wake --corner tt --at code=4,24
	$(PYTHON) tools/plot_curves.py --vdd2 $(PLOT_RUNS)/vdd2/tt --psrr $(PLOT_RUNS)/psrr/tt \
	  --wake "2 mA=$(WAKE_RUNS)/tt_code_4.0" "12 mA=$(WAKE_RUNS)/tt_code_24.0"

model-fit sweep-rejection:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build spec
