"""The terminations' heads measured on a drawn GDS and folded into the extracted
resistors (benches/termheads.py): a small GDS written here in the generator's
shape, known answers, the fold's expression against its numbers, and the
inputs that must fail."""
import math
import struct

import pytest

import termheads as th

NM = 1000  # database units (nm) a um


def real8(x):
    if x == 0:
        return bytes(8)
    e = 64
    while x >= 1:
        x /= 16.0
        e += 1
    while x < 1 / 16.0:
        x *= 16.0
        e -= 1
    return bytes([e]) + int(x * (1 << 56)).to_bytes(7, "big")


def rec(rt, dt, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), rt, dt) + payload


def box(layer, dt, x1, y1, x2, y2):
    xy = [round(v * NM) for v in (x1, y1, x2, y1, x2, y2, x1, y2, x1, y1)]
    return (rec(0x08, 0) + rec(0x0D, 2, struct.pack(">h", layer))
            + rec(0x0E, 2, struct.pack(">h", dt))
            + rec(0x10, 3, struct.pack(f">{len(xy)}i", *xy)) + rec(0x11, 0))


def segment(x0, w, l, n_lic=11, ext=1.9, rows=6, cols=11, ends=("top", "bottom")):
    """One segment as the generator draws it (w 4: 11 licons, 6 x 11 mcons)."""
    h = l / 2
    out = [box(66, 13, x0, -h, x0 + w, h), box(66, 20, x0, -h - 2.15, x0 + w, h + 2.15)]
    for s in (1, -1):
        if ("top" if s > 0 else "bottom") not in ends:
            continue
        ya, yb = sorted((s * (h + ext), s * (h + ext + 0.17)))
        for k in range(n_lic):
            xa = x0 + 0.33 + k * 0.34
            out.append(box(66, 44, xa, ya, xa + 0.17, yb))
        la, lb = sorted((s * (h + 0.085), s * (h + ext + 0.17)))
        out.append(box(67, 20, x0 + 0.08, la, x0 + w - 0.08, lb))
        for r in range(rows):
            yr = (h + 0.09 + r * 0.36)
            ma, mb = sorted((s * yr, s * (yr + 0.17)))
            for c in range(cols):
                xa = x0 + 0.1 + c * 0.36
                out.append(box(67, 44, xa, ma, xa + 0.17, mb))
    return out


def gds(path, structs):
    data = rec(0x00, 2, struct.pack(">h", 600)) + rec(0x01, 2, bytes(24))
    data += rec(0x02, 6, b"LIB\0") + rec(0x03, 5, real8(1e-3) + real8(1e-9))
    for name, els in structs.items():
        nm = name.encode()
        nm += b"\0" * (len(nm) % 2)
        data += rec(0x05, 2, bytes(24)) + rec(0x06, 6, nm) + b"".join(els) + rec(0x07, 0)
    data += rec(0x04, 0)
    path.write_bytes(data)
    return str(path)


RES = "sky130_fd_pr__res_generic_po_AB12CD"
HEAD = (11, 1.9, 66, 1.97, 3.84)
NOMINAL = dict(rp1=48.2, rcp1=145.0, rl1=12.3, rcl1=9.3)


def test_generator_shaped_segments_measure_their_heads(tmp_path):
    p = gds(tmp_path / "a.gds", {RES: segment(0, 4, 26.68) + segment(4.21, 4, 26.68),
                                 "txout": [box(66, 44, 0, 0, 0.17, 0.17)]})
    assert th.measure(p) == {(4.0, 26.68): (HEAD, HEAD)}


def test_head_known_answer_at_nominal():
    # poly 48.2 x 1.9 / 3.944 = 23.220; licons 145 / 11 = 13.182; li into the
    # mcons: r 3.203 ohm/um, g 3.602 S/um, sqrt(r/g) = 0.9430, coth(6.68) = 1
    z = math.sqrt((12.3 / 3.84) / (66 / (9.3 * 1.97)))
    assert z == pytest.approx(0.9430, abs=1e-4)
    assert th.head_ohm(4, HEAD, **NOMINAL) == pytest.approx(23.2201 + 13.1818 + 0.9430, abs=2e-3)


def test_head_moves_with_the_drawing():
    base = th.head_ohm(4, HEAD, **NOMINAL)
    twice_lic = th.head_ohm(4, (22, 1.9, 66, 1.97, 3.84), **NOMINAL)
    twice_ext = th.head_ohm(4, (11, 3.8, 66, 1.97, 3.84), **NOMINAL)
    assert base - twice_lic == pytest.approx(145 / 22, rel=1e-9)
    assert twice_ext - base == pytest.approx(23.2201, abs=1e-3)


def test_measured_licons_and_poly_follow_the_gds(tmp_path):
    p = gds(tmp_path / "b.gds", {RES: segment(0, 4, 20.0, n_lic=5, ext=3.8)})
    (top, bot), = th.measure(p).values()
    assert top == bot == (5, 3.8, 66, 1.97, 3.84)


def expr_value(expr, rp1, rcp1, rl1, rcl1, polycd=0.0, poly_dw=-0.056e-6):
    env = dict(sw_rp1=rp1, sw_rcp1=rcp1, sw_rl1=rl1, sw_rcl1=rcl1, sw_polycd=polycd,
               poly_dw=poly_dw, sqrt=math.sqrt, tanh=math.tanh)
    return eval(expr, {"__builtins__": {}}, env)


@pytest.mark.parametrize("kit", [NOMINAL, dict(rp1=55.6, rcp1=229.0, rl1=14.8, rcl1=18.61),
                                 dict(rp1=42.1, rcp1=61.0, rl1=9.6, rcl1=1.6)])
def test_expression_is_the_head_in_numbers(kit):
    assert expr_value(th.head_expr(4, HEAD), **kit) == pytest.approx(
        th.head_ohm(4, HEAD, **kit), rel=1e-12)


NET = (".subckt txout padp padn vdd vss\n"
       "X1 padp vdd sky130_fd_pr__res_generic_po w=4 l=26.68\n"
       "X2 vdd padn sky130_fd_pr__res_generic_po w=4 l=26.68\n"
       "X3 a b sky130_fd_pr__res_high_po_2p85 l=4\n"
       "C1 padp vss 1f\n"
       ".ends\n"
       ".subckt other a b\nX9 a b sky130_fd_pr__res_generic_po w=4 l=1\n.ends\n")


def test_fold_gives_each_body_its_two_heads():
    heads = {(4.0, 26.68): (HEAD, (11, 3.8, 66, 1.97, 3.84))}
    text, n = th.fold_text(NET, "txout", heads)
    assert n == 2
    lines = text.splitlines()
    assert lines[3] == "X3 a b sky130_fd_pr__res_high_po_2p85 l=4"       # untouched
    assert lines[-2] == "X9 a b sky130_fd_pr__res_generic_po w=4 l=1"   # another subcircuit
    r = lines[1].split(" r=")[1]
    assert r.startswith("{") and r.endswith("}")
    both = expr_value(r[1:-1], **NOMINAL)
    assert both == pytest.approx(th.head_ohm(4, HEAD, **NOMINAL)
                                 + th.head_ohm(4, heads[(4.0, 26.68)][1], **NOMINAL))


def test_fold_refuses_what_it_cannot_place():
    heads = {(4.0, 26.68): (HEAD, HEAD)}
    with pytest.raises(ValueError, match="no drawn body"):
        th.fold_text(NET.replace("l=26.68", "l=30", 1), "txout", heads)
    with pytest.raises(ValueError, match="already holds r"):
        th.fold_text(NET.replace("l=26.68\n", "l=26.68 r=3\n", 1), "txout", heads)
    with pytest.raises(ValueError, match="without w or l"):
        th.fold_text(NET.replace(" w=4 l=26.68", " w=4", 1), "txout", heads)
    with pytest.raises(ValueError, match="0 definitions"):
        th.fold_text(NET, "txoutx", heads)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        th.layout_gds(str(tmp_path / "txout.mag"))
    with pytest.raises(ValueError):
        th.measure(str(tmp_path / "none.gds"))
    p = gds(tmp_path / "c.gds", {RES: segment(0, 4, 26.68)})
    cut = tmp_path / "cut.gds"
    cut.write_bytes((tmp_path / "c.gds").read_bytes()[:-40])
    with pytest.raises(ValueError, match="ENDLIB|record"):
        th.measure(str(cut))
    # a head without its licons, no resistor at all, two sizes alike that differ
    with pytest.raises(ValueError, match="no licon"):
        th.measure(gds(tmp_path / "d.gds", {RES: segment(0, 4, 26.68, n_lic=0)}))
    with pytest.raises(ValueError, match="no res_generic_po"):
        th.measure(gds(tmp_path / "e.gds", {"txout": [box(66, 13, 0, 0, 2.85, 10)]}))
    with pytest.raises(ValueError, match="different heads"):
        th.measure(gds(tmp_path / "f.gds", {RES: segment(0, 4, 26.68)
                                            + segment(4.21, 4, 26.68, n_lic=10)}))
    assert th.measure(p)


def test_stale_gds_fails(tmp_path):
    import os
    mag, g = tmp_path / "txout.mag", tmp_path / "txout.gds"
    g.write_bytes(b"x")
    mag.write_text("magic\n")
    os.utime(g, (1000, 1000))
    with pytest.raises(ValueError, match="older"):
        th.layout_gds(str(mag))
    os.utime(g, None)
    assert th.layout_gds(str(mag)) == str(g)


def test_schematic_body_and_heads_are_the_drawn_ones():
    """spice/term.sp's body is layout/txout.tcl's TL, and its head parameters
    are the generator's drawing at w = 4 (HEAD, as measured on txout.gds)."""
    import os
    import re
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    sp = open(os.path.join(root, "spice", "term.sp")).read()
    tcl = open(os.path.join(root, "layout", "txout.tcl")).read()
    par = {k: float(v) for k, v in re.findall(r"(?m)^\.param (\w+) = ([0-9.]+)$", sp)}
    [tl] = re.findall(r"(?m)^set TL ([0-9.]+)$", tcl)
    assert par["lseg"] == float(tl)
    assert re.search(r"generic_po \$nm w 4 l \$TL ", tcl) and par["wseg"] == 4
    assert (par["nlic"], par["lext"], par["nmc"], par["lmc"], par["wli"]) == HEAD
