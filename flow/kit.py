"""The process kit, named in one place for the Python side (sim/, flow/, tests/).

orslice is drawn, checked and simulated for one kit: sky130A (rules/sky130A.toml is its rule table). The
environment names the kit as the kit's own installs do: PDK (the kit) and PDK_ROOT (the folder holding it). PDK
unset or empty means this kit, as in flow/deps.sh (`${PDK:-$KIT}`), which checks it for the Makefile and gives the
Makefile its PDK default (`flow/deps.sh --kit`). Every path into the kit is kit_path(...).
"""
import os

NAME = "sky130A"   # the only kit the rule table, the schematics and the benches are written for


class KitError(Exception):
    """PDK names another kit, or PDK_ROOT does not hold it: one line naming the variable and its value."""


def kit_dir():
    """$PDK_ROOT/$PDK, after checking PDK is the kit orslice supports and the folder exists."""
    pdk = os.environ.get("PDK") or NAME     # empty is unset, as flow/deps.sh reads it
    if pdk != NAME:
        raise KitError(f"PDK={pdk}: orslice supports only the kit {NAME}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set (the folder holding the kit)")
    d = os.path.join(root, pdk)
    if not os.path.isdir(d):
        raise KitError(f"PDK_ROOT={root}: no kit folder {d}")
    return d


def kit_path(*rel):
    """A path inside the kit; the file itself is checked by whoever opens it."""
    return os.path.join(kit_dir(), *rel)
