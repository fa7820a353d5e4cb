"""The terminations' heads, measured on the drawn layout and folded into the
extracted resistors, so that a bench on the extraction simulates them.

    import termheads
    heads = termheads.measure("build/layout/txout.gds")   # {(w, l): (head, head)}
    text, n = termheads.fold_text(text, "txout", heads)   # r= on each res_generic_po
    python3 benches/termheads.py [build/layout/txout.gds]  # prints what it measured

Why. The kit's sky130_fd_pr__res_generic_po model (models_resistors.spice) is
body only: r_tot = sw_rp1 * l / (w - 1e6 (4 sw_polycd - poly_dw)) + r, with
r = 0 unless the instance gives it. The generator draws each segment's head
beyond the body (the poly.res marker, GDS 66/13, the extraction's l): plain
poly of the body's width up to one licon row (66/44), li (67/20) over the
head and an mcon array (67/44) up to the generator's metal 1. Magic extracts
capacitance only (signoff/txout.toml), so the extraction's instance holds the
body alone, `X.. padp vdd sky130_fd_pr__res_generic_po w=4 l=..`.

What is measured (measure()): in every GDS structure that the generator
drew for res_generic_po (named sky130_fd_pr__res_generic_po_*), for each body (its width w and length l, um) and each of its two
ends, the licon cuts on the segment beyond that end (n_lic), the poly from
the body's end to the cuts' near edge (l_ext), the mcon cuts there (n_mc),
the span of the mcon array along the segment (l_mc) and the width of the li
that carries it (w_li, the narrowest li box under the array). Nothing is
taken from the schematic.

What is folded (head_expr(), fold_text()): each extracted res_generic_po
line of the drawn cell gets r = the sum of its body's two heads, written as
an expression of the kit's own corner parameters (parameters_res_{nom,high,
low}.spice, which the corner's res key selects in the model header; sw_polycd
from parameters_fet_*), so that the corner sets the heads as it sets the body:
    head = sw_rp1 l_ext / (w - 1e6 (4 sw_polycd - poly_dw))    poly, as the body
         + sw_rcp1 / n_lic                                     licon on poly
         + sqrt(r_li / g) / tanh(l_mc sqrt(r_li g))            li into the mcons
    r_li = sw_rl1 / w_li (ohm/um), g = n_mc / (sw_rcl1 l_mc) (S/um): the li
    strip fed at its licon row and drained by the mcons spread along it, a
    resistive line with a uniform shunt to the metal 1 above.
The model's tc1/tc2 (the generic poly's) then apply to the heads too: exact
for the poly, within (1.25e-3 - 0.89e-3) /K for the licons (the kit's
tc1rcgp). The metal 1 and the vias above the generator's cell are the
wiring (bench pi solves them), not the head.

A line that already has r=, a resistor whose (w, l) matches no measured body,
two bodies of one (w, l) with different heads, a structure with no licon or
mcon at an end, a missing or unreadable GDS: ValueError (the bench fails).
"""
import math
import os
import struct
import sys

MODEL = "sky130_fd_pr__res_generic_po"
# GDS layer / datatype of the kit (sky130A.tech, cifoutput)
BODY = (66, 13)       # poly.res: the resistor's body marker
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
EPS = 1e-6            # um, coordinate slack
ROUND = 4             # decimals of um kept in a measured figure


# ---- GDS --------------------------------------------------------------------

def _records(data):
    i = 0
    while i + 4 <= len(data):
        n, rt = struct.unpack(">HB", data[i:i + 3])
        if n < 4 or i + n > len(data):
            raise ValueError(f"GDS record of length {n} at byte {i}")
        yield rt, data[i + 4:i + n]
        if rt == 0x04:            # ENDLIB
            return
        i += n
    raise ValueError("GDS ends without ENDLIB")


def _real8(b):
    """GDS 8-byte excess-64 real."""
    sign = -1.0 if b[0] & 0x80 else 1.0
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / float(1 << 56)
    return sign * mant * 16.0 ** exp


def read_gds(path):
    """{structure: [(layer, datatype, x1, y1, x2, y2), ...]} of the boundaries
    of each structure (bounding boxes, um). ValueError when unreadable."""
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise ValueError(f"layout GDS {path}: {e}")
    cells, cur, el, um = {}, None, None, None
    for rt, p in _records(data):
        if rt == 0x03:                        # UNITS: user, metres per database unit
            um = _real8(p[8:16]) * 1e6
        elif rt == 0x06:                      # STRNAME
            cur = p.rstrip(b"\0").decode()
            cells[cur] = []
        elif rt == 0x08:                      # BOUNDARY
            el = {}
        elif rt in (0x09, 0x0A, 0x0B, 0x0C, 0x2D):   # other elements: skipped
            el = None
        elif el is not None and rt == 0x0D:
            el["layer"] = struct.unpack(">h", p)[0]
        elif el is not None and rt == 0x0E:
            el["dt"] = struct.unpack(">h", p)[0]
        elif el is not None and rt == 0x10:
            el["xy"] = struct.unpack(f">{len(p) // 4}i", p)
        elif rt == 0x11:                      # ENDEL
            if el is not None:
                if um is None or cur is None or set(el) != {"layer", "dt", "xy"}:
                    raise ValueError(f"GDS {path}: a boundary outside a structure or incomplete")
                xs, ys = el["xy"][0::2], el["xy"][1::2]
                cells[cur].append((el["layer"], el["dt"], min(xs) * um, min(ys) * um,
                                   max(xs) * um, max(ys) * um))
            el = None
    if not cells:
        raise ValueError(f"GDS {path} holds no structure")
    return cells


# ---- measuring ----------------------------------------------------------------

def _r(x):
    return round(x, ROUND)


def _end(boxes, body, side, where):
    """One end of one body: (n_lic, l_ext, n_mc, l_mc, w_li)."""
    x1, y1, x2, y2 = body
    inx = lambda b: x1 - EPS <= (b[2] + b[4]) / 2 <= x2 + EPS
    if side > 0:
        beyond = lambda b: b[3] >= y2 - EPS
        gap = lambda b: b[3] - y2
    else:
        beyond = lambda b: b[5] <= y1 + EPS
        gap = lambda b: y1 - b[5]
    lic = [b for b in boxes if b[:2] == LICON and inx(b) and beyond(b)]
    mc = [b for b in boxes if b[:2] == MCON and inx(b) and beyond(b)]
    if not lic or not mc:
        raise ValueError(f"{where}: {'no licon' if not lic else 'no mcon'} beyond the body's "
                         f"{'top' if side > 0 else 'bottom'} end")
    # only the cuts of this segment's head: nearer than the next body would be
    l_ext = min(gap(b) for b in lic)
    if l_ext < -EPS:
        raise ValueError(f"{where}: a licon over the body")
    l_mc = max(b[5] for b in mc) - min(b[3] for b in mc)
    cy = (max(b[5] for b in mc) + min(b[3] for b in mc)) / 2
    cx = (x1 + x2) / 2
    li = [b[4] - b[2] for b in boxes if b[:2] == LI and b[2] <= cx <= b[4]
          and b[3] - EPS <= min(m[3] for m in mc) and b[5] + EPS >= max(m[5] for m in mc)]
    if not li:
        li = [b[4] - b[2] for b in boxes if b[:2] == LI and b[2] <= cx <= b[4] and b[3] <= cy <= b[5]]
    if not li:
        raise ValueError(f"{where}: no li under the mcon array")
    return (len(lic), _r(l_ext), len(mc), _r(l_mc), _r(min(li)))


def measure_cells(cells):
    """{(w, l): (top head, bottom head)} over every body marker of every
    structure; a head is (n_lic, l_ext, n_mc, l_mc, w_li). ValueError when two
    bodies of one size have different heads, or none is found."""
    out = {}
    for name, boxes in cells.items():
        if not name.startswith(MODEL):
            continue          # another device's body marker (res_high_po's)
        for b in boxes:
            if b[:2] != BODY:
                continue
            body = b[2:]
            w, l = _r(body[2] - body[0]), _r(body[3] - body[1])
            if w >= l:
                raise ValueError(f"{name}: a body marker {w} x {l} um not drawn along y")
            # the boxes of this body's segment: within its poly's x span
            poly = [p for p in boxes if p[:2] == POLY and p[2] <= body[0] + EPS
                    and p[4] >= body[2] - EPS and p[3] <= body[1] + EPS and p[5] >= body[3] - EPS]
            if not poly:
                raise ValueError(f"{name}: no poly under the body at x {body[0]:g}")
            px1, py1, px2, py2 = poly[0][2:]
            seg = [c for c in boxes if c[2] >= px1 - EPS and c[4] <= px2 + EPS
                   and c[3] >= py1 - 2.0 and c[5] <= py2 + 2.0]
            where = f"{name} body at x {body[0]:g} um"
            heads = (_end(seg, body, +1, where), _end(seg, body, -1, where))
            key = (w, l)
            if key in out and out[key] != heads:
                raise ValueError(f"two {w} x {l} um bodies with different heads: "
                                 f"{out[key]} and {heads}")
            out[key] = heads
    if not out:
        raise ValueError("no res_generic_po structure with a body marker (GDS 66/13) in the layout")
    return out


def measure(path):
    return measure_cells(read_gds(path))


# ---- folding --------------------------------------------------------------------

def head_expr(w, head):
    """The SPICE expression of one head's resistance (ohm) in the kit's corner
    parameters."""
    n_lic, l_ext, n_mc, l_mc, w_li = head
    rli = f"(sw_rl1/{w_li:g})"
    g = f"({n_mc:d}/(sw_rcl1*{l_mc:g}))"
    return (f"sw_rp1*{l_ext:g}/({w:g}-1e6*(4*sw_polycd-poly_dw))"
            f"+sw_rcp1/{n_lic:d}"
            f"+sqrt({rli}/{g})/tanh({l_mc:g}*sqrt({rli}*{g}))")


def head_ohm(w, head, rp1, rcp1, rl1, rcl1, polycd=0.0, poly_dw=-0.056e-6):
    """The same head in numbers (the kit's figures at one corner given)."""
    n_lic, l_ext, n_mc, l_mc, w_li = head
    rli = rl1 / w_li
    g = n_mc / (rcl1 * l_mc)
    return (rp1 * l_ext / (w - 1e6 * (4 * polycd - poly_dw)) + rcp1 / n_lic
            + math.sqrt(rli / g) / math.tanh(l_mc * math.sqrt(rli * g)))


def _num(text):
    import mergefingers
    return mergefingers.number(text)


def fold_lines(lines, heads):
    """(lines, count): each res_generic_po line given r = its two heads."""
    out, n = [], 0
    for line in lines:
        t = line.split()
        if len(t) < 4 or t[0][:1] not in "xX" or MODEL not in [x.lower() for x in t[1:5]]:
            out.append(line)
            continue
        params = {}
        for p in t[t.index(next(x for x in t if x.lower() == MODEL)) + 1:]:
            if "=" not in p:
                raise ValueError(f"resistor line with a bare word {p!r}: {line.strip()}")
            k, v = p.split("=", 1)
            params[k.lower()] = v
        if "r" in params:
            raise ValueError(f"resistor line already holds r: {line.strip()}")
        try:
            key = (_r(_num(params["w"])), _r(_num(params["l"])))
        except KeyError:
            raise ValueError(f"resistor line without w or l: {line.strip()}")
        if key not in heads:
            raise ValueError(f"no drawn body of {key[0]:g} x {key[1]:g} um for {line.strip()} "
                             f"(drawn: {sorted(heads)})")
        top, bot = heads[key]
        r = f"r={{{head_expr(key[0], top)}+{head_expr(key[0], bot)}}}"
        out.append(line.rstrip("\n") + " " + r + ("\n" if line.endswith("\n") else ""))
        n += 1
    return out, n


def fold_text(text, subckt, heads):
    """(text, count): fold_lines() inside `.subckt SUBCKT ... .ends`."""
    import mergefingers
    lines = text.splitlines(keepends=True)
    i0, i1 = mergefingers.subckt_span(lines, subckt)
    if any(l.lstrip().startswith("+") for l in lines[i0 + 1:i1]):
        raise ValueError(f"subcircuit {subckt} has continuation lines")
    body, n = fold_lines(lines[i0 + 1:i1], heads)
    return "".join(lines[:i0 + 1] + body + lines[i1:]), n


def layout_gds(mag):
    """The GDS that `make layout` writes beside the drawn cell's .mag; ValueError
    when it is missing or older than the .mag (a stale drawing)."""
    gds = os.path.splitext(mag)[0] + ".gds"
    if not os.path.isfile(gds):
        raise ValueError(f"{gds} not found (make layout writes it)")
    if os.path.isfile(mag) and os.path.getmtime(gds) < os.path.getmtime(mag):
        raise ValueError(f"{gds} is older than {mag}: make layout")
    return gds


def main(argv):
    path = argv[0] if argv else os.path.join(os.path.dirname(os.path.dirname(
        os.path.abspath(__file__))), "build", "layout", "txout.gds")
    for (w, l), hs in sorted(measure(path).items()):
        for side, h in zip(("top", "bottom"), hs):
            print(f"# body {w:g} x {l:g} um, {side} head: {h[0]} licons, poly {h[1]:g} um, "
                  f"{h[2]} mcons over {h[3]:g} um of li {h[4]:g} um wide")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    sys.exit(main(sys.argv[1:]))
