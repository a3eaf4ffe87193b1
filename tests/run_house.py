#!/usr/bin/env python3
"""House rules, each with its test (the `house` stage).

(a) `.gitignore` hides *.spef, *.def and *.log (routed and extracted results, logs), and every file under
    tests/cases and tests/fixtures is tracked: `git ls-files --others` there, with and without the ignored
    files, is empty. The same function run on a scratch repository (build/house/scratch_git) holding an untracked
    input and an ignored log in tests/cases must report both, and not its committed (force-added) fixture.
(b) `.ci/run` works with HOME set to an empty folder: flow/deps.sh installs the Debian packages the project's
    scripts call (its --list) and checks the image's tools. Every command the sources run (the Makefile,
    .ci/run, tests/run_all.sh, the shell, Python, Tcl and Rust sources git knows, their #! interpreters) that
    resolves to a file a Debian package owns (`dpkg -S`) must be a package on that list; the scan must report a
    planted Python (subprocess.run, a function imported from subprocess under another name, os.execvp), shell and
    Makefile source running `diff` (diffutils, not on the list). deps.sh run with HOME
    empty passes and installs nothing on this machine (the dpkg database before and after is compared); `make` with
    HOME empty is run by tests/run_fresh_make.py.
(c) The README's solver sentence (issue 34): the number of placement records CP-SAT proved optimal, of all, equals
    crates/cells/placements/*.place's; a copy of the records with one decision flipped must differ.
(d) The README's transistor counts of its schematics equal the CDLs' (check_readme_counts).
"""
import ast
import os
import re
import shutil

from checks import REPO, empty_home_env, finish, readme_figure, readme_text, record, step
import guards

WD = os.path.join(REPO, "build", "house")
IGNORED = ("*.spef", "*.def", "*.log")
TRACKED_DIRS = ("tests/cases", "tests/fixtures")
PLANTED_CMD, PLANTED_PKG = "diff", "diffutils"   # a command every Debian has (Priority: required) and we never run


def git(*args, cwd=REPO):
    env = {k: v for k, v in os.environ.items() if not k.startswith("GIT_")}
    return guards.capture(["git", *args], "command", cwd=cwd, env=env)


# ---------------------------------------------------------------- (a) .gitignore and tracked test inputs

def untracked(repo, dirs=TRACKED_DIRS):
    """Files under `dirs` git does not track: untracked ones and ignored ones."""
    found = set()
    for extra in ([], ["--ignored"]):
        r = git("ls-files", "--others", *extra, "--exclude-standard", "--", *dirs, cwd=repo)
        if r.returncode != 0:
            raise RuntimeError(f"git ls-files in {repo}: {r.stderr.strip()}")
        found |= {ln for ln in r.stdout.splitlines() if ln}
    return sorted(found)


def ignored(repo, path):
    return git("check-ignore", "-q", "--no-index", path, cwd=repo).returncode == 0


def check_gitignore():
    step("(a) .gitignore and tracked test inputs")
    samples = [p.replace("*", stem) for p in IGNORED for stem in ("top", "tests/cases/x", "build_elsewhere/y")]
    missed = [s for s in samples if not ignored(REPO, s)]
    record(not missed, "gitignore hides *.spef *.def *.log", f"{len(samples) - len(missed)} of {len(samples)} sample "
           f"names ignored" + (f"; not ignored: {', '.join(missed)}" if missed else ""))
    # The same check on names that must stay visible: it can tell the two apart.
    kept = ["lib/lef/orslice.lef", "lib/liberty/x.lib", "tests/cases/x.toml", "x.deflate", "x.logic"]
    wrong = [s for s in kept if ignored(REPO, s)]
    record(not wrong, "gitignore keeps sources visible", f"ignored: {', '.join(wrong)}" if wrong else
           f"{len(kept)} source names not ignored")
    tracked_hidden = git("ls-files", "-ci", "--exclude-standard").stdout.split()
    step(f"committed files the patterns match (they stay tracked): {', '.join(tracked_hidden) or 'none'}")
    left = untracked(REPO)
    record(not left, "tests/cases and tests/fixtures fully tracked",
           f"untracked or ignored: {', '.join(left)}" if left else f"git ls-files --others (with --ignored) under "
           f"{' '.join(TRACKED_DIRS)}: empty")

    # The same function on a scratch repository with one tracked input, one force-added fixture, and then an
    # untracked input and an ignored log: it must report exactly the last two.
    sg = os.path.join(WD, "scratch_git")
    shutil.rmtree(sg, ignore_errors=True)
    os.makedirs(os.path.join(sg, "tests", "cases"))
    shutil.copy(os.path.join(REPO, ".gitignore"), sg)
    ident = ["-c", "user.name=orslice tests", "-c", "user.email=tests@orslice.invalid"]
    for name in ("kept.toml", "fixture.log"):
        with open(os.path.join(sg, "tests", "cases", name), "w") as f:
            f.write("committed\n")
    steps = [git("init", "-q", cwd=sg), git("add", ".gitignore", "tests/cases/kept.toml", cwd=sg),
             git("add", "-f", "tests/cases/fixture.log", cwd=sg), git(*ident, "commit", "-q", "-m", "scratch", cwd=sg)]
    bad = [r.stderr.strip() for r in steps if r.returncode != 0]
    for name in ("new_input.toml", "run.log"):
        with open(os.path.join(sg, "tests", "cases", name), "w") as f:
            f.write("not committed\n")
    got = untracked(sg) if not bad else []
    want = ["tests/cases/new_input.toml", "tests/cases/run.log"]
    record(not bad and got == want, "untracked check reports a scratch repo's untracked input and ignored log",
           f"git: {bad}" if bad else f"reported {got}, expected {want}")


# ---------------------------------------------------------------- (b) Debian packages and an empty HOME

def deps_list():
    r = guards.capture([os.path.join(REPO, "flow", "deps.sh"), "--list"], "command")
    if r.returncode != 0:
        raise RuntimeError(f"flow/deps.sh --list: {r.stderr.strip()}")
    return r.stdout.split()


_builtin = {}


def shell_builtin(word):
    if word not in _builtin:
        r = guards.capture(["bash", "-c", f"type -t -- {word}"], "command")
        _builtin[word] = r.stdout.strip() in ("builtin", "keyword")
    return _builtin[word]


def _skeleton(s):
    """Shell text with quoted literals, ${...} and $((...)) reduced to placeholder words, and command
    substitutions ($(...), backquotes, also inside double quotes) opened as separate commands."""
    out, i, n, dq = [], 0, len(s), False
    while i < n:
        c = s[i]
        if c == "\\":
            i += 2
            continue
        if not dq and c == "'":
            j = s.find("'", i + 1)
            i = n if j < 0 else j + 1
            out.append("Q")
            continue
        if c == '"':
            dq = not dq
            out.append("Q" if dq else "")
            i += 1
            continue
        if s.startswith("$((", i):
            j = s.find("))", i)
            i = n if j < 0 else j + 2
            out.append("V")
            continue
        if s.startswith("${", i):
            j = s.find("}", i)
            i = n if j < 0 else j + 1
            out.append("V")
            continue
        if s.startswith("$(", i):
            depth, j = 1, i + 2
            while j < n and depth:
                depth += {"(": 1, ")": -1}.get(s[j], 0)
                j += 1
            out.append(" ; " + _skeleton(s[i + 2:j - 1]) + " ; ")
            i = j
            continue
        if dq:
            i += 1              # literal text inside double quotes: not a command
            continue
        out.append(c)
        i += 1
    return "".join(out).replace("{}", "Q")


WRAPPERS = {"env": (), "xargs": ("-P", "-n", "-I", "-L", "-s", "-d", "-E", "-a"), "nice": ("-n",),
            "nohup": (), "timeout": ("-s", "-k"), "taskset": (), "exec": ()}
KEYWORDS = {"if", "then", "else", "elif", "do", "while", "until", "!", "time"}


def shell_commands(text):
    """Command names (and absolute paths) a shell text runs, by position: first word of every simple command,
    after assignments, keywords and wrappers (env, xargs, exec, nice, timeout ...), which count themselves."""
    found = []
    for seg in re.split(r"[;&|(){}`\n]", _skeleton(text)):
        words = seg.split()
        while words:
            w = words.pop(0)
            if re.fullmatch(r"[A-Za-z_]\w*\+?=.*", w) or w in KEYWORDS or re.fullmatch(r"\d*[<>].*", w):
                continue
            if w in WRAPPERS:
                if w != "exec":
                    found.append(w)
                takes = WRAPPERS[w]
                while words and (words[0].startswith("-") or "=" in words[0] or w == "timeout" and words[0][:1].isdigit()):
                    opt = words.pop(0)
                    if opt in takes and words:
                        words.pop(0)
                if w == "taskset" and words:
                    words.pop(0)    # the CPU mask
                continue
            if w.startswith("/") or re.fullmatch(r"[A-Za-z][\w.+-]*", w) and not shell_builtin(w):
                found.append(w)
            break
    return found


def _strip_comments(text):
    keep = []
    for ln in text.splitlines():
        if ln.lstrip().startswith("#"):
            continue
        keep.append(re.sub(r"(^|\s)#[^'\"]*$", "", ln))   # a trailing comment without quotes in it
    return "\n".join(keep).replace("\\\n", " ")


def make_commands(text):
    """Commands a Makefile runs: its recipes and $(shell ...) calls (by /bin/sh), with its variables expanded."""
    text = text.replace("\\\n", " ")
    var = {}
    for m in re.finditer(r"^(?:export\s+)?([A-Za-z_]\w*)\s*(?:\?=|:=|::=|=)[ \t]*(.*)$", text, re.M):
        var.setdefault(m.group(1), m.group(2).split("#")[0].strip())

    def expand(s, depth=0):
        s = s.replace("$$", "\0")
        s = re.sub(r"\$\(shell\s", "$(", s)          # make's shell call is a command substitution
        for _ in range(12):                         # until nested variables and functions are all expanded
            s = re.sub(r"\$[({]([A-Za-z_]\w*)[)}]", lambda m: var.get(m.group(1), "V").replace("$(shell ", "$("), s)
            # make's own text functions run no command: $(strip X) is X, any other one a word
            s = re.sub(r"\$\((strip|if|filter|filter-out|subst|patsubst|addprefix|addsuffix|sort|word|words|firstword"
                       r"|lastword|findstring|notdir|dir|basename|join|or|and|foreach|wildcard|error|warning|info)\s([^()]*)\)",
                       lambda m: m.group(2) if m.group(1) == "strip" else "V", s)
        return s.replace("\0", "$")

    found = ["/bin/sh"]        # make runs every recipe and $(shell) through it
    for ln in text.splitlines():
        if ln.startswith("\t"):
            found += shell_commands(expand(ln.lstrip("\t").lstrip("@+-")))
        elif "$(shell" in ln:
            for m in re.finditer(r"\$\(shell\s+([^)]*)\)", ln):
                found += shell_commands(expand(m.group(1)))
    return found


def python_wrappers(text, known=()):
    """Functions whose first parameter is the argv of a process call (flow/guards.py process_call), or of a call of
    a KNOWN wrapper, in their body (guards.start, guards.run -> start, guards.capture -> run, signoff._run), and
    names bound to a KNOWN wrapper (checks.run_tool = guards.capture)."""
    tree = ast.parse(text)
    names = guards.imported_names(tree)
    found = set()
    for fn in ast.walk(tree):
        if (isinstance(fn, ast.Assign) and len(fn.targets) == 1 and isinstance(fn.targets[0], ast.Name)
                and isinstance(fn.value, (ast.Name, ast.Attribute)) and guards.process_call(fn.value, names, known)):
            found.add(fn.targets[0].id)
        if isinstance(fn, ast.FunctionDef) and fn.args.args:
            p0 = fn.args.args[0].arg
            if any(isinstance(c, ast.Call) and guards.process_call(c.func, names, known) and c.args
                   and isinstance(c.args[0], ast.Name) and c.args[0].id == p0 for c in ast.walk(fn)):
                found.add(fn.name)
    return found


def python_commands(text, wrappers=()):
    """Commands a Python source runs: the first element of the argv of a subprocess call or of a wrapper's (a
    literal, or a name bound to one), the command line of os.system / shell=True, the names given to which/_tool."""
    tree = ast.parse(text)
    names = guards.imported_names(tree)
    consts, lists = {}, {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Assign):
            for t in node.targets:
                if isinstance(t, ast.Name):
                    if isinstance(node.value, ast.Constant) and isinstance(node.value.value, str):
                        consts.setdefault(t.id, []).append(node.value.value)
                    elif isinstance(node.value, (ast.List, ast.Tuple)):
                        lists.setdefault(t.id, []).append(node.value)
        elif isinstance(node, ast.For) and isinstance(node.target, ast.Name) and isinstance(node.iter, (ast.List, ast.Tuple)):
            consts.setdefault(node.target.id, []).extend(
                e.value for e in node.iter.elts if isinstance(e, ast.Constant) and isinstance(e.value, str))

    def strings(e):
        if isinstance(e, ast.Constant) and isinstance(e.value, str):
            return [e.value]
        if isinstance(e, ast.Name):
            return consts.get(e.id, [])
        return []

    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Call) or not node.args:
            continue
        f = node.func
        name = f.attr if isinstance(f, ast.Attribute) else f.id if isinstance(f, ast.Name) else ""
        arg = node.args[0]
        if name in ("which", "_tool"):
            found += strings(arg)
            continue
        how = guards.process_call(f, names, wrappers)
        if not how:
            continue
        # os.exec* / os.posix_spawn* name the program first, os.spawn* after the mode; the others take an argv
        at = 0 if how.startswith(("os.exec", "os.posix_spawn")) else 1 if how.startswith("os.spawn") else None
        if at is not None:
            found += strings(node.args[at]) if len(node.args) > at else []
            continue
        argv = [arg] if isinstance(arg, (ast.List, ast.Tuple)) else lists.get(arg.id, []) if isinstance(arg, ast.Name) else []
        for lst in argv:
            if lst.elts:
                found += strings(lst.elts[0])
        shell = how in guards.SHELL_TEXT or any(k.arg == "shell" and isinstance(k.value, ast.Constant) and k.value.value
                                                for k in node.keywords)
        if shell:
            for s in strings(arg):
                found += shell_commands(s)
    return [c.split()[0] for c in found if c.strip()]


def commands_in(path, wrappers=()):
    """The commands one source file runs, by its kind (and its #! line)."""
    with open(path, errors="replace") as f:
        text = f.read()
    base = os.path.basename(path)
    found = []
    first = text.split("\n", 1)[0]
    if first.startswith("#!"):
        words = first[2:].split()
        found += words[:1] + (words[1:2] if words[:1] == ["/usr/bin/env"] else [])
    if base == "Makefile" or base.endswith(".mk"):
        found += make_commands(text)
    elif base.endswith(".py"):
        found += python_commands(text, wrappers)
    elif base.endswith(".tcl"):
        found += re.findall(r"\bexec\s+([^\s\];]+)", _strip_comments(text))
    elif base.endswith(".rs"):
        found += re.findall(r'Command::new\("([^"]+)"\)', text)
    elif base.endswith(".sh") or re.match(r"#!.*\b(ba)?sh\b", first):
        found += shell_commands(_strip_comments(text))
    return found


_owner = {}


def debian_package(cmd):
    """The Debian package owning the file `cmd` runs (PATH lookup, symlinks and alternatives followed), or None."""
    if cmd in _owner:
        return _owner[cmd]
    path = cmd if cmd.startswith("/") else shutil.which(cmd)
    pkg = None
    if path and os.path.isfile(path):
        cands = [path, os.path.realpath(path)]
        for p in list(cands):     # merged /usr: dpkg knows a file under one of its two names
            for a, b in (("/bin/", "/usr/bin/"), ("/sbin/", "/usr/sbin/")):
                if p.startswith(a):
                    cands.append(b + p[len(a):])
                elif p.startswith(b):
                    cands.append(a + p[len(b):])
        for p in cands:
            r = guards.capture(["dpkg", "-S", p], "command")
            owners = [ln.split(": ", 1)[0] for ln in r.stdout.splitlines() if ": " in ln and not ln.startswith("diversion")]
            if r.returncode == 0 and owners:
                pkg = owners[0].split(",")[0].split(":")[0].strip()
                break
    _owner[cmd] = pkg
    return pkg


def scan(paths, listed):
    """({command: package} of the Debian commands found, [(command, package, file) not on the list])."""
    deb, missing, wrappers = {}, [], set()
    texts = []
    for p in paths:
        if p.endswith(".py"):
            with open(p) as f:
                texts.append(f.read())
    while True:                 # wrappers of wrappers, until no new one appears
        more = set().union(*(python_wrappers(t, wrappers) for t in texts)) - wrappers
        if not more:
            break
        wrappers |= more
    for p in paths:
        for c in commands_in(p, wrappers):
            pkg = debian_package(c)
            if pkg is None:
                continue
            deb[c] = pkg
            if pkg not in listed:
                missing.append((c, pkg, os.path.relpath(p, REPO)))
    return deb, sorted(set(missing))


def project_sources():
    r = git("ls-files", "--cached", "--others", "--exclude-standard")
    out = []
    for rel in sorted(set(r.stdout.splitlines())):
        p = os.path.join(REPO, rel)
        if not os.path.isfile(p) or rel.startswith("tests/cases/"):
            continue
        if rel in ("Makefile", ".ci/run") or rel.endswith((".py", ".sh", ".tcl", ".rs")):
            out.append(p)
    return out


def check_debian_list():
    step("(b) Debian packages the sources run")
    listed = deps_list()
    srcs = project_sources()
    deb, missing = scan(srcs, listed)
    for c in sorted(deb):
        step(f"  {c} -> {deb[c]}")
    record(not missing and deb, "every Debian command the sources run is on deps.sh's list",
           "; ".join(f"{c} ({p}) in {f}" for c, p, f in missing) if missing else
           f"{len(deb)} commands from {len(srcs)} sources, packages {' '.join(sorted(set(deb.values())))}; list: "
           f"{' '.join(listed)}")

    # Planted: the same scan on sources running a Debian command that is not on the list.
    pd = os.path.join(WD, "planted")
    os.makedirs(pd, exist_ok=True)
    planted = {
        "planted.py": f'import subprocess\ncmd = ["{PLANTED_CMD}", "-u", "a", "b"]\nsubprocess.run(cmd, check=False)\n',
        "planted_import.py": f'from subprocess import run as go\ngo(["{PLANTED_CMD}", "a", "b"])\n',
        "planted_exec.py": f'import os\nos.execvp("{PLANTED_CMD}", ["{PLANTED_CMD}", "a", "b"])\n',
        "planted.sh": f'#!/bin/sh\nchanged=$({PLANTED_CMD} -q a b) || echo "differ: $changed"\n',
        "Makefile": f"CMP ?= {PLANTED_CMD}\ncheck:\n\t@$(CMP) -u a b | tee report.txt\n",
    }
    for name, text in planted.items():
        path = os.path.join(pd, name)
        with open(path, "w") as f:
            f.write(text)
        _, miss = scan([path], listed)
        hit = [m for m in miss if m[0] == PLANTED_CMD]
        record(PLANTED_PKG not in listed and hit and hit[0][1] == PLANTED_PKG and len(miss) == 1,
               f"scan reports a planted {name} running {PLANTED_CMD}",
               f"reported {miss}" + (f"; {PLANTED_PKG} is on the list: the plant proves nothing" if PLANTED_PKG in listed else ""))


def dpkg_state():
    r = guards.capture(["dpkg-query", "-W", "-f", "${Package} ${Version} ${db:Status-Status}\\n"], "command")
    return r.stdout


def check_empty_home():
    step("(b) deps.sh and the build with HOME empty")
    home = os.path.join(WD, "empty_home")
    shutil.rmtree(home, ignore_errors=True)
    os.makedirs(home)
    env = empty_home_env(home)
    listed = deps_list()
    before = dpkg_state()
    r = guards.capture([os.path.join(REPO, "flow", "deps.sh")], "command", cwd=REPO, env=env)
    after = dpkg_state()
    installed = {ln.split()[0] for ln in after.splitlines() if ln.endswith(" installed")}
    absent = [p for p in listed if p not in installed]
    said = "nothing to install" in r.stdout
    record(r.returncode == 0 and before == after and not absent and said,
           "deps.sh with HOME empty installs nothing here",
           f"rc={r.returncode}; dpkg database {'unchanged' if before == after else 'CHANGED'}; "
           f"{len(listed) - len(absent)} of {len(listed)} listed packages installed"
           + (f" (not: {' '.join(absent)})" if absent else "") + f"; {(r.stdout + r.stderr).strip().splitlines()[:1]}")

    # Not a gate (a property of the image): rustup's proxy alone does not find its toolchain under an empty HOME.
    # In a HOME of its own: the proxy leaves an empty .rustup behind.
    bare_home = os.path.join(WD, "empty_home_bare")
    shutil.rmtree(bare_home, ignore_errors=True)
    os.makedirs(bare_home)
    bare = guards.capture(["cargo", "--version"], "cargo", env=dict(env, HOME=bare_home))
    shutil.rmtree(bare_home, ignore_errors=True)
    why = [ln for ln in (bare.stdout + bare.stderr).splitlines() if ln.startswith(("error", "cargo"))][:1]
    step(f"note: cargo --version with HOME empty and no RUSTUP_HOME: rc={bare.returncode} {why}")

    # `make` itself with HOME empty (cargo --version, the workspace built, crates fetched under HOME) is the fresh-make
    # stage's: tests/run_fresh_make.py runs the README's make that way, on a copy of the tree (one cargo build from
    # scratch, not two)
    shutil.rmtree(home, ignore_errors=True)


# ---------------------------------------------------------------- (c) the README's solver claim (issue 34)
SOLVER_CLAIM = re.compile(r"CP-SAT proves the optimum of its model for (\d+)\s+of the (\d+) library records")


def optimal_counts(readme_text, records):
    """(stated (proven, total), the records' (proven, total)) of the README's solver sentence and RECORDS
    {cell: text of its .place}; stated is None when the sentence is not there."""
    m = SOLVER_CLAIM.search(readme_text)
    proven = sum(1 for t in records.values() if re.search(r"^optimal true$", t, re.M))
    return ((int(m.group(1)), int(m.group(2))) if m else None), (proven, len(records))


def check_solver_claim():
    step("(c) the README's count of proven-optimal placement records against the records")
    pdir = os.path.join(REPO, "crates", "cells", "placements")
    records = {f: open(os.path.join(pdir, f)).read() for f in sorted(os.listdir(pdir)) if f.endswith(".place")}
    readme = open(os.path.join(REPO, "README.md")).read()
    stated, real = optimal_counts(readme, records)
    record(stated == real, "README: the proven-optimal placement records it counts are the records'",
           f"README {stated}, records {real} (optimal true, of all)")
    # planted: one record more proven than the README says must differ
    one = sorted(records)[0]
    flip = {"optimal false": "optimal true", "optimal true": "optimal false"}
    planted = dict(records, **{one: re.sub(r"^optimal (true|false)$", lambda m: flip[m.group(0)], records[one], flags=re.M)})
    got = optimal_counts(readme, planted)
    record(got[0] != got[1], f"planted: {one}'s optimal flag flipped in a copy of the records -> the README's count differs",
           f"README {got[0]}, records {got[1]}")


FET = re.compile(r"^[XM]\S*\s.*\bsky130_fd_pr__[np]fet_\w+", re.I)


def cdl_fets(path, subckt=None):
    """Transistors of a hand-written CDL: the fet lines of SUBCKT (default: the subckt named as the file), else of
    the whole file."""
    text = open(path).read()
    name = subckt or os.path.splitext(os.path.basename(path))[0]
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    body = m.group(1) if m else text
    return sum(1 for ln in body.splitlines() if FET.match(ln.strip()))


def check_readme_counts():
    """(d) Every transistor count the README gives for a schematic ('`schematics/x.cdl` ..., N T') is the CDL's own
    (issue 41: one stayed at 27 after the cell grew to 33); a README copy with one count changed must differ."""
    flat = readme_text()
    stated = re.findall(r"`schematics/(\w+)\.cdl`[^.;]{0,60}?\b(\d+) T\b", flat)
    record(len(stated) >= 3, "README: its schematics' transistor counts found", f"{len(stated)}: {stated}")
    for name, n in stated:
        readme_figure(f"schematics/{name}.cdl has the transistors the README counts",
                      rf"`schematics/{name}\.cdl`[^.;]{{0,60}}?\b(\d+) T\b",
                      [str(cdl_fets(os.path.join(REPO, "schematics", f"{name}.cdl")))])


def main():
    os.makedirs(WD, exist_ok=True)
    check_gitignore()
    check_debian_list()
    check_empty_home()
    check_solver_claim()
    check_readme_counts()
    finish()


if __name__ == "__main__":
    main()
