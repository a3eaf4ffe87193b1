#!/usr/bin/env bash
# Installs what a fresh machine of the project's kind lacks, and checks the tools the image provides.
set -euo pipefail
need_apt=()
dpkg -s libz3-dev >/dev/null 2>&1 || need_apt+=(libz3-dev)   # the z3 crate links the system libz3
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "== installing Debian packages: ${need_apt[*]}"
  if [ "$(id -u)" = 0 ]; then apt-get update -qq && apt-get install -y -qq "${need_apt[@]}" >/dev/null
  else echo "deps: need root to apt-get install ${need_apt[*]}" >&2; exit 2; fi
fi
for tool in cargo magic netgen klayout ngspice iverilog openroad python3; do
  command -v "$tool" >/dev/null || { echo "deps: required tool '$tool' not found on PATH" >&2; exit 2; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "deps: PDK_ROOT does not point at a sky130A install" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] || { echo "deps: FLOW_HOME does not point at OpenROAD-flow-scripts (platforms/sky130hd)" >&2; exit 2; }
echo "== tools present: cargo magic netgen klayout ngspice iverilog openroad python3; PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME"
