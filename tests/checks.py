"""Shared bookkeeping for the flow test scripts: PASS/FAIL lines, elapsed times, the closing count."""
import os
import subprocess
import sys
import time

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(REPO, "flow"))

T0 = time.monotonic()
_results = []


def elapsed():
    return f"[{time.monotonic() - T0:6.1f}s]"


def step(msg):
    print(f"{elapsed()} {msg}", flush=True)


def record(ok, name, detail=""):
    _results.append(ok)
    print(f"{'PASS' if ok else 'FAIL'} {name}{': ' + detail if detail else ''}", flush=True)
    return ok


def orslice(*args):
    """Runs the orslice binary (ORSLICE env, else the debug build), raising on failure."""
    exe = os.environ.get("ORSLICE", os.path.join(REPO, "target", "debug", "orslice"))
    r = subprocess.run([exe, *args], cwd=REPO, capture_output=True, text=True)
    if r.returncode != 0:
        # An ordinary exception: a job pool records it as that job's failure and carries on.
        raise RuntimeError(f"orslice {' '.join(args)} failed: {r.stderr.strip() or r.stdout.strip()}")
    return r.stdout


def finish():
    passed = sum(_results)
    failed = len(_results) - passed
    step("done")
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed or not _results else 0)
