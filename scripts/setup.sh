#!/usr/bin/env bash
# Installs what boltrx needs on a fresh machine of this kind: Debian packages for the build
# (make, a C++ compiler for the Verilator library, patch for planted faults) and the Python
# packages of requirements.txt. The EDA tools (ngspice, Verilator, Icarus, OpenVAF, KLayout,
# OpenROAD and its flow, Yosys, signoff, the sky130A kit)
# come with the machine; a missing one stops here with its name.
set -euo pipefail
cd "$(dirname "$0")/.."
need_apt=()
for tool in make g++ patch; do command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool"); done
if [ ${#need_apt[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq make g++ patch >/dev/null
fi
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
missing=()
for tool in ngspice verilator iverilog openvaf klayout openroad yosys signoff; do command -v "$tool" >/dev/null 2>&1 || missing+=("$tool"); done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || missing+=("the sky130A kit under \$PDK_ROOT")
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || missing+=("the OpenROAD flow under \$FLOW_HOME")
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: missing on this machine: ${missing[*]}" >&2
  exit 1
fi
echo "setup: done"
