#!/usr/bin/env python3
"""PCell sweep sign-off: every device kind x 1..4 fingers x W {0.42,0.65,1.0} x two L, with taps, plus
taps, rings and via stacks. Magic DRC (full) and the KLayout deck must report zero errors; each device
cell must extract in Magic to the intended devices (kind, W, L, finger count) and match its one-device
reference netlist in netgen. Set BENCH=1 to print tool timings only."""
import os
import re
import time

from checks import REPO, finish, orslice, record, step
import signoff

OUT = os.path.join(REPO, "build", "sweep")


def parse_devices(spice):
    """(model, w, l) of every X device line in an extracted netlist (values in um as Magic writes)."""
    devs = []
    for line in open(spice):
        if line.startswith("X"):
            model = next(t for t in line.split() if t.startswith("sky130_fd_pr__"))
            w = re.search(r"\bw=([\d.]+)", line).group(1)
            l = re.search(r"\bl=([\d.]+)", line).group(1)
            devs.append((model, float(w), float(l)))
    return devs


def main():
    t = time.monotonic()
    step("sweep: generate + rule-check")
    print(orslice("build", "sweep", "--out", OUT).strip())
    gen_s = time.monotonic() - t
    gds = os.path.join(OUT, "pcell_sweep.gds")
    cells = open(os.path.join(OUT, "pcell_sweep.cells")).read().split()
    refs = {}
    for block in re.findall(r"^\* (\S+)\n(.*?\.ends\n)", open(os.path.join(OUT, "pcell_sweep.spice")).read(), re.S | re.M):
        refs[block[0]] = block[1]
    wd = os.path.join(OUT, "work")
    os.makedirs(wd, exist_ok=True)

    step("DRC: Magic (every cell, one session) and KLayout (the sweep array)")
    t = time.monotonic()
    jobs = [("magic-drc", signoff.magic_drc, (gds, cells + ["pcell_sweep_all"], wd)),
            ("klayout-drc", signoff.klayout_drc, (gds, "pcell_sweep_all", wd, 2))]
    res = signoff.run_parallel(jobs, 2)
    drc_s = time.monotonic() - t
    for label in ("magic-drc", "klayout-drc"):
        if isinstance(res[label], Exception):
            record(False, label, str(res[label]))
    if not isinstance(res["magic-drc"], Exception):
        for c, errs in sorted(res["magic-drc"].items()):
            record(not errs, f"magic-drc {c}", f"{len(errs)} errors " + "; ".join(sorted({r for r, _ in errs}))[:300])
    if not isinstance(res["klayout-drc"], Exception):
        errs = res["klayout-drc"]
        record(not errs, "klayout-drc pcell_sweep_all", f"{len(errs)} errors " + "; ".join(sorted({c for c, _ in errs}))[:300])

    step("extract + LVS of every device cell")
    t = time.monotonic()
    devices = [c for c in cells if c in refs]

    def one(cell):
        lay, _ = signoff.extract(gds, cell, wd)
        ref = os.path.join(wd, f"{cell}.ref.spice")
        with open(ref, "w") as f:
            f.write(f"* {cell} reference\n" + refs[cell])
        return parse_devices(lay), parse_devices(ref), signoff.lvs(lay, cell, ref, cell, wd)

    res = signoff.run_parallel([(c, one, (c,)) for c in devices])
    lvs_s = time.monotonic() - t
    for c in devices:
        r = res[c]
        if isinstance(r, Exception):
            record(False, f"lvs {c}", str(r))
            continue
        got, want, (ok, summary) = r
        record(sorted(got) == sorted(want), f"extract {c}", f"{len(got)} devices {sorted(set(got))}")
        record(ok, f"lvs {c}", summary)
    print(f"bench: sweep generate+check {gen_s:.1f} s; Magic+KLayout DRC {drc_s:.1f} s; "
          f"extract+LVS of {len(devices)} cells {lvs_s:.1f} s")
    finish()


if __name__ == "__main__":
    main()
