#!/usr/bin/env python3
"""Issue 15: no verdict depends on wall-clock seconds.

  * count limits of every ngspice deck (sim/bench.py NGSPICE_OPTIONS, TRAN_POINTS, written into each deck by
    run_ngspice): ngspice 45 applies the options as written; a transient that needs one time point more than the
    limit fails through it with ngspice's own message, at exactly the limit, and one that needs fewer passes;
  * hang guards (flow/guards.py): a hung process is killed by its guard and the run FAILS with one line naming the
    tool and the guard (ngspice through bench.run_ngspice and characterize.run_deck, which would otherwise read
    the partial RES lines a hung deck printed; Magic through signoff; a script through guards.run / start+wait /
    start+poll; a guard that reaches the top of a stage); the same guards pass a process that ends in time;
  * the table: every guard at least guards.MARGIN times its measured need;
  * source scan (flow/guards.py scan, on the syntax tree): no child process started without flow/guards.py
    (subprocess or os, by any name), no timeout, wait/communicate timeout or decision on the clock in sim/, flow/,
    tests/ outside flow/guards.py; planted lines of each form are reported by the same scan, and only they;
  * CP-SAT runs are bounded by deterministic time: crates/place/src/cp.rs passes max_deterministic_time, and no
    Rust source of crates/ holds a wall-clock limit (planted copies of cp.rs are reported).
"""
import os
import re
import shutil
import sys
import tempfile
import time

from checks import readme_figure, readme_states, REPO, finish, record, step
import guards

sys.path.insert(0, os.path.join(REPO, "sim"))
import bench  # noqa: E402
import characterize as ch  # noqa: E402
import signoff  # noqa: E402

WD = os.path.join(REPO, "build", "guards")
os.makedirs(WD, exist_ok=True)
TMAX = 1e-12        # the count-limit decks' max step: one accepted time point per TMAX of a quiet RC


def rc_deck(points):
    """A quiet RC whose transient takes about POINTS accepted time points (max step TMAX), printing its count."""
    return "\n".join(["* count-limit case: RC, max step 1 ps", "V1 a 0 1", "R1 a b 1k", "C1 b 0 1p", ".control",
                      f"tran 1p {points * TMAX:.6e} 0 {TMAX:.0e}", "print length(time)", ".endc", ".end"]) + "\n"


def rows(log):
    m = re.search(r"^length\(time\) = ([0-9.e+]+)", open(log).read(), re.M)
    return int(float(m.group(1))) if m else None


def count_limits():
    step("count limits: the options ngspice applies")
    deck = "\n".join(["* options listing", "V1 a 0 1", "R1 a 0 1k", ".control", "op", "option", ".endc", ".end"]) + "\n"
    out, log = bench.run_ngspice(deck, WD, "options")
    # the options the README states, against those ngspice lists (bench.NGSPICE_OPTIONS must be written as stated)
    want = dict(re.findall(r"(itl1|itl2|itl4|gminsteps|srcsteps)=(\d+)",
                           readme_states(r"`(\.options [^`]*)` after the title", "the ngspice count options")))
    got = dict(re.findall(r"^(itl1|itl2|itl4|gminsteps|srcsteps)\b[^=]*= (\d+)", out, re.M))
    record(len(want) == 5 and got == want, "ngspice 45 applies NGSPICE_OPTIONS as written",
           f"written {want}, listed {got}")
    text = open(os.path.join(WD, "options.sp")).read().splitlines()
    record(text[1] == bench.NGSPICE_OPTIONS and f"stop after {bench.TRAN_POINTS}" in text,
           "the deck on disk carries the options and the time-point limit", f"{text[1]!r}")
    for name, bad in (("no .control section", "* x\nV1 a 0 1\nR1 a 0 1\n.op\n.end\n"),
                      ("its own itl4", "* x\n.options itl4=50\nV1 a 0 1\nR1 a 0 1\n.control\nop\n.endc\n.end\n")):
        try:
            bench.run_ngspice(bad, WD, "refused")
            record(False, f"a deck with {name} is refused", "ran")
        except bench.BenchError as e:
            record("bench.py" in str(e) or ".control" in str(e), f"a deck with {name} is refused", str(e))

    # the limit the README states (`stop after N`), not bench.TRAN_POINTS: a limit moved in the code fails here
    n = int(readme_states(r"`stop after (\d+)` first in the `\.control` section", "the time-point limit"))
    step(f"count limits: a transient of {n} - 100 and of {n} + 100 time points (the README's limit; "
         f"TRAN_POINTS = {bench.TRAN_POINTS})")
    t0 = time.monotonic()
    try:
        _, log = bench.run_ngspice(rc_deck(n - 100), WD, "points_under")
        got = rows(log)
        record(got is not None and n - 200 < got <= n, f"a transient of {n - 100} points passes the limit",
               f"{got} accepted points ({time.monotonic() - t0:.1f} s)")
    except bench.BenchError as e:
        record(False, f"a transient of {n - 100} points passes the limit", str(e))
    t0 = time.monotonic()
    try:
        bench.run_ngspice(rc_deck(n + 100), WD, "points_over")
        record(False, f"a transient of {n + 100} points fails through the time-point limit", "passed")
    except bench.CountLimitError as e:
        got = rows(os.path.join(WD, "points_over.log"))
        record(bench.COUNT_LIMIT_MSG in str(e) and got == n, f"a transient of {n + 100} points fails through the "
               f"time-point limit, at exactly {n} points", f"{e}; stopped at {got} points, "
               f"{time.monotonic() - t0:.1f} s (guard {guards.seconds('ngspice')} s)")
    except bench.BenchError as e:
        record(False, f"a transient of {n + 100} points fails through the time-point limit", str(e))
    # characterize.run_deck reads partial RES lines of a failed deck: a count limit must not be one of them (the
    # same deck again: it stops at the same count)
    deck = rc_deck(n + 100).replace(".endc", "echo RES p0 1 2 3\n.endc")
    try:
        ch.run_deck(deck, WD, "points_over_res")
        record(False, "characterize.run_deck: a deck past its time-point limit fails though it printed RES", "passed")
    except bench.CountLimitError as e:
        got = rows(os.path.join(WD, "points_over_res.log"))
        record(got == n, "characterize.run_deck: a deck past its time-point limit fails though it printed RES, "
               f"at exactly {n} points again", f"{e}; stopped at {got} points")


def fake_tool(name, body):
    """A directory holding an executable NAME that runs BODY (sh); returns the directory."""
    d = tempfile.mkdtemp(prefix=f"fake_{name}_", dir=WD)
    with open(os.path.join(d, name), "w") as f:
        f.write("#!/bin/sh\n" + body + "\n")
    os.chmod(os.path.join(d, name), 0o755)
    return d


def dead(pid_file):
    """True when the pid written to PID_FILE is gone (or a zombie) within 5 s."""
    pid = int(open(pid_file).read().split()[0])
    for _ in range(50):
        try:
            with open(f"/proc/{pid}/stat") as f:
                if f.read().split(")")[-1].split()[0] == "Z":
                    return True
        except FileNotFoundError:
            return True
        time.sleep(0.1)
    return False


def expect_hang(name, fn, exc, tool):
    """FN must raise EXC (a hang guard) with one line naming TOOL and the guard, well after the 1 s guard only."""
    t0 = time.monotonic()
    try:
        r = fn()
        record(False, name, f"returned {r!r}")
        return
    except exc as e:
        msg, dt = str(e), time.monotonic() - t0
        ok = isinstance(e, guards.HangGuardError) and "hang guard" in msg and tool in msg and "\n" not in msg
        record(ok and 1.0 <= dt < 30, name, f"{msg} [{dt:.1f} s]")
    except Exception as e:  # noqa: BLE001 - any other outcome is this check's failure
        record(False, name, f"{type(e).__name__}: {e}")


def hang_guards():
    saved = dict(guards.GUARDS)
    path0 = os.environ["PATH"]
    try:
        for k in ("ngspice", "magic", "script"):
            guards.GUARDS[k] = (1, saved[k][1])      # a tiny guard: a 1 s hang is caught in this test
        step("hang guards: a fake ngspice that prints RES and hangs, under a 1 s guard")
        pid = os.path.join(WD, "ngspice.pid")
        d = fake_tool("ngspice", f'echo "RES p0 1 2 3"\nsleep 60 &\necho $! > {pid}\nwait')
        os.environ["PATH"] = d + os.pathsep + path0
        deck = "* x\nV1 a 0 1\nR1 a 0 1\n.control\nop\n.endc\n.end\n"
        expect_hang("bench.run_ngspice: a hung ngspice fails through its hang guard",
                    lambda: bench.run_ngspice(deck, WD, "hung"), bench.HangError, "ngspice")
        record(dead(pid), "the hung ngspice's child process is killed with it", pid)
        expect_hang("characterize.run_deck: a hung deck that printed RES fails, never read as a result",
                    lambda: ch.run_deck(deck, WD, "hung_res"), bench.HangError, "ngspice")
        shutil.rmtree(d)
        os.environ["PATH"] = path0

        step("hang guards: Magic through signoff, a script through guards.run / start + wait / start + poll")
        expect_hang("signoff: a hung Magic fails through its hang guard",
                    lambda: signoff._run(["sh", "-c", "sleep 60"], WD, "magic", what="magic hung.tcl"),
                    signoff.SignoffHang, "magic")
        res = signoff.run_parallel([("hung magic", signoff._run, (["sh", "-c", "sleep 60"], WD, "magic"))], 1)
        record(isinstance(res["hung magic"], guards.HangGuardError),
               "signoff.run_parallel: a hung job's result is its hang-guard error (a failure)", str(res["hung magic"]))
        expect_hang("guards.run: a hung script fails", lambda: guards.run(["sleep", "60"], "script", "sleep 60"),
                    guards.HangGuardError, "sleep 60")
        expect_hang("guards.start + wait: a hung script fails",
                    lambda: guards.wait(guards.start(["sleep", "60"], "script", "sleep 60")),
                    guards.HangGuardError, "sleep 60")

        def poll_loop():
            p = guards.start(["sleep", "60"], "script", "sleep 60")
            while guards.poll(p) is None:
                time.sleep(0.1)
            return p.returncode
        expect_hang("guards.start + poll: a hung script fails", poll_loop, guards.HangGuardError, "sleep 60")
        r = guards.run(["sh", "-c", "exit 3"], "script", capture_output=True)
        record(r.returncode == 3, "the same 1 s guard passes a process that ends in time (its own exit code kept)",
               f"rc {r.returncode}")
        try:
            guards.run(["true"], "nokit")
            record(False, "an unknown guard kind is refused", "ran")
        except ValueError as e:
            record("nokit" in str(e), "an unknown guard kind is refused", str(e))
    finally:
        guards.GUARDS.clear()
        guards.GUARDS.update(saved)
        os.environ["PATH"] = path0

    step("hang guards: a guard that reaches the top of a stage")
    child = ("import sys; sys.path.insert(0, 'tests'); import checks, guards\n"
             "guards.GUARDS['script'] = (1, 1)\n"
             "checks.run_tool(['sleep', '60'], 'script')\n"
             "print('PASS not reached')\n")
    r = guards.run([sys.executable, "-c", child], "script", cwd=REPO, capture_output=True, text=True)
    lines = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
    record(r.returncode == 1 and len(lines) == 1 and lines[0].startswith("FAIL hang guard") and "script" in lines[0],
           "a hang guard at the top of a stage: exit 1, one FAIL line naming the guard, no trace",
           f"rc {r.returncode}: {' | '.join(lines)[:300]}")


def table():
    step("guard table: each guard at least MARGIN x its measured need")
    record(not guards.below_margin(), f"every guard is at least {guards.MARGIN} x its measured need",
           "; ".join(f"{k} {g} s / {n} s" for k, (g, n) in guards.GUARDS.items()))
    readme_figure("the hang guards' table (flow/guards.py: guard s / measured need s)",
                  r"kind -> \(guard s, measured need s\): " + ", ".join(rf"{k} (\S+) / (\S+)" for k in guards.GUARDS)
                  + r" \(make test",
                  [x for g, n in guards.GUARDS.values() for x in (f"{g:g}", f"{n:g}")])
    # just past and just at the margin the README states ('every guard at least 5x its need'), not guards.MARGIN
    m = int(readme_states(r"guard at least (\d+)x its need", "the guards' margin"))
    need = guards.GUARDS["ngspice"][1]
    bad = guards.below_margin(dict(guards.GUARDS, ngspice=(m * need - 1, need)))
    record(len(bad) == 1 and bad[0].startswith("ngspice:"),
           f"planted: an ngspice guard 1 s below the README's {m} x its need is reported", "; ".join(bad))
    bad = guards.below_margin(dict(guards.GUARDS, ngspice=(m * need, need)))
    record(not bad, f"an ngspice guard at exactly the README's {m} x its need passes", "; ".join(bad) or "passes")


def source_scan():
    step("source scan: wall-clock limits only in flow/guards.py")
    bad = guards.scan(REPO)
    record(not bad, "no timeout, wait/communicate timeout or subprocess call in sim/, flow/, tests/ outside "
           "flow/guards.py", "; ".join(bad)[:600])
    t = "time" + "out"      # joined here so this file's own text holds none of the planted forms as code
    head = ["import os", "import subprocess", "import subprocess as sp", "import time", "from subprocess import run",
            "LIMIT = 1800", "", "", "def f(cmd, t0, p):"]
    plants = {"a literal timeout argument": f"    r = tool(cmd, {t}=120)",
              "a wait with a timeout": f"    p.wait({t}=900)",
              "a wait with a positional timeout": "    p.wait(900)",
              "a communicate with a timeout": f"    out, _ = p.communicate(input, {t}=t)",
              "a subprocess call": "    r = subprocess." + "run(['true'])",
              "a Popen": "    p = subprocess." + "Popen(['sleep', '1'])",
              "a subprocess function imported by name (from subprocess import run; run([...]))": "    r = run(['true'])",
              "an os.execvp call": "    os.execvp('true', ['true'])",
              "a call through an aliased subprocess module": "    out = sp.check_output(['true'])",
              "a subprocess.getoutput call": "    out = subprocess.getoutput('true')",
              "a polled wall-clock limit": "    if time.monotonic() - t0 > 1800:",
              "a polled wall-clock limit against a named constant": "    while time.monotonic() - t0 < LIMIT:"}
    lines, at = list(head), {}
    for what, line in plants.items():
        at[what] = len(lines) + 1
        lines += [line] + (["        pass"] if line.endswith(":") else [])     # a block's body: not a finding
    root = tempfile.mkdtemp(prefix="scan_", dir=WD)
    os.makedirs(os.path.join(root, "sim"))
    with open(os.path.join(root, "sim", "planted.py"), "w") as f:
        f.write("\n".join(lines) + "\n")
    found = guards.scan(root)
    for what, n in at.items():
        record(any(b.startswith(f"sim/planted.py:{n}:") for b in found), f"planted: {what} is reported by the scan",
               lines[n - 1].strip())
    clean = [ln for ln in found if not any(ln.startswith(f"sim/planted.py:{n}:") for n in at.values())]
    record(not clean, "the scan reports the planted lines only (imports, constants, bodies are not findings)",
           "; ".join(clean))
    record(not guards.scan_text("    r = guards.run(cmd, 'script')  # no timeout= here\n"),
           "a guards.run call (and a comment) is not a finding", "")
    own = ["import time", "", "", "def run(cmd):", "    return cmd", "", "", "t0 = time.monotonic()", "run(['true'])",
           "print(f'{time.monotonic() - t0:.1f} s')"]
    got = guards.scan_text("\n".join(own) + "\n")
    record(not got, "a project function named run and an elapsed time printed are not findings", "; ".join(got))
    got = guards.scan_text("def f(:\n", "broken.py")
    record(len(got) == 1 and got[0].startswith("broken.py:1: does not parse"),
           "planted: a source that does not parse is reported by the scan", "; ".join(got))
    shutil.rmtree(root)


CP_RS = os.path.join(REPO, "crates", "place", "src", "cp.rs")
CP_SAT_GATE = ("CP-SAT runs are bounded by deterministic time: max_deterministic_time in crates/place, no wall-clock "
               "limit in crates/")


def rust_scan():
    step("CP-SAT and the Rust sources: deterministic time only")
    text = open(CP_RS).read()
    why = guards.cp_sat_unbounded(text)
    bad, files = guards.scan_rust(REPO)
    params = re.search(r'let params = format!\("([^"]*)"', text)
    record(not why and not bad and files > 0, CP_SAT_GATE,
           "; ".join([why] + bad)[:600] if why or bad else
           f"cp.rs gives sat_runner --params={params.group(1)}; {files} .rs files under crates/ hold no wall-clock limit")
    # planted: copies of cp.rs (text only, never built), each with one fault; the scan must report it at its line
    rel = os.path.relpath(CP_RS, REPO)
    timed = text.replace("max_deterministic_time:{effort},", "max_deterministic_time:{effort},max_time_in_seconds:60,", 1)
    found = guards.scan_rust_text(timed, rel)
    line = timed[:timed.index("max_time_in_seconds")].count("\n") + 1
    record(timed != text and [b.split(":")[1] for b in found] == [str(line)],
           "planted: a CP-SAT call with max_time_in_seconds is reported", "; ".join(found) or "not reported")
    untimed = text.replace("max_deterministic_time:{effort},", "", 1)
    got = guards.cp_sat_unbounded(untimed)
    record(untimed != text and "no max_deterministic_time" in got,
           "planted: a CP-SAT call without max_deterministic_time is reported", got or "not reported")
    at = text.index("        let out = Command::new(&runner)")
    plants = {"a Command waited on with wait_timeout": "        let st = child.wait_timeout(Duration::from_secs(600));",
              "an Instant's elapsed time compared to a Duration": "        if start.elapsed() > Duration::from_secs(60) {}",
              "a deadline Instant::now() + a Duration": "        let deadline = Instant::now() + Duration::from_secs(60);"}
    for what, ln in plants.items():
        copy = text[:at] + ln + "\n" + text[at:]
        found = guards.scan_rust_text(copy, rel)
        n = text[:at].count("\n") + 1
        record([b.split(":")[1] for b in found] == [str(n)], f"planted: {what} is reported by the Rust scan",
               "; ".join(found) or "not reported")
    quiet = ['        println!("{:.2} s", start.elapsed().as_secs_f64());   // not max_time_in_seconds',
             "        let solve_ms = start.elapsed().as_millis();", "    /* a timeout would be wall clock */"]
    copy = text[:at] + "\n".join(quiet) + "\n" + text[at:]
    found = guards.scan_rust_text(copy, rel)
    record(not found, "an Instant used only to print elapsed time, and a comment naming a limit, are not findings",
           "; ".join(found))


if __name__ == "__main__":
    count_limits()
    hang_guards()
    table()
    source_scan()
    rust_scan()
    finish()
