#!/usr/bin/env bash
# The sequencer (rtl/seq.sv) through the stock OpenROAD flow in $FLOW_HOME on sky130hd
# (flow/config.mk, flow/seq.sdc), to a routed 6_final.odb; then the routed result read back
# (flow/seq_figures.tcl) for five figures, each printed once as `name = number`:
#   violations            the router's violations at the end of detailed routing, plus the
#                         router's DRC and the antenna check run again on 6_final.odb, plus
#                         the kit's KLayout DRC deck (sky130A_mr.drc: front end, back end and
#                         grid) on 6_final.gds
#   setup_slack_slow_ns   hold_slack_slow_ns   sky130_fd_sc_hd__ss_n40C_1v60 alone, max RC
#   setup_slack_fast_ns   hold_slack_fast_ns   sky130_fd_sc_hd__ff_n40C_1v95 alone, min RC
# Slacks in ns with a 5 % derate (early 0.95, late 1.05) and propagated clocks, on
# parasitics that OpenRCX extracts from the routed wires with the kit's *.calibre rules.
# Run by signoff as the command bench seq_flow (in $SIGNOFF_DIR), or by hand from the project
# root (in build/seq_flow). The flow's own files stay in that folder; nothing is copied into
# the repository. Exits non-zero when the flow fails, a report is missing or a figure can't
# be read.
set -euo pipefail
[ -f rtl/seq.sv ] && [ -f flow/config.mk ] || { echo "seq_flow: run from the project root" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
root=$PWD
out=$(mkdir -p "${SIGNOFF_DIR:-build/seq_flow}" && cd "${SIGNOFF_DIR:-build/seq_flow}" && pwd)
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"
fail() { echo "seq_flow: $*" >&2; exit 1; }

# The flow. TMPDIR=/tmp: Yosys's abc hangs under a long TMPDIR.
start=$(date +%s)
if ! TMPDIR=/tmp make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$(nproc)" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow failed (log: $out/flow.log)"
fi
echo "seq_flow: flow took $(( $(date +%s) - start )) s" >&2
res=$work/results/sky130hd/seq/base
logs=$work/logs/sky130hd/seq/base
for f in "$res/6_final.odb" "$res/6_final.gds" "$logs/5_2_route.json"; do
  [ -s "$f" ] || fail "missing $f"
done

# Violations the router left at the end of detailed routing (its own metric).
route_drc=$(python3 -c 'import json,sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no detailed-route violation count in $logs/5_2_route.json"

# The kit's DRC deck on the final GDS, on one thread; each item of its report is a violation.
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || fail "missing $deck"
klayout -b -rd input="$res/6_final.gds" -rd report="$out/kit_drc.lyrdb" -rd feol=true -rd beol=true \
  -rd offgrid=true -rd thr=1 -r "$deck" > "$out/kit_drc.log" 2>&1 || fail "KLayout DRC failed (log: $out/kit_drc.log)"
for s in "FEOL section" "BEOL section" "OFFGRID-ANGLES section"; do
  grep -q "^$s" "$out/kit_drc.log" || fail "KLayout DRC did not run its $s (log: $out/kit_drc.log)"
done
kit_drc=$(python3 -c 'import sys, xml.etree.ElementTree as E; print(len(E.parse(sys.argv[1]).getroot().findall("items/item")))' \
  "$out/kit_drc.lyrdb") || fail "unreadable KLayout DRC report $out/kit_drc.lyrdb"

# One fresh openroad session for each reading of 6_final.odb; each prints its figures.
read_final() {  # log name, then VAR=value settings for flow/seq_figures.tcl
  local log=$out/$1.log; shift
  env SEQ_ODB="$res/6_final.odb" SEQ_SDC="$root/flow/seq.sdc" SEQ_OUT="$out" "$@" \
    openroad -no_init -no_splash -threads 1 -exit "$root/flow/seq_figures.tcl" > "$log" 2>&1 \
    || { tail -n 20 "$log" >&2; fail "reading 6_final.odb failed (log: $log)"; }
  cat "$log"
}
kit=$PDK_ROOT/sky130A
figures=$(
  read_final final_drc SEQ_STEP=drc
  read_final sta_slow SEQ_STEP=timing SEQ_CORNER=slow \
    SEQ_LIB="$kit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" \
    SEQ_RCX="$kit/libs.tech/openlane/rules.openrcx.sky130A.max.calibre"
  read_final sta_fast SEQ_STEP=timing SEQ_CORNER=fast \
    SEQ_LIB="$kit/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib" \
    SEQ_RCX="$kit/libs.tech/openlane/rules.openrcx.sky130A.min.calibre"
) || exit 1

# A warning in a timing session is a constraint or a parasitic that was not applied.
for c in slow fast; do
  ! grep -q '^\[WARNING' "$out/sta_$c.log" || { grep '^\[WARNING' "$out/sta_$c.log" >&2; fail "warnings in $out/sta_$c.log"; }
done

# Each figure must appear exactly once, as a number.
pick() {
  local v
  v=$(grep -E "^$1 = -?[0-9]+(\.[0-9]+)?$" <<< "$figures" | sed 's/.* = //') || true
  [ "$(wc -w <<< "$v")" -eq 1 ] || fail "figure $1 not read exactly once"
  echo "$v"
}
drc=$(pick drc_markers)
ant=$(pick antenna_nets)
echo "violations = $(( route_drc + drc + ant + kit_drc ))"
for f in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
  v=$(pick "$f")
  echo "$f = $v"
done
echo "seq_flow: route $route_drc, router DRC $drc, antenna $ant, KLayout DRC $kit_drc; took $(( $(date +%s) - start )) s" >&2
