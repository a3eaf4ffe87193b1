#!/usr/bin/env bash
# Installs what a fresh machine of the project's kind lacks, and checks the tools the image provides.
set -euo pipefail
SAT_RUNNER=${ORSLICE_SAT_RUNNER:-/opt/or-tools/bin/sat_runner}
[ -x "$SAT_RUNNER" ] || { echo "deps: OR-Tools CP-SAT runner $SAT_RUNNER not found (set ORSLICE_SAT_RUNNER)" >&2; exit 2; }
for tool in cargo magic netgen klayout ngspice iverilog openroad python3; do
  command -v "$tool" >/dev/null || { echo "deps: required tool '$tool' not found on PATH" >&2; exit 2; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "deps: PDK_ROOT does not point at a sky130A install" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] || { echo "deps: FLOW_HOME does not point at OpenROAD-flow-scripts (platforms/sky130hd)" >&2; exit 2; }
echo "== tools present: cargo magic netgen klayout ngspice iverilog openroad python3; PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME"
