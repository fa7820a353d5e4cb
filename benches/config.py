"""What the benches read from the sign-off configuration, so that no list is
restated: the leaf cells and the drawn output stage (signoff/lane.toml,
[library] cells and [[cell]] entries) and the corners (signoff/lane.limits.toml,
the locked copy of the specification's limits).

    import config
    config.cells()        # leaf cells ['ckbuf', 'dcc', ...], the configuration's order
    config.drawn()        # ['txout']: listed cells drawn whole, with their own [[cell]]
    config.schematic("txout")   # ['spice/txout.sp', 'spice/cmlmux4.sp', ...]
    config.bench_cells("levels")  # a [[bench]]'s cell list
    config.write_netlist(path, extracted=None)   # the cell netlist of a run outside signoff
    config.bench_netlist(path, workdir)   # the netlist a bench includes: fingers merged
    config.corners()      # {'tt_1v80_25C': ('tt', 1.8, 25, 'typical', 'typical'), ...}

A leaf cell is one whose schematic is its own spice/NAME.sp. The output stage
txout is listed too, since it is drawn whole in Magic; its [[cell]] entry gives
its layout and its schematic as a list (its own file, then its children's). A
bench that names txout gets its extraction from $SIGNOFF_NETLIST under signoff.
Outside signoff, write_netlist() writes every leaf cell from spice/ and then
txout once: its schematic spice/txout.sp, or with extracted=PATH an extracted
netlist (build/extracted/txout.spice from `signoff extract signoff/txout.toml
txout`) in its place, never both.

An extracted txout holds one MOSFET instance a drawn finger (1481 of them);
benches/mergefingers.py merges parallel fingers into m-multiplied instances,
which BSIM4 simulates alike (its docstring gives why), at a seventh of the
cost. Its res_generic_po segments are bodies only (capacitance-only
extraction, a body-only kit model): benches/termheads.py gives each the two
heads measured on the drawn GDS (build/layout/txout.gds), as the kit's corner
parameters, the same fold in both paths below. write_netlist() does so for an extracted netlist outside signoff, and
bench_netlist() for $SIGNOFF_NETLIST under signoff: the bench includes the
merged copy in its own run folder and prints how many fingers it merged.
"""
import os
import re
import tomllib

import mergefingers
import termheads

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LANE_TOML = os.path.join(ROOT, "signoff", "lane.toml")
LIMITS_TOML = os.path.join(ROOT, "signoff", "lane.limits.toml")
SPICE = os.path.join(ROOT, "spice")

_SUBCKT = re.compile(r"(?im)^\s*\.subckt\s+(\S+)")


class ConfigError(KeyError):
    """The configuration or a netlist named by it is not what the benches need."""


def _load(path):
    with open(path, "rb") as f:
        return tomllib.load(f)


def _listed(path):
    lib = _load(path).get("library", {})
    c = lib.get("cells")
    if not c:
        raise ConfigError(f"{path} lists no [library] cells")
    return list(c)


def _entries(path):
    return {e["name"]: e for e in _load(path).get("cell", [])}


def drawn(path=LANE_TOML):
    """Listed cells with a [[cell]] entry that gives a layout (the output stage)."""
    listed = _listed(path)
    return [n for n, e in _entries(path).items() if e.get("layout") and n in listed]


def cells(path=LANE_TOML):
    """The leaf cells of the lane: [library] cells without the drawn parents."""
    parents = set(drawn(path))
    return [c for c in _listed(path) if c not in parents]


def schematic(name, path=LANE_TOML):
    """The schematic files of a listed cell, relative to the project root: its
    [[cell]] schematic list, or [library] schematic with {cell} filled in."""
    e = _entries(path).get(name, {})
    if name not in _listed(path):
        raise ConfigError(f"{name} is not a listed cell of {path}")
    s = e.get("schematic", _load(path).get("library", {}).get("schematic"))
    if not s:
        raise ConfigError(f"{path} gives no schematic for {name}")
    files = [s] if isinstance(s, str) else list(s)
    return [f.replace("{cell}", name) for f in files]


def bench_cells(bench, path=LANE_TOML):
    """The cell list of a [[bench]] of the configuration."""
    for b in _load(path).get("bench", []):
        if b.get("name") == bench:
            c = b.get("cell", [])
            return [c] if isinstance(c, str) else list(c)
    raise ConfigError(f"{path} has no [[bench]] {bench}")


def subckts(text):
    """Names of the subcircuits a netlist text defines, in order (lower case)."""
    return [m.lower() for m in _SUBCKT.findall(text)]


def netlist_kind(text, name="txout", path=LANE_TOML):
    """'schematic' when the .subckt name of a netlist text instantiates the
    children its schematic list names (cmlmux4, ...), 'extracted' when it holds
    no such instance (a flat extraction); ConfigError when it defines none."""
    m = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s(.*?)^\s*\.ends", text)
    if not m:
        raise ConfigError(f"the netlist defines no .subckt {name}")
    kids = {os.path.splitext(os.path.basename(f))[0].lower() for f in schematic(name, path)[1:]}
    body = re.sub(r"\n\+", " ", m.group(1))
    used = {ln.split()[-1].lower() for ln in body.splitlines()
            if ln.strip()[:1] in ("x", "X") and "=" not in ln.split()[-1]}
    return "schematic" if used & kids else "extracted"


def netlist_text(extracted=None, path=LANE_TOML):
    """(text, label) of the cell netlist of a run outside signoff: every leaf cell
    from spice/, then the drawn output stage once, from its schematic
    (spice/txout.sp; label 'schematic') or from the extracted netlist at
    'extracted' (label 'extracted PATH'). Raises ConfigError when the extracted
    file is missing, defines no .subckt txout, or a subcircuit would be defined
    twice."""
    parts, label = [], None
    for c in cells(path):
        with open(os.path.join(SPICE, c + ".sp")) as f:
            parts.append(f"* ---- {c}: spice/{c}.sp\n" + f.read() + "\n")
    for d in drawn(path):
        own = schematic(d, path)[0]
        if extracted:
            src = os.path.abspath(extracted)
            if not os.path.isfile(src):
                raise ConfigError(f"extracted netlist {extracted} not found (make extract writes "
                                  f"build/extracted/{d}.spice)")
            label = f"extracted {os.path.relpath(src, ROOT)}"
        else:
            src = os.path.join(ROOT, own)
            label = "schematic"
        with open(src) as f:
            body = f.read()
        if d not in subckts(body):
            raise ConfigError(f"{src} defines no .subckt {d}")
        if extracted:
            body, note = merge_drawn(body, d)
            if note:
                label += f"; {note}"
        parts.append(f"* ---- {d}: {label} ({os.path.relpath(src, ROOT)})\n" + body + "\n")
    text = "".join(parts)
    names = subckts(text)
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise ConfigError("the cell netlist would define " + ", ".join(twice) + " twice")
    return text, label or "schematic"


def drawn_heads(name="txout", path=LANE_TOML):
    """{(w, l): heads} of the res_generic_po bodies of a drawn cell, measured on
    the GDS that make layout writes beside its layout (benches/termheads.py).
    ConfigError when it is missing, stale or can't be read."""
    e = _entries(path).get(name, {})
    if not e.get("layout"):
        raise ConfigError(f"{path} gives no layout for {name}")
    try:
        return termheads.measure(termheads.layout_gds(os.path.join(ROOT, e["layout"])))
    except ValueError as err:
        raise ConfigError(f"{name}'s termination heads: {err}")


def merge_drawn(text, name="txout"):
    """(text, note): the drawn cell's parallel MOSFET fingers merged
    (benches/mergefingers.py), and each res_generic_po body given its two drawn
    heads (r=, benches/termheads.py: the capacitance-only extraction holds the
    body alone); note is None when it holds neither. ConfigError when its lines
    or the layout's heads can't be read."""
    try:
        merged, st = mergefingers.merge_text(text, name)
    except ValueError as e:
        raise ConfigError(f"{name}: {e}")
    notes = []
    if st["fingers"]:
        notes.append(f"{st['fingers']} MOSFET fingers merged into {st['instances']} "
                     f"instances (benches/mergefingers.py)")
    else:
        merged = text
    if termheads.MODEL in merged.lower():
        try:
            merged, n = termheads.fold_text(merged, name, drawn_heads(name))
        except ValueError as e:
            raise ConfigError(f"{name}: {e}")
        if n:
            notes.append(f"{n} res_generic_po segments given their drawn heads "
                         f"(benches/termheads.py)")
    if not notes:
        return text, None
    return merged, "; ".join(notes)


def bench_netlist(src, workdir, path=LANE_TOML):
    """(netlist path, label) of what a bench under signoff includes: src itself
    when its drawn cells are schematics, else a copy in workdir
    (cells_merged.spice) with each extracted drawn cell's fingers merged. The
    label is netlist_kind()'s, with the merge's note."""
    with open(src) as f:
        text = f.read()
    notes = []
    for d in drawn(path):
        if d in subckts(text) and netlist_kind(text, d, path) == "extracted":
            text, note = merge_drawn(text, d)
            if note:
                notes.append(note)
    if not notes:
        return src, netlist_kind(text, "txout", path)
    out = os.path.join(workdir, "cells_merged.spice")
    with open(out, "w") as f:
        f.write(text)
    return out, "extracted; " + "; ".join(notes)


def write_netlist(out, extracted=None, path=LANE_TOML):
    """Write netlist_text() to out; return its txout label ('schematic' or
    'extracted PATH')."""
    text, label = netlist_text(extracted, path)
    with open(out, "w") as f:
        f.write(text)
    return label


def corners(path=LIMITS_TOML):
    """name -> (process, vdd_v, temp_c, res, cap); res and cap 'typical' where
    the corner names none."""
    out = {}
    for c in _load(path).get("corner", []):
        out[c["name"]] = (c["process"], float(c["vdd"]), float(c["temp"]),
                          c.get("res", "typical"), c.get("cap", "typical"))
    if not out:
        raise ConfigError(f"{path} holds no [[corner]]")
    return out
