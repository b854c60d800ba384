#!/usr/bin/env bash
# Recorded run outside CI: each block's shortest bench at the crossings of the specification's
# ranges that the sign-off corners do not hold, and the whole receiver once at slow and hot: rx, and
# step_recovery (the light steps, whose binding case is the dark at slow and hot).
# Writes doc/crossings.md (generated; do not edit by hand) from what each run printed, failures
# included, and at its end the list of the misses.
# - fast and hot at the low supply (ff, 85 C, 1.62 V) and slow and cold at the high supply (ss,
#   -40 C, 1.98 V): the sign-off corners at the other supply (--at vdd, vddd);
# - slow and hot (ss, 85 C, 1.62 V: least bandwidth and gm), and passives against transistors (ss
#   with res and cap low at -40 C, 1.62 V; ff with res and cap high at 85 C, 1.98 V): corners
#   that scripts/crossings.toml adds to the project's configuration (outside signoff/, which CI
#   runs whole).
# Every run has its own folder under build/crossings/; three simulations at most run at once.
# The script exits 1 when a run gave no result (the file still records it); a missed row is
# recorded, not an exit code. `bash scripts/crossings.sh --record-only` runs no simulation and
# rewrites the file from the runs in build/crossings.
set -uo pipefail
cd "$(dirname "$0")/.."
config=signoff/boltrx.toml
crossing_config=scripts/crossings.toml   # $config with the crossings' corners added
benches="tia_ac tia_noise tia_loop fda_ac fda_loop cmp_tran ota_dc ocl_loop ocl_step pdown seq_smoke"
runs=build/crossings
out=doc/crossings.md
mkdir -p "$runs"
started=$(date +%s)

# one TAG BENCH CORNER [VOLTS]: the bench at a corner of crossings.toml (the project's
# configuration with its corners added), with VOLTS for both supplies where given; what it
# printed goes to $runs/TAG/BENCH.txt.
one() {
  local tag=$1 bench=$2 corner=$3 volts=${4:-} dir=$runs/$1 log
  log=$dir/$bench.log
  mkdir -p "$dir"
  if [ -z "$volts" ]; then
    signoff sim "$crossing_config" "$bench" --corner "$corner" --out "$dir/$bench" > "$log" 2>&1
  else
    signoff sim "$crossing_config" "$bench" --corner "$corner" --at vdd="$volts" --at vddd="$volts" --out "$dir/$bench" > "$log" 2>&1
    # a deck on one supply only takes that supply's parameter
    if grep -q "never uses {vddd}" "$log"; then signoff sim "$crossing_config" "$bench" --corner "$corner" --at vdd="$volts" --out "$dir/$bench" > "$log" 2>&1; fi
    if grep -q "never uses {vdd}" "$log"; then signoff sim "$crossing_config" "$bench" --corner "$corner" --at vddd="$volts" --out "$dir/$bench" > "$log" 2>&1; fi
  fi
  grep -E "^($bench |row )" "$log" > "$dir/$bench.txt" || echo "$bench $corner${volts:+ vdd=$volts}: no result ($(tail -n 1 "$log"))" > "$dir/$bench.txt"
}

# The crossings: TAG CORNER [VOLTS] and the section's title.
crossings=(
  "ff_1v62 ff 1.62|ff at 1.62 V"
  "ss_1v98 ss 1.98|ss at 1.98 V"
  "ss_hot ss_hot|ss at 85 C and 1.62 V, res and cap high (slow and hot; corner ss_hot)"
  "ss_rc_low ss_rc_low|ss at -40 C and 1.62 V, res and cap low (passives against transistors; corner ss_rc_low)"
  "ff_rc_high ff_rc_high|ff at 85 C and 1.98 V, res and cap high (passives against transistors; corner ff_rc_high)"
)
# sources: a digest of the sources that the runs read, taken before and after them (the runs'
# own record says where they changed in between, as when others edit the tree meanwhile)
sources() { git ls-files -co --exclude-standard -- spice benches boltrx rtl signoff layout model scripts | xargs cat | sha1sum | cut -c1-12; }
# dirty: whether the sources that the runs read differ from the commit
dirty() { git status --porcelain -- spice benches boltrx rtl scripts/crossings.toml signoff | grep -q . && echo ', with uncommitted changes'; }

# The runs (with --record-only: none; the file is rewritten from the runs in build/crossings).
if [ "${1:-}" != "--record-only" ]; then
  before=$(sources)
  rm -rf "${runs:?}"/*
  one rx_ss_hot rx ss_hot &     # the longest runs first, beside the short ones
  one step_recovery_ss_hot step_recovery ss_hot &
  for entry in "${crossings[@]}"; do
    read -r tag corner volts <<< "${entry%%|*}"
    for bench in $benches; do
      while [ "$(jobs -rp | wc -l)" -ge 3 ]; do wait -n; done
      one "$tag" "$bench" "$corner" "$volts" &
    done
  done
  wait
  echo $(( ($(date +%s) - started + 59) / 60 )) > "$runs/minutes"
  echo "$(date -u +%Y-%m-%d), commit $(git rev-parse --short HEAD)$(dirty)" > "$runs/made"
  [ "$(sources)" = "$before" ] || sed -i "s/\$/; the sources changed while the runs ran (digest $before before, $(sources) after), so the runs may not be of one state/" "$runs/made"
fi
minutes=$(cat "$runs/minutes" 2>/dev/null || echo "?")

# failures: the runs' lines that hold no figure (a failed run, or no result); misses: the rows
# not met, then the failures.
failures() { cat "$runs"/*/*.txt | grep -v "^row " | grep -v -E ": [A-Za-z_][A-Za-z0-9_]*="; }
misses() { cat "$runs"/*/*.txt | grep "^row " | grep -v ", met"; failures; }

# the netlist that signoff judged each row on (its values.csv), and the cells that it took from a
# layout (the runs' cells.spice name them)
netlists=$(awk -F, 'FNR > 1 {print $NF}' "$runs"/*/*/spec/values.csv 2>/dev/null | tr -d '\r' | sort -u | paste -sd, - | sed 's/,/, /g')
extracted=$(cat "$runs"/*/*/spec/*/*/cells.spice 2>/dev/null | grep -h -o -E "^\* [A-Za-z0-9_]+, extracted by [A-Za-z]+" | sed 's/^\* //' | sort -u | paste -sd';' - | sed 's/;/; /g')
{
  echo "# Crossings of the ranges"
  echo
  echo "Generated by scripts/crossings.sh from runs made $(cat "$runs/made" 2>/dev/null || echo 'at an unknown time'); the runs took $minutes min;"
  echo "Netlist: the rows were judged on the ${netlists:-(not known: no row was judged)} netlist (signoff's word), the"
  echo "cells taken from a layout being: ${extracted:-none}; every other block is its schematic."
  echo "Each line is what \`signoff sim $crossing_config BENCH --corner C [--at vdd=V --at vddd=V]\` printed:"
  echo "that configuration is $config whole (the locked limits, the benches and cells) with the corners"
  echo "ss_hot, ss_rc_low and ff_rc_high added and every time-out tripled; ff and ss are the sign-off corners,"
  echo "taken at the other supply with --at (a deck on one supply takes only that supply's parameter)."
  echo "A row is judged against the locked limits."
  echo
  for entry in "${crossings[@]}"; do
    read -r tag corner volts <<< "${entry%%|*}"
    echo "## ${entry#*|}"
    echo
    echo '```'
    for bench in $benches; do cat "$runs/$tag/$bench.txt"; done
    echo '```'
    echo
  done
  echo "## rx at ss, 85 C and 1.62 V (slow and hot)"
  echo
  echo '```'
  cat "$runs/rx_ss_hot/rx.txt"
  post=$(ls "$runs"/rx_ss_hot/rx/spec/rx/*/post.log 2>/dev/null | head -n 1)
  [ -n "$post" ] && grep -v "^rx: decoded" "$post"
  echo '```'
  echo
  echo "## step_recovery at ss, 85 C and 1.62 V (slow and hot)"
  echo
  echo '```'
  cat "$runs/step_recovery_ss_hot/step_recovery.txt"
  echo '```'
  echo
  echo "## Misses"
  echo
  echo "Every row not met, and every run that printed no figures (its line holds no name=value):"
  echo
  if [ -n "$(misses)" ]; then misses | sed 's/^/- /'; else echo "None."; fi
} > "$out"
echo "crossings: wrote $out in $minutes min"
if [ -n "$(failures)" ]; then exit 1; fi
