"""The DC network of the drawn output stage, solved from its own geometry.

layout/txout.tcl (make layout) writes build/layout/txout_pi.txt as it paints:
every li and metal rectangle and every via or contact region of the DC paths
(vss from each tail source to the vss pins, vdd from each mux load and
termination to the vdd pins, the common-source paths from the legs' cascodes
to the switch halves, the pad paths from the switch drains to the
terminations and pads, and each mux's own common-source line, pair links and
output lines), each device terminal (`term`: the licon row of a
source or drain stripe, or a resistor head) and the pins, in um. Lines:

    wire NET LAYER x1 y1 x2 y2 LABEL     LAYER locali, metal1 .. metal5
    via NET CUT x1 y1 x2 y2 LABEL        CUT mcon, via1 .. via4 (the layer pair above it)
    term NET DEVICE T STRIPE NF KIND x1 y1 x2 y2
                                         T s, d or r; KIND licon (on diffusion),
                                         pcon (licon on poly) or li (no cut:
                                         the device's own model holds it)
    pin NET LAYER x1 y1 x2 y2
    end

The solver (Network, solve() and flows()):
- every rectangle of one net and layer, with those it overlaps or abuts, is
  one plate, split into a grid of cells along the edges of their union's
  boundary and of the terminals and pins on it (lines closer than SNAP are
  one), no cell longer than HMAX (a cell's centre in a rectangle puts the cell
  in the plate); neighbouring
  cells are joined by the sheet resistance times the distance between their
  centres over the face they share (a plate fed across its width is solved
  as such);
- a via region of N cuts (Magic's squares-grid of the kit's tech file for
  that cut: border, size, spacing) joins each pair of overlapping cells of
  its two layers with N x (the share of the region that both cells overlap)
  cuts of the LEF's resistance a cut;
- a terminal of kind licon or pcon joins the device's node of each li cell
  under it through its share of the row's cuts at the tech file's contact
  resistance (the technology LEF gives none for licon; read_tech_contacts()
  takes the tech file's high-resistance variant); the device's current
  on that stripe (the current of the device times the fingers the stripe
  serves over all of its stripes on that net) splits over the cells by area;
- the pins of a net are held at 0 V over their whole drawn extent; a net with
  no pin (the common-source lines, a mux's own nets) is held at its largest
  sink's node, and its currents must balance (0.1 % of the largest, or
  IFLOOR);
- the linear system is solved by conjugate gradients with a Jacobi
  preconditioner to a relative residual of 1e-12.

Then for every element, its current: a wire's largest current across any
cross-section of its rectangle (sum of the magnitudes over the cells' faces of
that section) over the section's length, in mA/um, and a via region's total
current over its cuts, in mA a cut. A switched path (switched(): one solve
for each of its states, a period's equal parts) takes each section's and each
via's average and rms over the states. elements() judges the average against
the LEF's DCCURRENTDENSITY AVERAGE and the rms against its ACCURRENTDENSITY
RMS (read_lef_tech(): metals only; the limits' junction temperature read
from the LEF's comments), the higher share the element's figure; merge()
keeps each element's worst case. li1 and licon have no limit in the LEF: they
are listed, not counted. clip() and two_point() give the resistance of a
window of one net between two probes (layout/pi_magic.py's cross-check).
"""
import math
import os
import re

import numpy as np

LAYERS = ["locali", "metal1", "metal2", "metal3", "metal4", "metal5"]
LEF_LAYER = {"locali": "li1", "metal1": "met1", "metal2": "met2", "metal3": "met3",
             "metal4": "met4", "metal5": "met5"}
CUTS = {"mcon": ("locali", "metal1"), "via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"),
        "via3": ("metal3", "metal4"), "via4": ("metal4", "metal5")}
LEF_CUT = {"mcon": "mcon", "via1": "via", "via2": "via2", "via3": "via3", "via4": "via4"}
# Magic's squares-grid of sky130A.tech's cifoutput (um): border, cut size,
# spacing; licon is one rule on diffusion and on poly
GRID = {"licon": (0.0, 0.17, 0.17), "pcon": (0.0, 0.17, 0.17), "mcon": (0.0, 0.17, 0.19),
        "via1": (0.055, 0.15, 0.17), "via2": (0.04, 0.20, 0.20), "via3": (0.06, 0.20, 0.20),
        "via4": (0.19, 0.80, 0.80)}
TERM_KINDS = ("licon", "pcon", "li")
HMAX = 1.0          # um, the longest cell side
SNAP = 0.03         # um: grid lines closer than this are one line
EPS = 1e-6
IFLOOR = 1e-8      # A: a pinless net's currents balance within this (leakage) or 0.1 %


class NetError(Exception):
    """The network can't be read or solved: never a silent figure."""


# ---------------------------------------------------------------- technology
TJ = re.compile(r"\bTj\s*=\s*([-+]?[0-9.]+)\s*o?C\b")


def read_lef_tech(path):
    """The technology LEF's figures: {'sheet': {lef layer: ohm/sq}, 'cut':
    {lef cut: ohm}, 'dc': {layer or cut: DCCURRENTDENSITY AVERAGE}, 'rms':
    {layer: ACCURRENTDENSITY RMS}, 'tj': the junction temperature (C) that the
    comments of those lines state the limits at}; mA/um for routing layers,
    mA a cut for cut layers. A missing value, a garbled one, or a current
    limit with no junction temperature (or two) fails."""
    if not os.path.isfile(path):
        raise NetError(f"no technology LEF at {path}")
    sheet, cut, limit, rms, tjs = {}, {}, {}, {}, set()
    layer, ltype = None, None
    with open(path) as f:
        for line in f:
            body, _, comment = line.partition("#")
            t = body.split()
            if not t:
                continue
            if t[0] == "LAYER" and len(t) == 2 and layer is None:
                layer, ltype = t[1], None
            elif t[0] == "END" and len(t) >= 2 and t[1] == layer:
                layer = None
            elif layer and t[0] == "TYPE" and len(t) >= 2:
                ltype = t[1]
            elif layer and t[0] == "RESISTANCE":
                try:
                    if len(t) >= 3 and t[1] == "RPERSQ":
                        sheet[layer] = float(t[2])
                    elif len(t) >= 2 and ltype == "CUT":
                        cut[layer] = float(t[1])
                except ValueError:
                    raise NetError(f"{path}: garbled RESISTANCE of {layer}: {line.strip()}")
            elif layer and t[0] in ("DCCURRENTDENSITY", "ACCURRENTDENSITY"):
                want = "AVERAGE" if t[0] == "DCCURRENTDENSITY" else "RMS"
                if len(t) < 2 or t[1] != want:
                    continue
                try:
                    v = float(t[2])
                except (IndexError, ValueError):
                    raise NetError(f"{path}: garbled {t[0]} of {layer} (a table, or no value): {line.strip()}")
                (limit if want == "AVERAGE" else rms)[layer] = v
                m = TJ.search(comment)
                if not m:
                    raise NetError(f"{path}: {t[0]} of {layer} names no junction temperature: {line.strip()}")
                tjs.add(float(m[1]))
    for m in LEF_LAYER.values():
        if not sheet.get(m, 0) > 0:
            raise NetError(f"{path}: no RESISTANCE RPERSQ for {m}")
    for c in LEF_CUT.values():
        if not cut.get(c, 0) > 0:
            raise NetError(f"{path}: no RESISTANCE for cut layer {c}")
    for m in list(LEF_LAYER.values())[1:] + list(LEF_CUT.values()):
        if not limit.get(m, 0) > 0:
            raise NetError(f"{path}: no DCCURRENTDENSITY AVERAGE for {m}")
    for m in list(LEF_LAYER.values())[1:]:
        if not rms.get(m, 0) > 0:
            raise NetError(f"{path}: no ACCURRENTDENSITY RMS for {m}")
    if len(tjs) != 1:
        raise NetError(f"{path}: the current limits state {len(tjs)} junction temperatures ({sorted(tjs)}), not one")
    return {"sheet": sheet, "cut": cut, "dc": limit, "rms": rms, "tj": tjs.pop()}


def read_lef(path):
    """{lef layer: ohm/sq}, {lef cut: ohm}, {lef layer or cut: DC limit} of a
    technology LEF (mA/um for routing layers, mA a cut for cut layers)."""
    t = read_lef_tech(path)
    return t["sheet"], t["cut"], t["dc"]


# Magic's names in the tech file's extract section: licon on n diffusion
# (every device of the stage is an nfet) and on poly; the metals' sheets
TECH_CONTACT = {"licon": "ndc", "pcon": "pc"}
TECH_SHEET = {"locali": "allli", "metal1": "allm1", "metal2": "allm2", "metal3": "allm3",
              "metal4": "allm4", "metal5": "allm5"}
TECH_CUT = {"mcon": "mcon", "via1": "m2c", "via2": "m3c", "via3": "via3", "via4": "via4"}
HIGH = "hrhc"        # the extract style's high-resistance variant


def read_tech_extract(path, variant=HIGH):
    """The contact (ohm a cut) and sheet (ohm/sq) resistances of one variant
    of the Magic tech file's extract section (milliohm there): {'contact':
    {magic name: ohm}, 'sheet': {magic name: ohm/sq}}. A `variants` line
    names the variants the lines after it hold for; '*' is every one."""
    if not os.path.isfile(path):
        raise NetError(f"no Magic tech file at {path}")
    contact, sheet = {}, {}
    inside, on, seen = False, True, False
    with open(path) as f:
        for line in f:
            t = line.split("#", 1)[0].split()
            if not t:
                continue
            if t[0] == "extract" and len(t) == 1:
                inside = True
            elif inside and t[0] == "end":
                break
            elif inside and t[0] == "variants":
                names = "".join(t[1:])
                on = names == "*" or f"({variant})" in names.split(",")
                seen = seen or on and names != "*"
            elif inside and on and t[0] in ("contact", "resist") and len(t) >= 3:
                try:
                    v = float(t[2]) / 1000.0
                except ValueError:
                    if t[0] == "resist":
                        continue          # 'None' for the layers that carry no current
                    raise NetError(f"{path}: garbled contact line: {line.strip()}")
                key = t[1].split("/")[0].strip("()")
                for name in key.split(","):
                    (contact if t[0] == "contact" else sheet).setdefault(name, v)
    if not seen:
        raise NetError(f"{path}: its extract section has no variant ({variant})")
    for name in list(TECH_CONTACT.values()) + list(TECH_CUT.values()):
        if name not in contact:
            raise NetError(f"{path}: no contact resistance of {name} in variant ({variant})")
    for name in TECH_SHEET.values():
        if name not in sheet:
            raise NetError(f"{path}: no sheet resistance of {name} in variant ({variant})")
    return {"contact": contact, "sheet": sheet}


def read_tech_contacts(path, variant=HIGH):
    """Ohm a contact of licon on n diffusion (ndc: the nfets' source and drain
    stripes) and on poly (pc: the terminations' heads) in one variant of the
    Magic tech file's extract section: the high-resistance one unless told."""
    c = read_tech_extract(path, variant)["contact"]
    return {k: c[v] for k, v in TECH_CONTACT.items()}


def ncuts(kind, x1, y1, x2, y2):
    """Cuts Magic's squares-grid puts in a region (each axis:
    floor((L - 2 border + spacing) / (size + spacing)))."""
    b, s, p = GRID[kind]
    n = 1
    for L in (x2 - x1, y2 - y1):
        k = int(math.floor((L - 2 * b + p) / (s + p) + 1e-9))
        if k < 1:
            raise NetError(f"{kind} region {x1} {y1} {x2} {y2} holds no cut")
        n *= k
    return n


# ---------------------------------------------------------------- records
def _floats(tok, no, line):
    try:
        v = [float(x) for x in tok]
    except ValueError:
        raise NetError(f"line {no}: garbled number: {line}")
    if not all(math.isfinite(x) for x in v):
        raise NetError(f"line {no}: not a finite number: {line}")
    return v


def _rect(tok, no, line):
    x1, y1, x2, y2 = _floats(tok, no, line)
    if not (x2 > x1 and y2 > y1):
        raise NetError(f"line {no}: empty rectangle: {line}")
    return (x1, y1, x2, y2)


def parse(text, where="network"):
    """The records of a network text: {'wire', 'via', 'term', 'pin'} lists."""
    out = {"wire": [], "via": [], "term": [], "pin": []}
    ended = False
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if ended:
            raise NetError(f"{where} line {no}: text after 'end': {line}")
        t = line.split()
        k = t[0]
        if k == "end" and len(t) == 1:
            ended = True
        elif k == "wire" and len(t) == 8 and t[2] in LAYERS:
            out["wire"].append({"net": t[1], "layer": t[2], "r": _rect(t[3:7], no, line), "label": t[7]})
        elif k == "via" and len(t) == 8 and t[2] in CUTS:
            out["via"].append({"net": t[1], "cut": t[2], "r": _rect(t[3:7], no, line), "label": t[7]})
        elif k == "term" and len(t) == 11 and t[3] in ("s", "d", "r") and t[6] in TERM_KINDS:
            try:
                stripe, nf = int(t[4]), int(t[5])
            except ValueError:
                raise NetError(f"{where} line {no}: garbled stripe or finger count: {line}")
            if nf < 1 or not 0 <= stripe <= nf:
                raise NetError(f"{where} line {no}: stripe {stripe} of {nf} fingers: {line}")
            out["term"].append({"net": t[1], "dev": t[2], "t": t[3], "stripe": stripe, "nf": nf,
                                "kind": t[6], "r": _rect(t[7:11], no, line)})
        elif k == "pin" and len(t) == 7 and t[2] in LAYERS:
            out["pin"].append({"net": t[1], "layer": t[2], "r": _rect(t[3:7], no, line)})
        else:
            raise NetError(f"{where} line {no}: garbled: {line}")
    if not ended:
        raise NetError(f"{where} ends without 'end': unfinished (did make layout fail?)")
    if not out["term"]:
        raise NetError(f"{where}: no device terminals")
    return out


def read(path):
    if not os.path.isfile(path):
        raise NetError(f"no network file at {path} (make layout writes it)")
    with open(path) as f:
        return parse(f.read(), path)


def share(term, terms):
    """Fingers a stripe serves (a resistor head: one of its segments) over all
    its device's stripes of that terminal."""
    if term["t"] == "r":
        return 1.0 / sum(1 for o in terms if o["dev"] == term["dev"] and o["t"] == "r"
                         and o["net"] == term["net"])
    nf, i = term["nf"], term["stripe"]
    return ((i > 0) + (i < nf)) / float(nf)


# ---------------------------------------------------------------- grid
def _ov(a, b):
    x1, y1 = max(a[0], b[0]), max(a[1], b[1])
    x2, y2 = min(a[2], b[2]), min(a[3], b[3])
    return (x1, y1, x2, y2) if x2 > x1 + EPS and y2 > y1 + EPS else None


def _touch(a, b):
    x1, y1 = max(a[0], b[0]), max(a[1], b[1])
    x2, y2 = min(a[2], b[2]), min(a[3], b[3])
    return x2 >= x1 - EPS and y2 >= y1 - EPS and (x2 - x1 > EPS or y2 - y1 > EPS)


def _groups(rects):
    parent = list(range(len(rects)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    order = sorted(range(len(rects)), key=lambda i: rects[i][0])
    active = []
    for i in order:
        r = rects[i]
        active = [j for j in active if rects[j][2] >= r[0] - EPS]
        for j in active:
            if _touch(r, rects[j]):
                parent[find(i)] = find(j)
        active.append(i)
    g = {}
    for i in range(len(rects)):
        g.setdefault(find(i), []).append(i)
    return list(g.values())


def _boundary(rects):
    """x and y of the rectangles' edges that lie, at least in part, on the
    boundary of their union (an edge wholly inside another rectangle bounds
    nothing)."""
    xs, ys = [], []
    for k, r in enumerate(rects):
        for axis, (v, lo, hi) in enumerate([(r[0], r[1], r[3]), (r[2], r[1], r[3]),
                                            (r[1], r[0], r[2]), (r[3], r[0], r[2])]):
            side = -1 if axis in (0, 2) else 1
            cover = []
            for j, o in enumerate(rects):
                if j == k:
                    continue
                if axis < 2:
                    a, b, c, d = o[0], o[2], o[1], o[3]
                else:
                    a, b, c, d = o[1], o[3], o[0], o[2]
                # o covers the outer side of the edge, next to it
                if (side < 0 and a < v - EPS < b) or (side > 0 and a < v + EPS < b):
                    cover.append((c, d))
            cover.sort()
            y = lo
            for c, d in cover:
                if c > y + EPS:
                    break
                y = max(y, d)
            if y < hi - EPS:
                (xs if axis < 2 else ys).append(v)
    return xs, ys


def _lines(edges, lo, hi):
    e = sorted({round(v, 4) for v in edges if lo - EPS <= v <= hi + EPS} | {round(lo, 4), round(hi, 4)})
    m = [e[0]]
    for v in e[1:]:
        if v - m[-1] < SNAP:
            if v == e[-1]:
                m[-1] = v
            continue
        m.append(v)
    e = m
    out = [e[0]]
    for v in e[1:]:
        n = int(math.ceil((v - out[-1]) / HMAX - 1e-9))
        for k in range(1, n):
            out.append(out[-1] + (v - out[-1]) / (n - k + 1))
        out.append(v)
    return np.array(out)


class Plate:
    """One connected set of rectangles of one net and layer, as a grid."""

    def __init__(self, layer, rects, features):
        self.layer = layer
        self.rects = rects
        bx = (min(r[0] for r in rects), min(r[1] for r in rects),
              max(r[2] for r in rects), max(r[3] for r in rects))
        self.box = bx
        # grid lines: the union's boundary and the edges of the terminals and
        # pins on it; vias may cut cells (their overlap areas are used)
        xe, ye = _boundary(rects)
        xe += [v for r in features for v in (r[0], r[2])]
        ye += [v for r in features for v in (r[1], r[3])]
        self.xs = _lines(xe, bx[0], bx[2])
        self.ys = _lines(ye, bx[1], bx[3])
        nx, ny = len(self.xs) - 1, len(self.ys) - 1
        inside = np.zeros((nx, ny), bool)
        for r in rects:
            i0, i1, j0, j1 = self.span(r)
            inside[i0:i1, j0:j1] = True
        self.inside = inside
        self.index = -np.ones((nx, ny), int)

    def span(self, r):
        """Cell index ranges [i0, i1) x [j0, j1) of the cells whose centres
        lie in r."""
        cx = (self.xs[:-1] + self.xs[1:]) / 2
        cy = (self.ys[:-1] + self.ys[1:]) / 2
        return (int(np.searchsorted(cx, r[0])), int(np.searchsorted(cx, r[2], "right")),
                int(np.searchsorted(cy, r[1])), int(np.searchsorted(cy, r[3], "right")))

    def touch(self, r):
        """Cell index ranges of the cells that r overlaps."""
        i0 = int(np.searchsorted(self.xs, r[0], "right")) - 1
        i1 = int(np.searchsorted(self.xs, r[2], "left"))
        j0 = int(np.searchsorted(self.ys, r[1], "right")) - 1
        j1 = int(np.searchsorted(self.ys, r[3], "left"))
        return max(i0, 0), min(i1, len(self.xs) - 1), max(j0, 0), min(j1, len(self.ys) - 1)

    def cells(self, r):
        """[(node, overlap area)] of the plate's cells under r."""
        o = _ov(self.box, r)
        if not o:
            return []
        i0, i1, j0, j1 = self.touch(o)
        out = []
        for i in range(i0, i1):
            dx = min(self.xs[i + 1], o[2]) - max(self.xs[i], o[0])
            if dx <= EPS:
                continue
            for j in range(j0, j1):
                if not self.inside[i, j]:
                    continue
                dy = min(self.ys[j + 1], o[3]) - max(self.ys[j], o[1])
                if dy > EPS:
                    out.append((int(self.index[i, j]), dx * dy, i, j))
        return out


class Network:
    """The resistor network of one net: plates, vias, terminals, pins."""

    def __init__(self, recs, net, sheet, cut, contact):
        self.net = net
        wires = [w for w in recs["wire"] if w["net"] == net]
        vias = [v for v in recs["via"] if v["net"] == net]
        terms = [t for t in recs["term"] if t["net"] == net]
        pins = [p for p in recs["pin"] if p["net"] == net]
        if not wires:
            raise NetError(f"net {net}: no rectangles")
        self.wires, self.vias, self.terms, self.pins = wires, vias, terms, pins
        for o in recs["wire"]:
            if o["net"] == net:
                continue
            for w in wires:
                if o["layer"] == w["layer"] and _ov(o["r"], w["r"]):
                    raise NetError(f"{o['net']} and {net} overlap on {w['layer']} at {w['r']}")
        self.plates = []
        n = 0
        for layer in LAYERS:
            ws = [w for w in wires if w["layer"] == layer]
            if not ws:
                continue
            feats = [p["r"] for p in pins if p["layer"] == layer]
            feats += [t["r"] for t in terms if t.get("layer", "locali") == layer]
            for g in _groups([w["r"] for w in ws]):
                rects = [ws[i]["r"] for i in g]
                f = [r for r in feats if any(_ov(r, q) for q in rects)]
                p = Plate(layer, rects, f)
                k = int(p.inside.sum())
                p.index[p.inside] = np.arange(n, n + k)
                n += k
                self.plates.append(p)
                for i in g:
                    ws[i]["plate"] = p
        ea, eb, eg = [], [], []
        ne = 0                                   # edges so far
        self.sheet = sheet
        for p in self.plates:
            rs = sheet[LEF_LAYER[p.layer]]
            dx, dy = np.diff(p.xs), np.diff(p.ys)
            ix = p.index
            both = p.inside[:-1, :] & p.inside[1:, :]
            ii, jj = np.nonzero(both)
            g = dy[jj] / (rs * (dx[ii] + dx[ii + 1]) / 2)
            ea.append(ix[ii, jj]); eb.append(ix[ii + 1, jj]); eg.append(g)
            p.hx = (ii, jj, ne)
            ne += len(ii)
            both = p.inside[:, :-1] & p.inside[:, 1:]
            ii, jj = np.nonzero(both)
            g = dx[ii] / (rs * (dy[jj] + dy[jj + 1]) / 2)
            ea.append(ix[ii, jj]); eb.append(ix[ii, jj + 1]); eg.append(g)
            p.hy = (ii, jj, ne)
            ne += len(ii)
        self.nplate = n
        # vias
        self.via_edges = []
        for v in vias:
            lo, hi = CUTS[v["cut"]]
            nc = ncuts(v["cut"], *v["r"])
            v["cuts"] = nc
            area = (v["r"][2] - v["r"][0]) * (v["r"][3] - v["r"][1])
            rc = cut[LEF_CUT[v["cut"]]]
            cl = [(c, p) for p in self.plates if p.layer == lo for c in p.cells(v["r"])]
            cu = [(c, p) for p in self.plates if p.layer == hi for c in p.cells(v["r"])]
            if not cl or not cu:
                raise NetError(f"{v['cut']} of {net} at {v['r']} ({v['label']}) on no "
                               f"{lo if not cl else hi} rectangle")
            k0 = ne
            a_, b_, g_ = [], [], []
            for (na, aa, ia, ja), pl in cl:
                # the lower cell's own extent within the via
                rl = (max(pl.xs[ia], v["r"][0]), max(pl.ys[ja], v["r"][1]),
                      min(pl.xs[ia + 1], v["r"][2]), min(pl.ys[ja + 1], v["r"][3]))
                for (nb, ab, ib, jb), pu in cu:
                    ru = (pu.xs[ib], pu.ys[jb], pu.xs[ib + 1], pu.ys[jb + 1])
                    o = _ov(rl, ru)
                    if o:
                        s = (o[2] - o[0]) * (o[3] - o[1]) / area
                        a_.append(na); b_.append(nb); g_.append(nc * s / rc)
            if not g_:
                raise NetError(f"{v['cut']} of {net} at {v['r']}: its two layers' cells do not overlap")
            ea.append(np.array(a_)); eb.append(np.array(b_)); eg.append(np.array(g_))
            ne += len(g_)
            v["edges"] = (k0, k0 + len(g_))
        # terminals: device nodes
        self.cur = {}
        self.term_nodes = []
        for t in terms:
            tl = t.get("layer", "locali")
            cl = [c for p in self.plates if p.layer == tl for c in p.cells(t["r"])]
            if not cl:
                raise NetError(f"terminal of {t['dev']} on {net} at {t['r']} on no {tl} rectangle")
            tot = sum(c[1] for c in cl)
            if abs(tot - (t["r"][2] - t["r"][0]) * (t["r"][3] - t["r"][1])) > 1e-3 * tot:
                raise NetError(f"terminal of {t['dev']} on {net} at {t['r']} is not wholly on li")
            t["cells"] = []
            if t["kind"] == "li":
                for c in cl:
                    t["cells"].append((c[0], c[1] / tot))
                continue
            nc = ncuts(t["kind"], *t["r"])
            t["cuts"] = nc
            rc = contact[t["kind"]]
            k0 = ne
            a_, b_, g_ = [], [], []
            for c in cl:
                d = n
                n += 1
                a_.append(d); b_.append(c[0]); g_.append(nc * (c[1] / tot) / rc)
                t["cells"].append((d, c[1] / tot))
            ea.append(np.array(a_)); eb.append(np.array(b_)); eg.append(np.array(g_))
            ne += len(g_)
            t["edges"] = (k0, k0 + len(g_))
        self.n = n
        self.a = np.concatenate(ea).astype(int) if ea else np.zeros(0, int)
        self.b = np.concatenate(eb).astype(int) if eb else np.zeros(0, int)
        self.g = np.concatenate(eg).astype(float) if eg else np.zeros(0)
        # pins
        fixed = np.zeros(n, bool)
        for pn in pins:
            hit = [c for p in self.plates if p.layer == pn["layer"] for c in p.cells(pn["r"])]
            if not hit:
                raise NetError(f"pin of {net} at {pn['r']} on no {pn['layer']} rectangle")
            for c in hit:
                fixed[c[0]] = True
        self.fixed = fixed

    def solve(self, currents):
        """Node voltages for currents {(device, T): A into the device at that
        terminal}; sets each terminal's current. Returns V (V)."""
        n = self.n
        inj = np.zeros(n)
        for t in self.terms:
            key = (t["dev"], t["t"])
            if key not in currents:
                raise NetError(f"no current for {t['dev']} ({t['t']}) on {self.net}: unmapped device")
            t["i"] = currents[key] * share(t, self.terms)
            for node, frac in t["cells"]:
                inj[node] -= t["i"] * frac     # current into the device leaves the net
        fixed = self.fixed.copy()
        if not fixed.any():
            tot = inj.sum()
            big = max(abs(t["i"]) for t in self.terms)
            if abs(tot) > max(1e-3 * big, IFLOOR):
                raise NetError(f"net {self.net} has no pin and its currents do not balance "
                               f"({tot * 1e3:.4f} mA of {big * 1e3:.4f} mA)")
            t = max(self.terms, key=lambda t: t["i"])
            fixed[t["cells"][0][0]] = True
        # connectivity: every node with a current reaches a fixed node
        parent = np.arange(n)

        def find(x):
            r = x
            while parent[r] != r:
                r = parent[r]
            while parent[x] != r:
                parent[x], x = r, parent[x]
            return r

        for a, b in zip(self.a, self.b):
            ra, rb = find(a), find(b)
            if ra != rb:
                parent[ra] = rb
        roots = np.array([find(i) for i in range(n)])
        good = set(roots[fixed].tolist())
        for t in self.terms:
            if roots[t["cells"][0][0]] not in good:
                raise NetError(f"the current of {t['dev']} on {self.net} at {t['r']} has no path to a pin")
        keep = np.isin(roots, list(good)) & ~fixed
        V = np.zeros(n)
        idx = -np.ones(n, int)
        idx[keep] = np.arange(int(keep.sum()))
        m = int(keep.sum())
        a, b, g = self.a, self.b, self.g
        ia, ib = idx[a], idx[b]
        diag = np.zeros(m)
        np.add.at(diag, ia[ia >= 0], g[ia >= 0])
        np.add.at(diag, ib[ib >= 0], g[ib >= 0])
        off = (ia >= 0) & (ib >= 0)
        oa, ob, og = ia[off], ib[off], g[off]
        rhs = inj[keep]

        def mul(x):
            y = diag * x
            y -= np.bincount(oa, og * x[ob], m)
            y -= np.bincount(ob, og * x[oa], m)
            return y

        x = cg(mul, rhs, 1.0 / diag)
        V[keep] = x
        self.V = V
        return V

    def flows(self):
        """Each wire's worst section (A and A/um) and each via's current (A)."""
        V, a, b, g = self.V, self.a, self.b, self.g
        I = g * (V[a] - V[b])
        for p in self.plates:
            nx, ny = p.inside.shape
            Ix = np.zeros((nx - 1, ny)) if nx > 1 else np.zeros((0, ny))
            Iy = np.zeros((nx, ny - 1)) if ny > 1 else np.zeros((nx, 0))
            ii, jj, k = p.hx
            Ix[ii, jj] = np.abs(I[k:k + len(ii)])
            ii, jj, k = p.hy
            Iy[ii, jj] = np.abs(I[k:k + len(ii)])
            p.Ix, p.Iy = Ix, Iy
        for w in self.wires:
            p = w["plate"]
            i0, i1, j0, j1 = p.span(w["r"])
            # the current across each of the rectangle's sections, along x
            # (over its height) and along y (over its width)
            sx = p.Ix[i0:i1 - 1, j0:j1].sum(axis=1) if i1 - i0 > 1 else np.zeros(0)
            sy = p.Iy[i0:i1, j0:j1 - 1].sum(axis=0) if j1 - j0 > 1 else np.zeros(0)
            w["sec"] = (sx, w["r"][3] - w["r"][1], sy, w["r"][2] - w["r"][0])
            w["i"], w["j"] = section_worst(sx, sy, w["sec"][1], w["sec"][3])
        for v in self.vias:
            k0, k1 = v["edges"]
            v["i"] = float(np.abs(I[k0:k1]).sum())
        for t in self.terms:
            t["i_avg"] = t["i_rms"] = t["i_peak"] = abs(t["i"])
        for e in self.wires + self.vias:
            e["i_avg"] = e["i_rms"] = e["i_peak"] = e["i"]
            if "sec" in e:
                e["j_avg"] = e["j_rms"] = e["j"]

    def term_voltage(self, t):
        """The largest magnitude of a terminal's device nodes (V), signed."""
        vs = [self.V[c[0]] for c in t["cells"]]
        return max(vs, key=abs)


def section_worst(sx, sy, hx, hy):
    """(A, A/um) of the worst section of a rectangle: sections along x of
    height hx, along y of width hy; a rectangle of one cell has none (0)."""
    best, best_i = 0.0, 0.0
    for s, h in ((sx, hx), (sy, hy)):
        if len(s) and s.max() / h > best:
            best, best_i = s.max() / h, float(s.max())
    return best_i, best


def switched(nw, states):
    """Solve one net for each state of a switched path (a list of current
    dicts, each as solve() takes them: the path's states over one period,
    equally long) and set each element's average, rms and peak current over
    them: a wire's section by section (the section's current each state,
    then its average and its rms; the worst section of each), a via's and a
    terminal's whole. One state is a DC path: the three are its current."""
    if not states:
        raise NetError(f"net {nw.net}: no current states")
    secs, vias, terms = [], [], []
    for cur in states:
        nw.solve(cur)
        nw.flows()
        secs.append([(w["sec"][0], w["sec"][2]) for w in nw.wires])
        vias.append([v["i"] for v in nw.vias])
        terms.append([abs(t["i"]) for t in nw.terms])
    n = float(len(states))
    for k, w in enumerate(nw.wires):
        sx = np.array([s[k][0] for s in secs])
        sy = np.array([s[k][1] for s in secs])
        hx, hy = w["sec"][1], w["sec"][3]
        w["i_avg"], w["j_avg"] = section_worst(sx.sum(0) / n, sy.sum(0) / n, hx, hy)
        w["i_rms"], w["j_rms"] = section_worst(np.sqrt((sx ** 2).sum(0) / n), np.sqrt((sy ** 2).sum(0) / n), hx, hy)
        w["i_peak"], w["j_peak"] = section_worst(sx.max(0) if len(sx[0]) else sx[0],
                                                 sy.max(0) if len(sy[0]) else sy[0], hx, hy)
    for k, v in enumerate(nw.vias):
        a = np.array([s[k] for s in vias])
        v["i_avg"], v["i_rms"], v["i_peak"] = float(a.mean()), float(np.sqrt((a ** 2).mean())), float(a.max())
    for k, t in enumerate(nw.terms):
        a = np.array([s[k] for s in terms])
        t["i_avg"], t["i_rms"], t["i_peak"] = float(a.mean()), float(np.sqrt((a ** 2).mean())), float(a.max())


def cg(mul, rhs, minv, tol=1e-12, maxit=200000):
    """Preconditioned conjugate gradients on a symmetric positive definite
    operator; raises if it does not converge."""
    x = np.zeros_like(rhs)
    r = rhs - mul(x)
    nb = np.linalg.norm(rhs)
    if nb == 0:
        return x
    z = minv * r
    p = z.copy()
    rz = r @ z
    for it in range(maxit):
        q = mul(p)
        alpha = rz / (p @ q)
        x += alpha * p
        r -= alpha * q
        if np.linalg.norm(r) <= tol * nb:
            cg.iterations = it + 1
            return x
        z = minv * r
        rz2 = r @ z
        p = z + (rz2 / rz) * p
        rz = rz2
    raise NetError(f"the solve did not converge in {maxit} iterations")


# ---------------------------------------------------------------- a piece's resistance
def clip(recs, net, window):
    """The wires and via regions of one net clipped to a window (x1, y1, x2,
    y2; um), as records; what lies wholly outside is dropped."""
    out = {"wire": [], "via": [], "term": [], "pin": []}
    for kind in ("wire", "via"):
        for r in recs[kind]:
            if r["net"] != net:
                continue
            c = _ov(r["r"], window)
            if c:
                q = dict(r)
                q["r"] = tuple(round(v, 4) for v in c)
                out[kind].append(q)
    if not out["wire"]:
        raise NetError(f"net {net} has no rectangle in the window {window}")
    return out


def two_point(recs, net, sheet, cut, a, b):
    """The resistance (ohm) of one net's records between a and b, each
    (layer, (x1, y1, x2, y2)): 1 A injected over a (shared by area), b held at
    0 V over its extent."""
    r = {k: list(v) for k, v in recs.items()}
    r["pin"] = r["pin"] + [{"net": net, "layer": b[0], "r": b[1]}]
    r["term"] = [{"net": net, "dev": "probe", "t": "s", "stripe": 0, "nf": 1, "kind": "li",
                  "layer": a[0], "r": a[1]}]
    nw = Network(r, net, sheet, cut, {})
    nw.solve({("probe", "s"): -1.0})
    return nw.term_voltage(nw.terms[0]) / 1.0


# ---------------------------------------------------------------- SPICE of a piece
def spice_text(netw, currents_note=""):
    """The network of one net as a SPICE netlist of resistors and current
    sources (every edge a resistor, every terminal's current a source, the
    fixed nodes on node 0), for a check by ngspice."""
    lines = [f"* {netw.net}: the resistor network of layout/pi_net.py {currents_note}"]
    fixed = netw.fixed.copy()
    if not fixed.any():
        t = max(netw.terms, key=lambda t: t["i"])
        fixed[t["cells"][0][0]] = True

    def nd(k):
        return "0" if fixed[k] else f"n{k}"

    for e, (a, b, g) in enumerate(zip(netw.a, netw.b, netw.g)):
        if nd(a) == nd(b):
            continue
        lines.append(f"R{e} {nd(a)} {nd(b)} {1.0 / g:.12e}")
    s = 0
    for t in netw.terms:
        for node, frac in t["cells"]:
            # current into the device: out of the net's node, into node 0
            lines.append(f"I{s} {nd(node)} 0 {t['i'] * frac:.12e}")
            s += 1
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- figures
class Element(tuple):
    """(pct or None, name, layer or cut, current A, value, unit, cuts): the
    worst share of an element, its average current and that current a um or
    a cut; .avg, .rms, .peak (A), .pct_dc, .pct_rms (None where the LEF has
    no such limit), .case (the currents' case) beside."""


def _element(pct_dc, pct_rms, name, kind, e, per, unit, cuts, case):
    pcts = [p for p in (pct_dc, pct_rms) if p is not None]
    el = Element((max(pcts) if pcts else None, name, kind, e["i_avg"], per, unit, cuts))
    el.avg, el.rms, el.peak = e["i_avg"], e["i_rms"], e["i_peak"]
    el.pct_dc, el.pct_rms, el.case = pct_dc, pct_rms, case
    return el


def elements(nets, limit, rms=None, case=""):
    """[Element] of every wire and via of every net, and the licon rows (no
    LEF limit): each judged on its average current against the LEF's DC
    limit and on its rms current against the LEF's rms limit (where the LEF
    gives one: its metals), the higher share its figure."""
    rms = rms or {}
    out = []
    for net, nw in nets.items():
        for w in nw.wires:
            lay = LEF_LAYER[w["layer"]]
            lim, rl = limit.get(lay), rms.get(lay)
            ja = w.get("j_avg", w["j"]) * 1e3
            jr = w.get("j_rms", w["j"]) * 1e3
            r = w["r"]
            out.append(_element(None if lim is None else 100.0 * ja / lim,
                                None if rl is None else 100.0 * jr / rl,
                                f"{net} {w['label']} {w['layer']} ({r[0]:g}, {r[1]:g})..({r[2]:g}, {r[3]:g})",
                                w["layer"], w, ja, "mA/um", None, case))
        for v in nw.vias:
            lay = LEF_CUT[v["cut"]]
            lim, rl = limit.get(lay), rms.get(lay)
            pa = v.get("i_avg", v["i"]) / v["cuts"] * 1e3
            pr = v.get("i_rms", v["i"]) / v["cuts"] * 1e3
            r = v["r"]
            out.append(_element(None if lim is None else 100.0 * pa / lim,
                                None if rl is None else 100.0 * pr / rl,
                                f"{net} {v['label']} {v['cut']} ({r[0]:g}, {r[1]:g})..({r[2]:g}, {r[3]:g})",
                                v["cut"], v, pa, "mA/cut", v["cuts"], case))
        for t in nw.terms:
            if t["kind"] == "li":
                continue
            r = t["r"]
            t.setdefault("i_avg", abs(t["i"]))
            t.setdefault("i_rms", abs(t["i"]))
            t.setdefault("i_peak", abs(t["i"]))
            out.append(_element(None, None, f"{net} {t['dev']} {t['t']} stripe {t['stripe']} licon "
                                f"({r[0]:g}, {r[1]:g})..({r[2]:g}, {r[3]:g})", "licon", t,
                                t["i_avg"] / t["cuts"] * 1e3, "mA/cut", t["cuts"], case))
    return out


def merge(*lists):
    """One Element a name: the worst of each name's (its highest share; with
    no limit, its largest current) over the lists (the cases); ties keep the
    first list's."""
    best = {}
    for lst in lists:
        for e in lst:
            o = best.get(e[1])
            key = (-1.0 if e[0] is None else e[0], e[3])
            if o is None or key > (-1.0 if o[0] is None else o[0], o[3]):
                best[e[1]] = e
    return list(best.values())


def worst(elems):
    """The elements with a limit, worst first (ties by name, so either order
    of the input gives one answer)."""
    return sorted([e for e in elems if e[0] is not None], key=lambda e: (-e[0], e[1]))
