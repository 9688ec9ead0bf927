# Nodesets for the core benches: operating points at the three corners and at the stray
# bench's 85 C, Vdd2 2.7 V condition at ss, written into benches/lib/nodesets.spice. Outside CI; run it
# again after a change in the core, or its benches fall back to gmin stepping and slow down.

NODESETS_DIR := build/nodesets
NODESETS_RUN ?= make nodesets on $(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")

.PHONY: nodesets
nodesets: pex
	rm -rf $(NODESETS_DIR)
	signoff sim benches/nodesets.toml nodesets --corner tt,ss_cold,ff_hot --samples 0 \
	  --out $(NODESETS_DIR)/corners
	signoff sim benches/nodesets.toml nodesets --corner ss_cold --samples 0 \
	  --at temp=85 --at vdd2=2.7 --out $(NODESETS_DIR)/stray
	$(PYTHON) tools/nodesets.py $(NODESETS_DIR)/*/spec/nodesets/*/ \
	  --run "$(NODESETS_RUN)" -o benches/lib/nodesets.spice
