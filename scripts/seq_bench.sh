#!/usr/bin/env bash
# The sequencer's self-checking bench and reset test in Icarus (rtl/tb/seq_tb.sv), behind the
# kit clock gate's Verilog model. Run by signoff as the command bench seq_bench (in
# $SIGNOFF_DIR), or by hand from the project root. Prints the bench's lines, ending with
# "failures = N"; exits non-zero when the bench does not compile or does not finish.
set -euo pipefail
out=${SIGNOFF_DIR:-build/seq_bench}
mkdir -p "$out"
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  [ -f "$f" ] || { echo "seq_bench: missing $f" >&2; exit 2; }
done
# SYNTHESIS: the design's simulation-only initial state is left out, so the only state is the
# one that en gives it, and an unknown output shows.
iverilog -g2012 -DSYNTHESIS -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/seq_tb.vvp" \
  rtl/tb/seq_tb.sv rtl/seq.sv "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" 2> "$out/iverilog.log" \
  || { cat "$out/iverilog.log" >&2; exit 2; }
vvp -n "$out/seq_tb.vvp" > "$out/seq_tb.log"
cat "$out/seq_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$out/seq_tb.log" || { echo "seq_bench: the bench did not finish" >&2; exit 2; }
