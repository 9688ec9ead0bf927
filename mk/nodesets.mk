# Nodesets for the core benches: operating points at the three corners and at the crossings that
# the project's rows run (-20 and 85 C with Vdd2 at either end; each run's second pass writes
# the points at Vdd2 2.2 V, where the vdd2 bench starts),
# written into benches/lib/nodesets.spice, and the servo bench's own points into
# benches/lib/nodesets_servo.spice. The servo bench runs twice: its first pass starts cold and can
# fail at a trim setting, and the second starts every point from the first pass's table. Outside CI; run it again after a change in the core, or its
# benches fall back to gmin stepping and slow down.

NODESETS_DIR := build/nodesets
NODESETS_RUN ?= make nodesets on $(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")

.PHONY: nodesets
nodesets: pex
	rm -rf $(NODESETS_DIR)
	signoff sim benches/nodesets.toml nodesets --corner tt,ss_cold,ff_hot --samples 0 \
	  --out $(NODESETS_DIR)/corners
	signoff sim benches/nodesets.toml nodesets --corner tt --samples 0 \
	  --at temp=-20,85 --at vdd2=2.7 --out $(NODESETS_DIR)/cross_tt
	signoff sim benches/nodesets.toml nodesets --corner ss_cold --samples 0 \
	  --at temp=85 --at vdd2=2.7 --out $(NODESETS_DIR)/cross_ss_hot
	signoff sim benches/nodesets.toml nodesets --corner ss_cold --samples 0 \
	  --at temp=-20 --at vdd2=2.7 --at ns_start=0 --out $(NODESETS_DIR)/cross_ss_cold
	signoff sim benches/nodesets.toml nodesets --corner ff_hot --samples 0 \
	  --at temp=-20 --at vdd2=2.7 --out $(NODESETS_DIR)/cross_ff
	$(PYTHON) tools/nodesets.py $(NODESETS_DIR)/*/spec/nodesets/*/ \
	  --run "$(NODESETS_RUN)" -o benches/lib/nodesets.spice
	echo "* No servo points yet; make nodesets writes them." > benches/lib/nodesets_servo.spice
	for pass in 1 2; do \
	  signoff sim benches/nodesets.toml servo_balance --corner tt,ss_cold,ff_hot --samples 0 \
	    --at write_ops=1 --out $(NODESETS_DIR)/servo$$pass; \
	  $(PYTHON) tools/nodesets.py $(NODESETS_DIR)/servo$$pass/spec/servo_balance/*/ \
	    --run "$(NODESETS_RUN), pass $$pass" -o benches/lib/nodesets_servo.spice || exit 1; \
	done
