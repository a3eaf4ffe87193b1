#!/usr/bin/env bash
# Runs every test: cargo's tests, then the flow tests (Magic, KLayout, netgen, ngspice, OpenROAD). Prints per-stage
# wall and CPU times, then the list of unmet figures (tests/unmet.py: the rows of tests/targets.toml this run did
# not meet; reports/unmet.md), and last one "N passed, N failed" line summed over all stages.
# Every check of this run goes to build/test_logs/results.jsonl under this run's id; a row is met only by them.
set -uo pipefail
cd "$(dirname "$0")/.."
total_pass=0; total_fail=0; stages=()
LOGS=build/test_logs
mkdir -p "$LOGS"
rm -f "$LOGS"/*.log "$LOGS"/results.jsonl "$LOGS"/run.json "$LOGS"/unmet.txt
export ORSLICE_RUN_ID="$(date -u +%Y%m%dT%H%M%SZ)-$$"
export ORSLICE_RESULTS="$PWD/$LOGS/results.jsonl"
: > "$ORSLICE_RESULTS"
t_run=$SECONDS
# What was tested: the commit, and whether the tracked files differed from it when the run began (the stages
# rewrite reports/ themselves, so the tree at the end says nothing about the tested sources).
run_head=$(git rev-parse HEAD 2>/dev/null)
run_dirty=$([ -z "$(git status --porcelain --untracked-files=no 2>/dev/null)" ] && echo false || echo true)
cpu_s() {       # user+sys CPU seconds of every finished child process so far (bash `times` in THIS shell)
  times > "$LOGS/.times"
  tail -n 1 "$LOGS/.times" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%d", s }'
}
run_stage() {   # name, command...
  local name=$1; shift
  local t0=$SECONDS c0 c1 log="$LOGS/$name.log"
  cpu_s > "$LOGS/.c0"; c0=$(cat "$LOGS/.c0")     # not $(cpu_s): a subshell's `times` counts only its own children
  echo "== [$name] $*"
  "$@" 2>&1 | tee "$log"
  local rc=${PIPESTATUS[0]}
  local p f
  p=$(tail -n 5 "$log" | grep -Eo '^[0-9]+ passed' | awk '{print $1}'); p=${p:-0}
  f=$(tail -n 5 "$log" | grep -Eo ', [0-9]+ failed' | grep -Eo '[0-9]+'); f=${f:-0}
  # A stage that crashed or counted nothing is a failure, whatever it printed.
  if [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; then f=1; fi
  if [ "$p" -eq 0 ] && [ "$f" -eq 0 ]; then f=1; fi
  cpu_s > "$LOGS/.c1"; c1=$(cat "$LOGS/.c1")
  total_pass=$((total_pass + p)); total_fail=$((total_fail + f))
  stages+=("$(printf '%-14s %4ss wall %5ss CPU  %s passed, %s failed' "$name" $((SECONDS - t0)) $((c1 - c0)) "$p" "$f")")
}
# A stage beside the others: started in the background with its output into its log alone, counted when joined
# (printed there whole). Only a stage whose work folders are its own and whose inputs no later stage rewrites runs so;
# on 2 cores the serial phases of one stage (a slice build, an extraction, a report) leave a core idle that the
# other's jobs fill (the 60-minute budget). Its CPU is its own subshell's children.
declare -A bg_pid
run_stage_bg() {   # name, command...
  local name=$1; shift
  echo "== [$name] $* (beside the next stages: output in $LOGS/$name.log, printed when it is joined)"
  rm -f "$LOGS/.$name.rc" "$LOGS/.$name.times"
  ( t0=$SECONDS
    "$@" > "$LOGS/$name.log" 2>&1
    rc=$?
    times > "$LOGS/.$name.times"
    echo "$rc $((SECONDS - t0))" > "$LOGS/.$name.rc" ) &
  bg_pid[$name]=$!
}
join_stage() {     # name
  local name=$1
  local rc=1 wall=0 cpu=0 p f log="$LOGS/$name.log"
  wait "${bg_pid[$name]}"
  [ -f "$LOGS/.$name.rc" ] && read -r rc wall < "$LOGS/.$name.rc"
  [ -f "$LOGS/.$name.times" ] && cpu=$(tail -n 1 "$LOGS/.$name.times" | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%d", s }')
  echo "== [$name] joined: its output"
  cat "$log"
  p=$(tail -n 5 "$log" | grep -Eo '^[0-9]+ passed' | awk '{print $1}'); p=${p:-0}
  f=$(tail -n 5 "$log" | grep -Eo ', [0-9]+ failed' | grep -Eo '[0-9]+'); f=${f:-0}
  if [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; then f=1; fi
  if [ "$p" -eq 0 ] && [ "$f" -eq 0 ]; then f=1; fi
  total_pass=$((total_pass + p)); total_fail=$((total_fail + f))
  stages+=("$(printf '%-14s %4ss wall %5ss CPU  %s passed, %s failed (beside)' "$name" "$wall" "$cpu" "$p" "$f")")
}
# fresh-make works on a copy of the tree it takes at its start, in its own build folder and HOME
run_stage_bg fresh-make python3 tests/run_fresh_make.py
run_stage cargo       python3 tests/run_cargo.py
run_stage cli-errors  python3 tests/run_cli_errors.py
run_stage house       python3 tests/run_house.py
run_stage guards      python3 tests/run_guards.py
run_stage models      python3 tests/run_models.py
run_stage rule-cases  python3 tests/run_rule_cases.py
run_stage pcell-sweep python3 tests/run_pcell_sweep.py
run_stage cpsff-circuit python3 tests/run_cpsff_circuit.py
run_stage flops-circuit python3 tests/run_flops_circuit.py
run_stage xor-circuit python3 tests/run_xor_circuit.py
run_stage cells       python3 tests/run_cells.py
# libtruth reads the committed Liberty and the cells' extracted netlists, which the cells stage has just made; it
# writes only build/libtruth/
run_stage_bg libtruth python3 tests/run_libtruth.py
# libequal: every value of the committed Liberty against the characterizer's own decks again (issue 39), on the same
# extractions; it writes only build/libequal/
run_stage_bg libequal python3 tests/run_libequal.py
run_stage damage      python3 tests/run_damage.py
run_stage kit-xor     python3 tests/run_kit_xor.py
run_stage block       python3 tests/run_block.py
run_stage slice       python3 tests/run_slice.py
run_stage slice-det   python3 tests/run_slice_det.py
run_stage views       python3 tests/run_views.py
join_stage libtruth
join_stage libequal
join_stage fresh-make
run_stage unmet-list  python3 tests/run_unmet.py
# --wall: the brief's budget (CI ends within 60 minutes), a gate (a run past it fails) and a row of the list (met on
# 2 cores or fewer) measured on this run's wall time so far
# since `make test` began (ORSLICE_T0 from the Makefile, the build included), else since this script began
if [ -n "${ORSLICE_T0:-}" ]; then wall=$(( $(date +%s) - ORSLICE_T0 )); else wall=$((SECONDS - t_run)); fi
cpu_s > "$LOGS/.c1"
run_stage unmet       python3 tests/unmet.py --block "$LOGS/unmet.txt" --wall $wall --cpu "$(cat "$LOGS/.c1")"
printf '{"run": "%s", "head": "%s", "dirty": %s, "complete": true, "passed": %d, "failed": %d}\n' \
  "$ORSLICE_RUN_ID" "$run_head" "$run_dirty" "$total_pass" "$total_fail" > "$LOGS/run.json"
echo "== stage times"
printf '  %s\n' "${stages[@]}"
cat "$LOGS/unmet.txt" 2>/dev/null || echo "== unmet figures: the list could not be computed (see the unmet stage)"
echo "$total_pass passed, $total_fail failed"
[ "$total_fail" -eq 0 ]
