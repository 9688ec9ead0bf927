#!/bin/bash
# Sequencer bench on the RTL and on its synthesised netlist
set -euo pipefail

out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out/cells"

compile() {
  local log=$1
  shift
  if ! iverilog -g2012 "$@" 2> "$log"; then
    cat "$log" >&2
    exit 1
  fi
}

# We synthesise into the run's own folder, so that runs in parallel and fault runs on a patched
# copy never share build/seq.
SEQ_DIR=$out TMPDIR=/tmp TERM=${TERM:-dumb} yosys -q -l "$out/yosys.log" -c scripts/seq.tcl
python3 tools/strip_specify.py "$cells/sg13g2_stdcell.v" -o "$out/cells/sg13g2_stdcell.v" >&2

# The bench takes the RTL's waits, which the netlist no longer carries.
cat > "$out/waits.sv" <<'EOF'
module seq_waits;
  seq dut ();
  initial $display("-Pseq_tb.RefWait=%0d -Pseq_tb.MirWait=%0d -Pseq_tb.RegWait=%0d -Pseq_tb.StepWait=%0d -Pseq_tb.FiltHold=%0d",
                   dut.RefWait, dut.MirWait, dut.RegWait, dut.StepWait, dut.FiltHold);
endmodule
EOF
compile "$out/waits.compile.log" -o "$out/waits.vvp" -s seq_waits "$out/waits.sv" rtl/seq.sv
read -r -a waits < <(vvp -n "$out/waits.vvp")
echo "bench waits: ${waits[*]}" >&2

compile "$out/rtl.compile.log" -s seq_tb "${waits[@]}" -o "$out/rtl.vvp" benches/seq/seq_tb.sv rtl/seq.sv
compile "$out/netlist.compile.log" -s seq_tb "${waits[@]}" -o "$out/netlist.vvp" benches/seq/seq_tb.sv \
  "$out/cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$out/seq.v"

# both runs, then the sum
total=0
for model in rtl netlist; do
  if ! vvp -n "$out/$model.vvp" > "$out/$model.log"; then
    echo "$model: the simulation stopped, see $out/$model.log" >&2
    exit 1
  fi
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$model.log")
  if [ "$(printf '%s\n' "$count" | grep -c .)" != 1 ]; then
    echo "$model: no single failures line in $out/$model.log" >&2
    exit 1
  fi
  grep -E '^(FAIL|seq_tb:)' "$out/$model.log" | sed "s/^/$model: /" || true
  echo "$model: $count failed checks"
  total=$((total + count))
done

echo "failures = $total"
