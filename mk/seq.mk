# Sequencer: synthesis to sg13g2_stdcell and its gate-level model for d_cosim

SEQ_DIR     := build/seq
SEQ_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: seq
seq: $(SEQ_DIR)/seq.v $(SEQ_DIR)/seq.vvp

# abc hangs with a long TMPDIR or no TERM
$(SEQ_DIR)/seq.v: rtl/seq.sv scripts/seq.tcl
	@mkdir -p $(SEQ_DIR)
	SEQ_DIR=$(SEQ_DIR) TMPDIR=/tmp TERM=$${TERM:-dumb} yosys -q -l $(SEQ_DIR)/yosys.log -c scripts/seq.tcl

# gate-level model for d_cosim, on the kit's cell models
# Icarus parses specify blocks even under -gno-specify and prints a "sorry" for each ifnone
# edge path of the kit's models, so we compile a copy without them. The copy keeps the
# timing checks' delayed nets as plain links, which the flip-flops read.
SEQ_MODELS := $(SEQ_DIR)/cells/sg13g2_stdcell.v

$(SEQ_MODELS): $(SEQ_CELLS)/verilog/sg13g2_stdcell.v tools/strip_specify.py
	python3 tools/strip_specify.py $< -o $@

$(SEQ_DIR)/seq.vvp: $(SEQ_DIR)/seq.v $(SEQ_MODELS)
	iverilog -g2012 -s seq -o $@ $(SEQ_MODELS) $(SEQ_CELLS)/verilog/sg13g2_udp.v $<
