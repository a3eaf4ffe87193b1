"""The library cells' layouts as the views need them, and the comparison of a regenerated view with its committed
file. Used by flow/regen_views.py (`make views`), tests/run_views.py, tests/run_corners.py and
tests/run_fresh_make.py, so a check in CI and the build share one piece of code per idea.
stdlib only.
"""
import os

import guards
import signoff

FLOW = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(FLOW)


def orslice_exe():
    """The orslice binary: ORSLICE (the Makefile exports it), else this tree's debug build."""
    return os.environ.get("ORSLICE", os.path.join(REPO, "target", "debug", "orslice"))


def orslice(*args):
    """Runs the orslice binary, raising on failure."""
    r = guards.capture([orslice_exe(), *args], "orslice", cwd=REPO)
    if r.returncode != 0:
        # An ordinary exception: a job pool records it as that job's failure and carries on.
        raise RuntimeError(f"orslice {' '.join(args)} failed: {r.stderr.strip() or r.stdout.strip()}")
    return r.stdout


def stem(c):
    """The cell's build name (build/<stem>/): from its layout (a chain-less flip-flop's netlist is a wrapper)."""
    return os.path.basename(os.path.dirname(c["layout"]["gds"]))


def ensure_cell(c):
    """The cell's layout (build/<cell>/: gds, lef, tsv, as the cells stage leaves it) and its Magic-extracted
    netlist (build/<cell>/work/): built when missing or older than the orslice binary or the schematic,
    extracted (in canonical order: signoff.extract) when missing or older than the layout."""
    files = [os.path.join(REPO, c["layout"][k]) for k in ("gds", "lef", "tsv")]
    sch = os.path.join(REPO, "schematics", f"{stem(c)}.cdl")
    newest_src = max(os.path.getmtime(x) for x in (orslice_exe(), sch) if os.path.exists(x))
    how = "layout kept"
    if not all(os.path.isfile(f) and os.path.getmtime(f) >= newest_src for f in files):
        orslice("build", stem(c), "--out", os.path.dirname(os.path.dirname(files[0])))
        how = "layout built"
    # the Magic-extracted netlist of the layout (a wrapped chain-less bit's own: sim/characterize.py writes the
    # wrapper from it and from the pulsegen's when it reads the cell)
    sub = f"orslice_{stem(c)}"
    pex = os.path.join(os.path.dirname(files[0]), "work", f"{sub}.pex.spice")
    if not os.path.isfile(pex) or os.path.getmtime(pex) < os.path.getmtime(files[0]):
        signoff.extract(files[0], sub, os.path.dirname(pex))
        how += ", extracted"
    return how


def attempt(fn, *args):
    """fn(*args), or the exception it raised: a job pool reports it as that job's failure and carries on."""
    try:
        return fn(*args)
    except Exception as e:  # noqa: BLE001 - reported as that cell's failure
        return e


def first_difference(committed, new):
    """'' when the two texts are equal, else where they first differ (line number and both lines, shortened)."""
    if committed == new:
        return ""
    a, b = committed.splitlines(), new.splitlines()
    for i, (x, y) in enumerate(zip(a, b)):
        if x != y:
            return f"line {i + 1}: committed {x[:140]!r}, regenerated {y[:140]!r}"
    if len(a) != len(b):
        return f"committed {len(a)} lines, regenerated {len(b)}"
    return "line endings differ"


def file_difference(committed_path, new_path):
    """first_difference of two files; a missing file is a difference that names it."""
    for p in (committed_path, new_path):
        if not os.path.isfile(p):
            return f"{os.path.relpath(p, REPO)}: missing"
    with open(committed_path) as f, open(new_path) as g:
        return first_difference(f.read(), g.read())
