#!/usr/bin/env bash
# Recorded run outside CI: the whole receiver (rx, benches/rx.sp) receiving under a sine ripple
# of 20 mV peak-to-peak on vdda's source (benches/receiver_env.inc: rip_vpp, rip_f, rip_ret) at
# 1, 3 and 10 MHz: at tt and at ss with the ripple on vdda alone, and at tt with the same ripple
# on vdda and pd_ret together (pd_ret is held at vdda off-macro). Writes doc/ripple.md
# (generated; do not edit by hand): a table of each run's wrong cells (rx's errors), pwd_pct
# and wake_us, what each run printed, failures included, and the misses: a run with wrong
# cells, with pwd_pct over the pwd row's 15 % of UI, whose data was not valid by its end, or
# that gave no figure.
# Every run has its own folder under build/ripple/; two simulations at most run at once. The
# script exits 1 when a run gave no figure (the file still records it); a miss is recorded,
# not an exit code.
#   bash scripts/ripple.sh                  the runs, then the file
#   bash scripts/ripple.sh --record-only    no simulation: the file again from the runs there
#   --runs DIR, --out FILE                  another runs folder and result file (the tests')
set -uo pipefail
cd "$(dirname "$0")/.."
runs=build/ripple
out=doc/ripple.md
record_only=0
while [ $# -gt 0 ]; do
  case $1 in
    --record-only) record_only=1 ;;
    --runs) runs=${2:?--runs needs a folder}; shift ;;
    --out) out=${2:?--out needs a file}; shift ;;
    *) echo "ripple: unknown argument $1" >&2; exit 2 ;;
  esac
  shift
done
vpp=0.02         # V peak-to-peak on vdda's source
pwd_max=15       # % of UI: the pwd row's limit
# NAME CORNER FREQUENCY RET: a run (RET 1: the ripple on pd_ret too), in the file's order
plan=(
  "tt_1meg tt 1e6 0" "tt_3meg tt 3e6 0" "tt_10meg tt 1e7 0"
  "ss_1meg ss 1e6 0" "ss_3meg ss 3e6 0" "ss_10meg ss 1e7 0"
  "tt_ret_1meg tt 1e6 1" "tt_ret_3meg tt 3e6 1" "tt_ret_10meg tt 1e7 1"
)
# The project's configuration with a longer time-out (rx takes about 7 minutes a run at tt and
# these runs share the machine); generated in the runs folder, kept out of signoff/.
config=$runs/ripple.toml

# sources: a digest of the sources that the runs read, taken before and after them
sources() { git ls-files -co --exclude-standard -- spice benches boltrx rtl signoff layout model scripts | xargs cat | sha1sum | cut -c1-12; }
# dirty: whether the sources that the runs read differ from the commit
dirty() { git status --porcelain -- spice benches boltrx rtl layout model scripts signoff | grep -q . && echo ', with uncommitted changes'; }

# sim NAME CORNER FREQUENCY RET: signoff sim of rx into $runs/NAME, its output in $runs/NAME.log
# and its exit code in $runs/NAME.rc.
sim() {
  local at=(--at rip_vpp=$vpp --at rip_f=$3)
  [ "$4" = 1 ] && at+=(--at rip_ret=1)
  rm -rf "${runs:?}/$1" "$runs/$1.log" "$runs/$1.rc"
  signoff sim "$config" rx --corner "$2" "${at[@]}" --out "$runs/$1" > "$runs/$1.log" 2>&1
  echo $? > "$runs/$1.rc"
}

# post NAME CORNER: the measure's output (post.log) of the run's one folder, if there is one.
post() { local f; f=$(ls -d "$runs/$1"/spec/rx/"$2"* 2>/dev/null | head -n 1); [ -n "$f" ] && [ -f "$f/post.log" ] && echo "$f/post.log"; }

# figure NAME CORNER KEY: the number printed as `KEY = number`, once; nothing if absent or garbled.
figure() {
  local p; p=$(post "$1" "$2") || return 0
  awk -v k="$3" '$1 == k && $2 == "=" && NF == 3 && $3 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ {n++; v = $3}
    END {if (n == 1) print v}' "$p"
}

# invalid NAME CORNER: whether the measure said that data was not valid by the end of the run.
invalid() { local p; p=$(post "$1" "$2") && grep -q "^rx: data was not valid by the end of the run; wake_us" "$p"; }

# verdict NAME CORNER: nothing for a clean run; else why it is a miss (one line).
verdict() {
  local e w d why=()
  e=$(figure "$1" "$2" errors); w=$(figure "$1" "$2" pwd_pct); d=$(figure "$1" "$2" wake_us)
  if [ -z "$e" ] || [ -z "$w" ] || [ -z "$d" ]; then
    local none=()
    [ -n "$e" ] || none+=(errors); [ -n "$w" ] || none+=(pwd_pct); [ -n "$d" ] || none+=(wake_us)
    why+=("no figure ${none[*]} ($(no_figure_reason "$1" "$2"))")
  fi
  [ -n "$e" ] && [ "$e" != 0 ] && why+=("$e wrong cells")
  [ -n "$w" ] && awk -v w="$w" -v m="$pwd_max" 'BEGIN {exit !(w > m)}' && why+=("pwd_pct $w % of UI, over $pwd_max")
  invalid "$1" "$2" && why+=("data not valid by the end of the run (wake_us $d is a lower bound)")
  [ ${#why[@]} = 0 ] || printf '%s; ' "${why[@]}" | sed 's/; $//'
}

# no_figure_reason NAME CORNER: why a figure is missing, from the run's files.
no_figure_reason() {
  local p; p=$(post "$1" "$2")
  if [ ! -f "$runs/$1.log" ]; then echo "not run: no log in $runs"
  elif [ -z "$p" ]; then echo "no measure output; signoff exit $(cat "$runs/$1.rc" 2>/dev/null || echo '?'): $(tail -n 1 "$runs/$1.log")"
  elif grep -q "^rx: no pulse decoded" "$p"; then echo "no pulse decoded in the steady window"
  else echo "see $p: $(tail -n 1 "$p")"; fi
}

# ---- the runs, two at a time (with --record-only: none)
if [ $record_only = 0 ]; then
  mkdir -p "$runs"
  printf '%s\n' "# Generated by scripts/ripple.sh: the project's configuration, every time-out tripled." \
    'include = "signoff/boltrx.toml"' 'patience = 3' > "$config"
  started=$(date +%s)
  before=$(sources)
  made="$(date -u +%Y-%m-%d), commit $(git rev-parse --short HEAD)$(dirty)"
  running=0
  for entry in "${plan[@]}"; do
    if [ $running -ge 2 ]; then wait -n; running=$((running - 1)); fi
    # shellcheck disable=SC2086
    sim $entry &
    running=$((running + 1))
  done
  wait
  echo $(( ($(date +%s) - started + 59) / 60 )) > "$runs/minutes"
  echo "$made, with \`signoff sim $config\`" > "$runs/made"
  [ "$(sources)" = "$before" ] || sed -i "s/\$/; the sources changed while the runs ran (digest $before before, $(sources) after), so the runs may not be of one state/" "$runs/made"
fi
minutes=$(cat "$runs/minutes" 2>/dev/null || echo "?")

# ---- the record
cell() { local v; v=$(figure "$1" "$2" "$3"); echo "${v:--}"; }
misses() {
  local entry name corner f ret v
  for entry in "${plan[@]}"; do
    read -r name corner f ret <<< "$entry"
    v=$(verdict "$name" "$corner")
    [ -z "$v" ] || echo "$(label "$corner" "$f" "$ret"): $v"
  done
}
failures() {
  local entry name corner f ret
  for entry in "${plan[@]}"; do
    read -r name corner f ret <<< "$entry"
    verdict "$name" "$corner" | grep -q "no figure" && echo "$name"
  done
}
mhz() { awk -v f="$1" 'BEGIN {printf "%g", f / 1e6}'; }
on() { [ "$1" = 1 ] && echo "vdda and pd_ret" || echo "vdda"; }
label() { echo "$1, $(mhz "$2") MHz on $(on "$3")"; }
words=$(grep -h -o -E "^Not a sign-off\. [^;]*" "$runs"/*.log 2>/dev/null | sed 's/^Not a sign-off\. //' | sort -u | paste -sd'|' - | sed 's/|/; /g')
{
  echo "# The receiver under supply ripple"
  echo
  echo "Generated by scripts/ripple.sh (\`make ripple\`) from runs made $(cat "$runs/made" 2>/dev/null || echo 'at an unknown time'); the runs took $minutes min."
  echo "Each run is rx (the whole receiver waking from power-down and receiving, benches/rx.sp) with a sine of"
  echo "$(awk -v v="$vpp" 'BEGIN {printf "%g", v * 1e3}') mV peak-to-peak on vdda's source from t = 0 (benches/receiver_env.inc: \`--at rip_vpp=$vpp --at rip_f=F\`,"
  echo "and \`--at rip_ret=1\` for the same ripple on pd_ret's source too); vddd and ibias's supply stay quiet."
  echo "signoff's words on the netlist: ${words:-none (no run printed them)}."
  echo "Wrong cells are rx's errors in the steady window (from the wake-up limit after enable to the end);"
  echo "pwd_pct is the worst pulse-width distortion there (the pwd row's limit: $pwd_max % of UI); wake_us is"
  echo "enable to valid data. \"-\" is no figure."
  echo
  echo "| corner | ripple on | f (MHz) | wrong cells | pwd_pct (% of UI) | wake_us (us) |"
  echo "|---|---|---|---|---|---|"
  for entry in "${plan[@]}"; do
    read -r name corner f ret <<< "$entry"
    d=$(cell "$name" "$corner" wake_us)
    invalid "$name" "$corner" && d=">= $d (not valid)"
    echo "| $corner | $(on "$ret") | $(mhz "$f") | $(cell "$name" "$corner" errors) | $(cell "$name" "$corner" pwd_pct) | $d |"
  done
  for entry in "${plan[@]}"; do
    read -r name corner f ret <<< "$entry"
    echo
    echo "## $(label "$corner" "$f" "$ret")"
    echo
    echo '```'
    grep -E "^(rx |row )" "$runs/$name.log" 2>/dev/null || { echo "no result (exit $(cat "$runs/$name.rc" 2>/dev/null || echo '?')):"; tail -n 3 "$runs/$name.log" 2>/dev/null || echo "no log in $runs"; }
    p=$(post "$name" "$corner") && grep -v "^rx: decoded" "$p"
    echo '```'
  done
  echo
  echo "## Misses"
  echo
  echo "Runs with wrong cells, with pwd_pct over $pwd_max % of UI, whose data was not valid by the end, or that gave no figure."
  echo
  if [ -n "$(misses)" ]; then misses | sed 's/^/- /'; else echo "no misses"; fi
} > "$out"
echo "ripple: wrote $out in $minutes min"
if [ -n "$(failures)" ]; then exit 1; fi
