#!/usr/bin/env bash
# Runs every test: cargo's unit tests, then the flow tests (Magic, KLayout, netgen). Prints per-stage
# wall and CPU times and one closing "N passed, N failed" line summed over all stages.
set -uo pipefail
cd "$(dirname "$0")/.."
total_pass=0; total_fail=0; stages=()
mkdir -p build/test_logs
cpu_s() {       # user+sys CPU seconds of every finished child process so far (bash `times` in THIS shell)
  times > build/test_logs/.times
  tail -n 1 build/test_logs/.times | awk '{ s = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); s += a[1] * 60 + a[2] } printf "%d", s }'
}
run_stage() {   # name, command...
  local name=$1; shift
  local t0=$SECONDS c0 c1 log="build/test_logs/$name.log"
  cpu_s > build/test_logs/.c0; c0=$(cat build/test_logs/.c0)
  mkdir -p build/test_logs
  echo "== [$name] $*"
  "$@" 2>&1 | tee "$log"
  local rc=${PIPESTATUS[0]}
  local p f
  if [ "$name" = cargo ]; then
    p=$(grep -Eo '[0-9]+ passed' "$log" | awk '{s+=$1} END {print s+0}')
    f=$(grep -Eo '[0-9]+ failed' "$log" | awk '{s+=$1} END {print s+0}')
  else
    p=$(tail -n 5 "$log" | grep -Eo '^[0-9]+ passed' | awk '{print $1}'); p=${p:-0}
    f=$(tail -n 5 "$log" | grep -Eo ', [0-9]+ failed' | grep -Eo '[0-9]+'); f=${f:-0}
  fi
  # A stage that crashed or counted nothing is a failure, whatever it printed.
  if [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; then f=1; fi
  if [ "$p" -eq 0 ] && [ "$f" -eq 0 ]; then f=1; fi
  cpu_s > build/test_logs/.c1; c1=$(cat build/test_logs/.c1)
  total_pass=$((total_pass + p)); total_fail=$((total_fail + f))
  stages+=("$(printf '%-14s %4ss wall %5ss CPU  %s passed, %s failed' "$name" $((SECONDS - t0)) $((c1 - c0)) "$p" "$f")")
}
run_stage cargo       cargo test --workspace --locked
run_stage cli-errors  python3 tests/run_cli_errors.py
run_stage models      python3 tests/run_models.py
run_stage rule-cases  python3 tests/run_rule_cases.py
run_stage pcell-sweep python3 tests/run_pcell_sweep.py
run_stage cpsff-circuit python3 tests/run_cpsff_circuit.py
run_stage xor-circuit python3 tests/run_xor_circuit.py
run_stage cells       python3 tests/run_cells.py
run_stage damage      python3 tests/run_damage.py
run_stage kit-xor     python3 tests/run_kit_xor.py
run_stage block       python3 tests/run_block.py
run_stage slice       python3 tests/run_slice.py
run_stage views       python3 tests/run_views.py
echo "== stage times"
printf '  %s\n' "${stages[@]}"
echo "$total_pass passed, $total_fail failed"
[ "$total_fail" -eq 0 ]
