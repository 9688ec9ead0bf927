# clibias: build, simulate and sign off
BENCH ?= main
CORNER ?= tt
TEMP ?=
CONFIG := signoff/clibias.toml
PYTHON ?= python3

SIM_AT := $(if $(TEMP),--at temp=$(TEMP),)

.PHONY: all sim test pytest signoff plots sweep-rejection sim-cells servo-lasers clean

all: seq pex

include mk/seq.mk
include mk/flow.mk
include mk/model.mk
include mk/layout.mk
include mk/crossings.mk
include mk/nodesets.mk

sim: seq pex
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIM_AT)

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; the verdict decides, the pending list is printed.
# The small configurations run on one core each beside clibias, and their logs follow its own.
signoff: seq pex
	@status=0; others=""; mkdir -p build/signoff; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|$(CONFIG)) continue ;; esac; \
	  others="$$others $$config"; log=build/signoff/$$(basename $$config .toml).log; \
	  ( signoff run $$config -j 1 > $$log 2>&1; echo $$? > $$log.rc ) & \
	done; \
	signoff run $(CONFIG) -j $$(nproc) || status=$$?; \
	wait; \
	for config in $$others; do \
	  log=build/signoff/$$(basename $$config .toml).log; cat $$log; \
	  rc=$$(cat $$log.rc 2>/dev/null || echo 1); [ "$$rc" = 0 ] || status=$$rc; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

test: seq pytest signoff

# servo_balance with all four spread lasers at both knees, outside CI; the datasheet records it
servo-lasers: seq pex
	signoff sim $(CONFIG) servo_balance --corner tt,ss_cold,ff_hot --samples 0 --at lasers=1 \
	  --out build/servo-lasers

# the plots in doc/img: Vdd2 at the three corners, the rest at the typical corner
WAKE_RUNS := build/signoff/clibias.sim.wake/spec/wake
MODEL_RUNS := build/signoff/clibias.sim.model/spec/model
plots: seq pex
	signoff sim $(CONFIG) vdd2 --corner tt,ss_cold,ff_hot --samples 0
	signoff sim $(CONFIG) psrr --corner tt
	signoff sim $(CONFIG) wake --corner tt --at code=4,24
	signoff sim $(CONFIG) model --corner tt
	$(PYTHON) tools/plot_curves.py \
	  --vdd2 $(foreach corner,tt ss_cold ff_hot,$(corner)=build/signoff/clibias.sim.vdd2/spec/vdd2/$(corner)) \
	  --psrr build/signoff/clibias.sim.psrr/spec/psrr/tt \
	  --wake "2 mA=$(WAKE_RUNS)/tt_code_4.0" "12 mA=$(WAKE_RUNS)/tt_code_24.0" \
	  --model $(MODEL_RUNS)/tt/comparison.csv

# whole circuit with the sequencer as transistor-level cells, woken once at tt; outside CI
sim-cells: seq pex flow
	signoff sim benches/cells.toml wake_cells --corner tt --at code=24 --out build/sim-cells

# rejection at every code and both knees, at the three corners; outside CI
SWEEP_DIR := build/sweep-rejection
SWEEP_RUN ?= make sweep-rejection on $(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")
sweep-rejection: seq pex
	signoff sim $(CONFIG) psrr --corner tt,ss_cold,ff_hot --samples 0 --at cstep=1 --out $(SWEEP_DIR)
	cd $(SWEEP_DIR)/spec/psrr && $(PYTHON) $(CURDIR)/tools/sweep_table.py \
	  tt=tt_cstep_1.0/run.log ss_cold=ss_cold_cstep_1.0/run.log ff_hot=ff_hot_cstep_1.0/run.log \
	  --run "$(SWEEP_RUN)" -o ../../table.md

clean:
	rm -rf build spec
