"""Pieces of bench pi's network against Magic's own resistance extraction.

    python3 layout/pi_magic.py [--dir build/pi/magic]     # make pi-magic; bench pi runs it too

The pieces (PIECES), each cut out of the drawing by a window (um):
- spine: unit A's common-source spine (net cs0) from row 0's bus to its
  common-source line: the metal 3 bus's stub, its 3 x 3 via3 landing, the
  metal 4 spine (1.2 um x 85.6 um, past the landings of rows 1 to 3, dead
  ends here) and the 3 x 6 via3 landing on the metal 3 line;
- rail: the last link of every array row 0 tail's path to the pins (net
  vss): row 0's metal 2 rail from x -10.5 um to its stack at the vss spines
  (via2 and via3, 36 cuts each, the metal 4 spine), the via4 pair up to the
  left metal 5 spine, a vss pin piece, where the probe sits.

- Magic: the drawn cell build/layout/txout.mag flattened, everything outside
  the window erased and, inside it, every layer the piece does not use (no
  other net there touches it); a `res:force@` label at one end (FORCE) and a
  `res:drive@` label at the other (DRIVE); `extract` in the tech file's
  style ngspice(hrhc) (the high-resistance variant, whose metal and via
  values are the technology LEF's but metal 5's 0.036 against 0.0358 ohm/sq),
  then `extresist`: Magic's own tile resistances and cut counts of that
  geometry, written to pi_piece.res.ext.
- The solver: layout/pi_net.py on the same window of the network that
  layout/txout.tcl writes (build/layout/txout_pi.txt), at the same variant's
  sheet and cut values, 1 A into the force end (a strip 0.05 um deep), the
  drive end held at 0 V.

Both resistances are printed; they must agree within TOL_PCT. Magic's
extresist lumps a via array at one node, its centre: where the current
enters an array along its length (the rail piece: 3.6 um of via2 and via3
along the rail) it reads the metal up to that centre, a few % more than
the solver, which spreads the current over the array. Exits 2 with one line
on stderr when either can't be made (no drawing, no network, no Magic, a
garbled or missing .res.ext, no path between the two labels).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import pi_net  # noqa: E402

NET = "cs0"
WINDOW = (-10.6, 17.0, -8.3, 105.0)
FORCE = ("metal3", (-8.35, 18.2, -8.3, 19.0))      # row 0's bus, cut end
DRIVE = ("metal3", (-8.35, 101.25, -8.3, 102.75))  # the common-source line, cut end
KEEP = ("metal3", "via3", "metal4")
# name: (net, window, force, drive, layers kept, what it is)
PIECES = {
    "spine": (NET, WINDOW, FORCE, DRIVE, KEEP,
              "cs0's spine from row 0's bus to its common-source line (metal 3, via3, metal 4)"),
    "rail": ("vss", (-19.5, -3.0, -10.5, 2.5), ("metal2", (-10.55, -0.5, -10.5, 1.5)),
             ("metal5", (-18.7, 0.05, -15.3, 1.23)),
             ("metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"),
             "row 0's vss rail from x -10.5 um to the left metal 5 spine, a vss pin piece "
             "(metal 2, via2, metal 3, via3, metal 4, via4, metal 5)"),
}
TOL_PCT = 5.0
LAYOUT = os.path.join(ROOT, "build", "layout")
NETWORK = os.path.join(LAYOUT, "txout_pi.txt")
TECH = os.path.join("sky130A", "libs.tech", "magic", "sky130A.tech")
MAGICRC = os.path.join("sky130A", "libs.tech", "magic", "sky130A.magicrc")


class MagicError(Exception):
    pass


def script(layout_dir, window, force, drive, keep=KEEP, cell="txout"):
    """The Magic Tcl that cuts the piece out of CELL and runs extresist."""
    x1, y1, x2, y2 = window
    fx = (force[1][0] + force[1][2]) / 2.0, (force[1][1] + force[1][3]) / 2.0
    dx = (drive[1][0] + drive[1][2]) / 2.0, (drive[1][1] + drive[1][3]) / 2.0
    return f"""# written by layout/pi_magic.py: a piece of {cell} and Magic's extresist on it
units microns
addpath {layout_dir}
load {cell}
select top cell
flatten pi_piece
load pi_piece
select top cell
lassign [box values] bx1 by1 bx2 by2
foreach r [list [list $bx1 $by1 {x1} $by2] [list {x2} $by1 $bx2 $by2] \\
              [list {x1} $by1 {x2} {y1}] [list {x1} {y2} {x2} $by2]] {{
    box {{*}}$r
    erase
}}
box {x1} {y1} {x2} {y2}
erase *,{",".join("-" + k for k in keep)}
select top cell
erase labels
box {fx[0]} {fx[1]} {fx[0]} {fx[1]}
label {{res:force@}} c {force[0]}
box {dx[0]} {dx[1]} {dx[0]} {dx[1]}
label {{res:drive@}} c {drive[0]}
extract style ngspice(hrhc)
extract all
ext2sim labels on
ext2sim
extresist tolerance 0.001
extresist simplify off
extresist all
quit -noprompt
"""


def read_res_ext(text, where="res.ext"):
    """(nodes, [(a, b, ohm)]) of a Magic .res.ext: its rnode and resist lines."""
    nodes, res = set(), []
    for no, raw in enumerate(text.splitlines(), 1):
        t = raw.split()
        if not t:
            continue
        if t[0] == "rnode" and len(t) >= 2:
            nodes.add(t[1].strip('"'))
        elif t[0] == "resist":
            if len(t) != 4:
                raise MagicError(f"{where} line {no}: garbled: {raw.strip()}")
            try:
                v = float(t[3])
            except ValueError:
                raise MagicError(f"{where} line {no}: garbled value: {raw.strip()}")
            if not v > 0:
                raise MagicError(f"{where} line {no}: not a positive resistance: {raw.strip()}")
            res.append((t[1].strip('"'), t[2].strip('"'), v))
        elif t[0] in ("scale", "killnode", "fet", "device", "attr", "node"):
            continue
        else:
            raise MagicError(f"{where} line {no}: garbled: {raw.strip()}")
    if not res:
        raise MagicError(f"{where}: no resist lines (Magic extracted no network)")
    return nodes, res


def resistance(res, a, b):
    """The resistance (ohm) between nodes a and b of a resistor list."""
    names = sorted({n for r in res for n in r[:2]})
    if a not in names or b not in names:
        raise MagicError(f"no resistor reaches {a if a not in names else b}")
    adj = {n: set() for n in names}
    for p, q, _ in res:
        adj[p].add(q)
        adj[q].add(p)
    seen, todo = {a}, [a]
    while todo:
        for m in adj[todo.pop()] - seen:
            seen.add(m)
            todo.append(m)
    if b not in seen:
        raise MagicError(f"no path between {a} and {b} in Magic's network")
    names = sorted(seen)
    res = [r for r in res if r[0] in seen]
    ix = {n: k for k, n in enumerate(names)}
    G = np.zeros((len(names), len(names)))
    for p, q, v in res:
        i, j = ix[p], ix[q]
        if i == j:
            continue
        G[i, i] += 1 / v
        G[j, j] += 1 / v
        G[i, j] -= 1 / v
        G[j, i] -= 1 / v
    keep = [k for k in range(len(names)) if k != ix[b]]
    rhs = np.zeros(len(names))
    rhs[ix[a]] = 1.0
    Gk = G[np.ix_(keep, keep)]
    try:
        v = np.linalg.solve(Gk, rhs[keep])
    except np.linalg.LinAlgError:
        raise MagicError(f"no path between {a} and {b} in Magic's network")
    return float(v[keep.index(ix[a])])


def magic_resistance(work, layout_dir=LAYOUT, window=WINDOW, force=FORCE, drive=DRIVE, keep=KEEP,
                     cell="txout"):
    """Magic's extresist resistance (ohm) between the force and drive labels
    of the piece."""
    root = os.environ.get("PDK_ROOT", "")
    rc = os.path.join(root, MAGICRC)
    if not os.path.isfile(rc):
        raise MagicError(f"no Magic start-up file at {rc}")
    if not os.path.isfile(os.path.join(layout_dir, cell + ".mag")):
        raise MagicError(f"no drawing {cell}.mag in {layout_dir}: run make layout")
    if shutil.which("magic") is None:
        raise MagicError("no magic on PATH")
    os.makedirs(work, exist_ok=True)
    for f in os.listdir(work):
        if f.startswith("pi_piece."):
            os.remove(os.path.join(work, f))
    with open(os.path.join(work, "cut.tcl"), "w") as f:
        f.write(script(os.path.abspath(layout_dir), window, force, drive, keep, cell))
    with open(os.path.join(work, "magic.log"), "w") as log:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "cut.tcl"], cwd=work,
                           stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    if r.returncode != 0:
        raise MagicError(f"magic exited {r.returncode} (log {work}/magic.log)")
    path = os.path.join(work, "pi_piece.res.ext")
    if not os.path.isfile(path):
        raise MagicError(f"Magic wrote no {path} (log {work}/magic.log)")
    with open(path) as f:
        _, res = read_res_ext(f.read(), path)
    return resistance(res, "res:force@", "res:drive@")


def tech_values(tech_path):
    """Sheet (ohm/sq, the LEF's layer names) and cut (ohm, the LEF's cut
    names) resistances of the tech file's high-resistance variant: those
    Magic's extraction in style ngspice(hrhc) uses."""
    t = pi_net.read_tech_extract(tech_path, pi_net.HIGH)
    sheet = {pi_net.LEF_LAYER[k]: t["sheet"][v] for k, v in pi_net.TECH_SHEET.items()}
    cut = {pi_net.LEF_CUT[k]: t["contact"][v] for k, v in pi_net.TECH_CUT.items()}
    return sheet, cut


def solver_resistance(network, tech_path, net=NET, window=WINDOW, force=FORCE, drive=DRIVE):
    """layout/pi_net.py's resistance of the same piece, at the same values."""
    sheet, cut = tech_values(tech_path)
    recs = pi_net.read(network)
    return pi_net.two_point(pi_net.clip(recs, net, window), net, sheet, cut, force, drive)


def check(work, network=NETWORK, layout_dir=LAYOUT, tech=None):
    """{piece: (Magic's ohm, the solver's ohm, % apart)}; raises when a
    piece's two are more than TOL_PCT apart or either can't be made."""
    tech = tech or os.path.join(os.environ.get("PDK_ROOT", ""), TECH)
    out = {}
    for name, (net, window, force, drive, keep, _) in PIECES.items():
        rm = magic_resistance(os.path.join(work, name), layout_dir, window, force, drive, keep)
        rs = solver_resistance(network, tech, net, window, force, drive)
        pct = 100.0 * abs(rs - rm) / rm
        if pct > TOL_PCT:
            raise MagicError(f"piece {name} reads {rm:.4f} ohm in Magic's extresist and {rs:.4f} ohm in "
                             f"the solver, {pct:.2f} % apart (more than {TOL_PCT:g} %)")
        out[name] = (rm, rs, pct)
    return out


def describe(res):
    """Comment lines, one a piece."""
    out = []
    for name, (rm, rs, pct) in res.items():
        net, w, _, _, _, what = PIECES[name]
        out.append(f"# Magic cross-check, piece {name}: {what}, window x {w[0]:g}..{w[2]:g}, "
                   f"y {w[1]:g}..{w[3]:g} um, the tech file's ngspice(hrhc) values: Magic's extresist "
                   f"{rm:.4f} ohm, layout/pi_net.py {rs:.4f} ohm ({pct:.2f} % apart; at most {TOL_PCT:g} %)")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "pi", "magic"))
    ap.add_argument("--network", default=NETWORK)
    a = ap.parse_args(argv)
    try:
        res = check(os.path.abspath(a.dir), a.network)
    except (MagicError, pi_net.NetError, OSError, subprocess.SubprocessError) as e:
        print(f"pi_magic: {e}", file=sys.stderr)
        return 2
    for line in describe(res):
        print(line)
    for name, (rm, rs, _) in res.items():
        print(f"{name}_magic_ohm = {rm:.5f}")
        print(f"{name}_solver_ohm = {rs:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
