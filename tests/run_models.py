#!/usr/bin/env python3
"""The FET-only model include of sim/bench.py gives the same simulation as the kit's whole .lib section.

For every corner of sim/bench.py (tt, ss, ff): the FET include holds the section's .param lines and includes in
the kit's order, and drops only the non-FET continuous model files and the legacy discrete includes.
For tt and ss (the corners the tests simulate; ff follows the same rule): one transient of schematics/xor2.cdl (both inputs toggling,
2 fF load) with `.lib combined/sky130.lib.spice <corner>` and with the FET-only include; the wrdata
waveforms (output and supply current) must be byte-identical.  Planted fault (so the comparison can fail):
the ss deck run with the tt FET include must differ.  Also prints the CPU time of one ngspice start with each.
Prints PASS/FAIL lines and `N passed, N failed`.  Work files under build/models/test/.
"""
import os
import resource
import sys

from checks import REPO, finish, record, step

sys.path.insert(0, os.path.join(REPO, "sim"))
import bench  # noqa: E402

WD = os.path.join(REPO, "build", "models", "test")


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


def main():
    os.makedirs(WD, exist_ok=True)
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
