#!/usr/bin/env bash
# `make deps`: installs the Debian packages the project's scripts call that this machine lacks, and checks what the
# image provides (the EDA tools under /usr/local and /opt, OR-Tools, cargo, the kit, OpenROAD-flow-scripts).
#   flow/deps.sh              check the kit, install the missing Debian packages, check the image's tools
#   flow/deps.sh --list       the Debian packages, one a line (tests/run_house.py: every command the sources run
#                             that a Debian package provides is one of them)
#   flow/deps.sh --kit        the kit orslice supports (the Makefile's PDK default)
#   flow/deps.sh --check-kit  only the kit check (the Makefile runs it before anything else)
set -euo pipefail

# The one kit orslice is drawn, checked and simulated for (rules/sky130A.toml; flow/kit.py on the Python side).
KIT=sky130A
# Debian packages of the commands the Makefile, .ci/run, tests/run_all.sh, this script and the Python scripts run,
# their interpreters included (/bin/sh runs make's recipes, env the #! lines); python3 is Debian's on a fresh machine.
DEBIAN_PACKAGES=(apt bash coreutils dash dpkg findutils git grep make mawk python3)

check_kit() {
  local pdk=${PDK:-$KIT}
  [ "$pdk" = "$KIT" ] || { echo "deps: PDK=$pdk: orslice supports only the kit $KIT" >&2; return 2; }
  [ -n "${PDK_ROOT:-}" ] || { echo "deps: PDK_ROOT is not set (the folder holding the kit)" >&2; return 2; }
  [ -d "$PDK_ROOT/$pdk" ] || { echo "deps: PDK_ROOT=$PDK_ROOT: no kit folder $PDK_ROOT/$pdk" >&2; return 2; }
}

case "${1:-}" in
  --list) printf '%s\n' "${DEBIAN_PACKAGES[@]}"; exit 0 ;;
  --kit) echo "$KIT"; exit 0 ;;
  --check-kit) check_kit; exit ;;
  "") ;;
  *) echo "deps: unknown option '$1' (--list, --kit, --check-kit)" >&2; exit 2 ;;
esac

# A wrong kit is refused before anything is installed.
check_kit

missing=()
for p in "${DEBIAN_PACKAGES[@]}"; do
  [ "$(dpkg-query -W -f='${db:Status-Status}' "$p" 2>/dev/null)" = installed ] || missing+=("$p")
done
if [ ${#missing[@]} -eq 0 ]; then
  echo "== Debian packages present, nothing to install: ${DEBIAN_PACKAGES[*]}"
else
  [ "$(id -u)" = 0 ] || { echo "deps: Debian packages missing: ${missing[*]} (run flow/deps.sh as root to install them)" >&2; exit 2; }
  echo "== installing Debian packages: ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -q
  apt-get install -y --no-install-recommends "${missing[@]}"
fi

SAT_RUNNER=${ORSLICE_SAT_RUNNER:-/opt/or-tools/bin/sat_runner}
[ -x "$SAT_RUNNER" ] || { echo "deps: OR-Tools CP-SAT runner $SAT_RUNNER not found (set ORSLICE_SAT_RUNNER)" >&2; exit 2; }
# The image's own tools (EDA tools under /usr/local and /opt, rustup's cargo, pyenv's python3): checked, not installed.
TOOLS=(cargo magic netgen klayout ngspice iverilog vvp openroad sta python3)
for tool in "${TOOLS[@]}"; do
  command -v "$tool" >/dev/null || { echo "deps: required tool '$tool' not found on PATH" >&2; exit 2; }
done
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/sky130hd" ] || { echo "deps: FLOW_HOME does not point at OpenROAD-flow-scripts (platforms/sky130hd)" >&2; exit 2; }
echo "== tools present: ${TOOLS[*]}; PDK=${PDK:-$KIT} PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME"
