"""A Liberty reader of the independent Liberty check (tests/libtruth.py): its own parser, so that a fault of
sim/liberty.py (which writes the files) or of a reader it shares cannot hide in both.

read(path) -> Group of the library: .name ("library"), .args, .attrs (name -> list of values, in order), .groups
(nested Groups, in order), .line (where the group opens). Values are strings with their quotes taken off;
complex attributes (index_1("..."), values("...", "...")) are lists of strings. Numbers are parsed by the caller:
nums("0.1, 0.2") -> [0.1, 0.2]. A file that does not parse raises LibError("file:line: what").
"""
import re


class LibError(Exception):
    pass


class Group:
    def __init__(self, name, args, line):
        self.name, self.args, self.line = name, args, line
        self.attrs, self.groups = {}, []

    def get(self, key, default=None):
        v = self.attrs.get(key)
        return v[0] if v else default

    def all(self, name):
        return [g for g in self.groups if g.name == name]

    def one(self, name):
        gs = self.all(name)
        return gs[0] if gs else None

    def __repr__(self):
        return f"{self.name}({', '.join(self.args)})@{self.line}"


_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text, path):
    line, pos = 1, 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise LibError(f"{path}:{line}: cannot read {text[pos:pos + 20]!r}")
        s = m.group(0)
        if not (s[0].isspace() or s.startswith("/*") or s.startswith("//") or s == "\\\n"):
            yield s, line
        line += s.count("\n")
        pos = m.end()


def _unq(s):
    return s[1:-1] if len(s) >= 2 and s[0] == '"' and s[-1] == '"' else s


def parse(text, path="<text>"):
    toks = list(_tokens(text, path))
    i = 0

    def need(what):
        nonlocal i
        if i >= len(toks):
            raise LibError(f"{path}:{toks[-1][1] if toks else 1}: file ends where {what} belongs")
        t = toks[i]
        i += 1
        return t

    def args():
        # after "(": values up to ")"
        out = []
        while True:
            t, ln = need("')'")
            if t == ")":
                return out
            if t == ",":
                continue
            if t in "{};:(":
                raise LibError(f"{path}:{ln}: unexpected {t!r} in an argument list")
            out.append(_unq(t))

    def body(g):
        nonlocal i
        while True:
            t, ln = need("'}'")
            if t == "}":
                return
            if t in "{}();:,":
                raise LibError(f"{path}:{ln}: unexpected {t!r}")
            nxt, ln2 = need("':' or '('")
            if nxt == ":":
                v, ln3 = need("a value")
                if v in "{}();:,":
                    raise LibError(f"{path}:{ln3}: attribute {t} has no value")
                semi, ln4 = need("';'")
                if semi != ";":
                    raise LibError(f"{path}:{ln4}: expected ';' after {t} : {v}, got {semi!r}")
                g.attrs.setdefault(t, []).append(_unq(v))
            elif nxt == "(":
                a = args()
                after, ln3 = need("'{' or ';'")
                if after == "{":
                    sub = Group(t, a, ln)
                    body(sub)
                    g.groups.append(sub)
                elif after == ";":
                    g.attrs.setdefault(t, []).append(a)
                else:
                    raise LibError(f"{path}:{ln3}: expected '{{' or ';' after {t}(...), got {after!r}")
            else:
                raise LibError(f"{path}:{ln2}: expected ':' or '(' after {t}, got {nxt!r}")

    t, ln = need("library")
    if t != "library":
        raise LibError(f"{path}:{ln}: expected 'library', got {t!r}")
    if need("'('")[0] != "(":
        raise LibError(f"{path}:{ln}: expected '(' after library")
    lib = Group("library", args(), ln)
    t, ln = need("'{'")
    if t != "{":
        raise LibError(f"{path}:{ln}: expected '{{' after library(...)")
    body(lib)
    if i != len(toks):
        raise LibError(f"{path}:{toks[i][1]}: text after the library group")
    return lib


def read(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise LibError(f"{path}:1: {e.strerror}")
    return parse(text, path)


def nums(s):
    if isinstance(s, list):
        s = ",".join(s)
    try:
        return [float(x) for x in s.replace(" ", "").split(",") if x != ""]
    except ValueError:
        raise LibError(f"not a list of numbers: {s[:40]!r}")


class Table:
    """index_1 x index_2 (or index_1 alone) and values[i][j] of a table group; the template's index when the table
    gives none."""
    def __init__(self, g, templates):
        tpl = templates.get(g.args[0]) if g.args else None
        def idx(k):
            v = g.get(f"index_{k}") or (tpl.get(f"index_{k}") if tpl else None)
            return nums(v) if v else None
        self.name, self.line = g.name, g.line
        self.i1, self.i2 = idx(1), idx(2)
        rows = [nums(r) for r in g.attrs["values"][0]] if "values" in g.attrs else []
        if not rows:
            raise LibError(f"line {g.line}: table {g.name} has no values")
        if self.i2 is None and len(rows) == 1:
            rows = [[v] for v in rows[0]]          # 1-D: one row of len(index_1)
        if len(rows) != len(self.i1) or any(len(r) != (len(self.i2) if self.i2 else 1) for r in rows):
            raise LibError(f"line {g.line}: table {g.name} is not {len(self.i1)} x {len(self.i2) if self.i2 else 1}")
        self.v = rows

    def at(self, i, j=0):
        return self.v[i][j]


def templates(lib):
    return {g.args[0]: g for g in lib.groups if g.name in ("lu_table_template", "power_lut_template") and g.args}


def header_comment(path):
    """The text of the file's leading /* ... */ comment (the characterizer states its netlists there)."""
    with open(path) as f:
        text = f.read()
    m = re.match(r"\s*/\*(.*?)\*/", text, re.S)
    return m.group(1) if m else ""
