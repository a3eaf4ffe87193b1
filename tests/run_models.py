#!/usr/bin/env python3
"""The FET-only model include of sim/bench.py gives the same simulation as the kit's whole .lib section.

For every corner of sim/bench.py (tt, ss, ff): the FET include holds the section's .param lines and includes in
the kit's order, and drops only the non-FET continuous model files and the legacy discrete includes.
For tt and ss (the corners the tests simulate; ff follows the same rule): one transient of schematics/xor2.cdl (both inputs toggling,
2 fF load) with `.lib combined/sky130.lib.spice <corner>` and with the FET-only include; the wrdata
waveforms (output and supply current) must be byte-identical.  Planted fault (so the comparison can fail):
the ss deck run with the tt FET include must differ.  Also prints the CPU time of one ngspice start with each.
Writers at once on an empty folder (issue 15: a fresh clone's make stopped with FileNotFoundError in fet_models,
whose temporary file was named by the process id alone while sim/characterize.py calls it from threads): WRITERS
threads (released together by a barrier) and WRITERS processes (started, then released together) calling
fet_models for one section into a fresh empty folder, and WRITERS threads of flow/atomic.py write_atomic on one
path, in rounds: every writer must succeed, the file must be one writer's whole text and no temporary
file may be left.  Planted faults: the judge of those rounds refuses one failed writer, a file one byte short and a
leftover temporary; a write_atomic whose write fails leaves the old file and no temporary.
Prints PASS/FAIL lines and `N passed, N failed`.  Work files under build/models/test/.
"""
import os
import resource
import shutil
import subprocess
import sys
import tempfile
import threading

from checks import REPO, finish, record, step
from atomic import write_atomic  # flow/atomic.py (checks puts flow/ on the path)
import guards

sys.path.insert(0, os.path.join(REPO, "sim"))
import bench  # noqa: E402

WD = os.path.join(REPO, "build", "models", "test")
WRITERS = 8    # the 6 threads on an empty folder failed 2 to 4 of 6 with the old code
# rounds of threads: with the pid-named temporary 15 of 20 runs of 4 rounds lost a writer, 23 of 23 runs of 20
# rounds (78 to 150 of 160 writers succeeded); a round of processes costs WRITERS Python starts
THREAD_ROUNDS = 20
PROCESS_ROUNDS = 4


def deck(corner, lib, out):
    c = bench.CORNERS[corner]
    v = c["vdd"]
    return "\n".join([
        f"* models equivalence, corner {corner}", lib, bench.include_line(os.path.join(REPO, "schematics", "xor2.cdl")),
        f".temp {c['temp']}", f"Vvpwr vpwr 0 {v}",
        f"Va a 0 pulse(0 {v} 1n 50p 50p 2n 4.1n)", f"Vb b 0 pulse(0 {v} 3n 50p 50p 4n 8.1n)",
        "Xdut a b x vpwr 0 xor2", "Cx x 0 2f",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "tran 5p 18n 0 10p",
        f"wrdata {out} v(x) i(vvpwr)", ".endc", ".end"]) + "\n"


def run(corner, lib, name):
    out = os.path.join(WD, name + ".dat")
    if os.path.exists(out):
        os.remove(out)
    t0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench.run_ngspice(deck(corner, lib, out), WD, name)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - t0
    return open(out, "rb").read(), cpu


def section(lib):
    """(kept, dropped) lines of kit section LIB, includes made absolute, in file order."""
    src = bench.kit_file("libs.tech", "combined", "sky130.lib.spice")
    kept, dropped, inside = [], [], False
    for ln in open(src):
        t = ln.split()
        if t[:2] == [".lib", lib]:
            inside = True
        elif inside and t[:1] == [".endl"]:
            break
        elif inside and t[:1] == [".param"]:
            kept.append(ln.strip())
        elif inside and t[:1] == [".include"]:
            rel = t[1].strip('"')
            (kept if rel.startswith("continuous/") and os.path.basename(rel) not in bench.NON_FET else dropped).append(
                f".include {os.path.join(os.path.dirname(src), rel)}")
    return kept, dropped


def empty_folder(tag):
    return tempfile.mkdtemp(prefix=f"race_{tag}_", dir=WD)


def together(n, fn):
    """fn(i) for i < n on n threads released at once by a barrier: [its result or the exception it raised]."""
    out, bar = [None] * n, threading.Barrier(n)

    def one(i):
        bar.wait()
        try:
            out[i] = fn(i)
        except Exception as e:       # a writer's failure is a result to count, not the end of the test
            out[i] = e
    ts = [threading.Thread(target=one, args=(i,)) for i in range(n)]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    return out


def judge(results, path, wholes):
    """One round of writers of PATH: (writers that succeeded, PATH holds one of `wholes` entire, names left beside
    it). A writer succeeded if it returned PATH (fet_models) or None (write_atomic)."""
    ok = sum(1 for r in results if r in (path, None))
    try:
        with open(path, "rb") as f:
            whole = f.read() in wholes
    except OSError:
        whole = False
    return ok, whole, sorted(set(os.listdir(os.path.dirname(path))) - {os.path.basename(path)})


def rounds(tag, n_rounds, run_round):
    """n_rounds rounds of run_round(folder) -> (results, path, wholes), each on a fresh empty folder: (passed, detail)."""
    oks = wholes = 0
    left, errs = [], []
    for _ in range(n_rounds):
        d = empty_folder(tag)
        results, path, want = run_round(d)
        ok, whole, rest = judge(results, path, want)
        oks, wholes, left = oks + ok, wholes + whole, left + rest
        errs += [(str(r).strip().splitlines() or [repr(r)])[-1][:120] for r in results if r not in (path, None)]
        shutil.rmtree(d)
    n = n_rounds * WRITERS
    return (oks == n and wholes == n_rounds and not left,
            f"{oks} of {n} writers succeeded ({n_rounds} rounds x {WRITERS}), file whole in {wholes} of {n_rounds} rounds, "
            f"{len(left)} other files left{': ' + ', '.join(left[:3]) if left else ''}"
            f"{'; first error: ' + errs[0] if errs else ''}")


def fet_threads(lib, want):
    def run_round(d):
        return together(WRITERS, lambda i: bench.fet_models(lib, out_dir=d)), os.path.join(d, os.path.basename(want)), \
            {open(want, "rb").read()}
    return rounds("threads", THREAD_ROUNDS, run_round)


def fet_processes(lib, want):
    # each process imports bench, then waits for its line on stdin: all are released together once all have started
    code = (f"import sys; sys.path.insert(0, {os.path.join(REPO, 'sim')!r}); import bench; sys.stdin.readline(); "
            f"print(bench.fet_models({lib!r}, out_dir=sys.argv[1]))")

    def run_round(d):
        ps = [guards.start([sys.executable, "-c", code, d], "script", stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                           stderr=subprocess.PIPE, text=True) for _ in range(WRITERS)]
        for p in ps:
            p.stdin.write("go\n")
            p.stdin.close()
        results = []
        for p in ps:
            try:
                rc = guards.wait(p)                       # its output is one short line: no pipe fills
                out, err = p.stdout.read(), p.stderr.read()
            except guards.HangGuardError as e:            # a hung writer fails the round
                rc, out, err = -1, "", str(e)
            results.append(out.strip() if rc == 0 else RuntimeError(err.strip() or f"exit {rc}"))
        return results, os.path.join(d, os.path.basename(want)), {open(want, "rb").read()}
    return rounds("processes", PROCESS_ROUNDS, run_round)


def helper_threads():
    # distinct, long contents (str and bytes) so an interleaved or cut write is not one writer's whole text
    texts = [chr(ord("a") + i) * 200_000 + "\n" if i % 2 else bytes([ord("A") + i]) * 200_000 for i in range(WRITERS)]
    wholes = {t.encode() if isinstance(t, str) else t for t in texts}

    def run_round(d):
        path = os.path.join(d, "shared.txt")
        return together(WRITERS, lambda i: write_atomic(path, texts[i])), path, wholes
    return rounds("helper", THREAD_ROUNDS, run_round)


def pid_named(path, data):
    """The writer sim/bench.py had before issue 15 (planted): one temporary name per process, shared by its threads."""
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "wb") as f:
        f.write(data)
    os.replace(tmp, path)


def held_renames(write):
    """WRITERS threads write their own text to one path with write(path, text), every rename held (os.replace
    waits on a barrier) until all have written their temporary file: the race's worst interleaving, every time.
    (writers that succeeded, file whole, names left beside it)."""
    d = empty_folder("held")
    path = os.path.join(d, "shared.txt")
    texts = [bytes([ord("a") + i]) * 100_000 for i in range(WRITERS)]
    bar, real = threading.Barrier(WRITERS), os.replace

    def held(src, dst):
        bar.wait()
        return real(src, dst)

    def one(i):
        try:
            return write(path, texts[i])
        except BaseException:
            bar.abort()          # a writer that fails before its rename must not hold the others
            raise
    os.replace = held
    try:
        res = together(WRITERS, one)
    finally:
        os.replace = real
    out = judge(res, path, set(texts))
    shutil.rmtree(d)
    return out


def planted_faults():
    """The judge refuses each way a round can go wrong, just past its limit; a failed write leaves the old file."""
    d = empty_folder("planted")
    path, text = os.path.join(d, "shared.txt"), b"x" * 1000
    write_atomic(path, text)
    good = [None] * WRITERS
    record(judge(good, path, {text}) == (WRITERS, True, []), "planted: the judge passes a clean round",
           f"{judge(good, path, {text})}")
    ok, _, _ = judge([OSError("planted")] + good[1:], path, {text})
    record(ok == WRITERS - 1, "planted: the judge counts one failed writer", f"{ok} of {WRITERS} succeeded")
    with open(path, "wb") as f:
        f.write(text[:-1])
    _, whole, _ = judge(good, path, {text})
    record(not whole, "planted: the judge refuses a file one byte short", f"{len(text) - 1} of {len(text)} bytes")
    with open(path + ".0.tmp", "wb") as f:
        f.write(text)
    _, _, rest = judge(good, path, {text})
    record(rest == ["shared.txt.0.tmp"], "planted: the judge reports a leftover temporary file", f"{rest}")
    shutil.rmtree(d)
    d = empty_folder("planted")
    path = os.path.join(d, "shared.txt")
    write_atomic(path, text)
    try:
        write_atomic(path, 12345)       # not str or bytes: the write fails after the temporary file exists
        raised = "no error"
    except TypeError as e:
        raised = f"TypeError: {e}"
    left = sorted(os.listdir(d))
    record(raised.startswith("TypeError") and open(path, "rb").read() == text and left == ["shared.txt"],
           "planted: a write_atomic whose write fails leaves the old file whole and no temporary file",
           f"{raised}; files: {left}")
    shutil.rmtree(d)


def main():
    os.makedirs(WD, exist_ok=True)
    step(f"{WRITERS} writers at once on an empty folder")
    want = bench.fet_models("tt", out_dir=empty_folder("single"))    # one writer alone: the whole text
    ok, detail = fet_threads("tt", want)
    record(ok, f"{WRITERS} threads calling fet_models(tt) at once on an empty folder all succeed, one whole file", detail)
    ok, detail = fet_processes("tt", want)
    record(ok, f"{WRITERS} processes calling fet_models(tt) at once on an empty folder all succeed, one whole file", detail)
    shutil.rmtree(os.path.dirname(want))
    ok, detail = helper_threads()
    record(ok, f"{WRITERS} threads of write_atomic on one path all succeed, the file one writer's whole text", detail)
    ok, whole, left = held_renames(write_atomic)
    record(ok == WRITERS and whole and not left, f"{WRITERS} writers of write_atomic with every rename held until all "
           "have written: none lost, one whole file", f"{ok} of {WRITERS} succeeded, whole {whole}, left {left}")
    ok, whole, left = held_renames(pid_named)
    record(ok < WRITERS, "planted: the old pid-named temporary loses writers under the same interleaving",
           f"{ok} of {WRITERS} succeeded")
    planted_faults()
    for corner, cc in bench.CORNERS.items():
        kept, dropped = section(cc["lib"])
        got = [ln for ln in open(bench.fet_models(cc["lib"])).read().splitlines() if not ln.startswith("*")]
        bad_drop = [d for d in dropped if "/continuous/" in d and os.path.basename(d) not in bench.NON_FET]
        record(got == kept and any("models_fet" in k for k in kept) and not bad_drop,
               f"{corner}: FET include = the section's params and FET includes in order ({len(kept)} kept, "
               f"{len(dropped)} non-FET includes dropped)", "" if got == kept else f"differs: {set(got) ^ set(kept)}")
    for corner in ("tt", "ss"):
        step(f"{corner}: full kit section vs FET-only include")
        try:
            full, c_full = run(corner, bench.lib_line(corner, full=True), f"{corner}_full")
            fet, c_fet = run(corner, bench.lib_line(corner, full=False), f"{corner}_fet")
        except bench.BenchError as e:
            record(False, f"{corner}: both model sets simulate", str(e)[:300])
            continue
        record(full == fet and len(full) > 1000, f"{corner}: FET-only include gives byte-identical waveforms",
               f"{len(full)} bytes; ngspice CPU {c_full:.1f} s (whole section) vs {c_fet:.1f} s (FET only)")
        if corner == "ss":
            wrong, _ = run("ss", f".include {bench.fet_models('tt')}", "ss_with_tt_models")
            record(wrong != full, "planted fault: the ss deck with the tt FET models differs (the comparison can fail)",
                   f"{len(wrong)} vs {len(full)} bytes")
    finish()


if __name__ == "__main__":
    main()
