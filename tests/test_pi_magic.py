"""layout/pi_magic.py: bench pi's cross-check against Magic's extresist.

- a resistor list read from a .res.ext and solved between two nodes (series,
  parallel: known answers); a garbled, empty or unconnected one fails;
- Magic itself on a drawn toy (metal 3 bar, a via3 array, metal 4 bar) cut
  out by the same script as the drawing's piece: Magic's extresist, the
  solver on the toy's rectangles and the hand figure agree, and a bar twice
  as long reads about twice its part;
- the tech file's high variant's values for the solver;
- no drawing, no start-up file: fails.
"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import pi_magic as pm  # noqa: E402
import pi_net as pn  # noqa: E402

RES = """scale 1000 1 500000
killnode "m3_n2050_20250#"
rnode "res:drive@" 0 0 -1665 20400 0
rnode "res:force@" 0 0 -1665 3720 0
rnode "mid" 0 0 0 0 0
resist "res:force@" "mid" 2.0
resist "mid" "res:drive@" 3.0
resist "mid" "res:drive@" 6.0
"""


def test_res_ext_known_answer():
    nodes, res = pm.read_res_ext(RES)
    assert {"res:drive@", "res:force@", "mid"} <= nodes and len(res) == 3
    # 2 + 3 || 6 = 4 ohm
    assert pm.resistance(res, "res:force@", "res:drive@") == pytest.approx(4.0, rel=1e-9)
    assert pm.resistance(res, "res:drive@", "res:force@") == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("text", [
    RES.replace('"mid" "res:drive@" 3.0', '"mid" "res:drive@" 3.x'),
    RES.replace('resist "res:force@" "mid" 2.0', 'resist "res:force@" 2.0'),
    RES.replace('resist "mid" "res:drive@" 6.0', 'resist "mid" "res:drive@" -6.0'),
    RES.replace("rnode", "rnod", 1),
    "scale 1000 1 500000\n",
])
def test_res_ext_garbled_fails(text):
    with pytest.raises(pm.MagicError):
        pm.read_res_ext(text)


def test_unconnected_fails():
    _, res = pm.read_res_ext(RES + 'resist "x" "y" 1.0\n')
    with pytest.raises(pm.MagicError, match="no path"):
        pm.resistance(res, "res:force@", "x")
    with pytest.raises(pm.MagicError, match="reaches"):
        pm.resistance(res, "res:force@", "nowhere")


KIT = os.environ.get("PDK_ROOT", "")
TECHF = os.path.join(KIT, pm.TECH)


def test_high_variant_values():
    sheet, cut = pm.tech_values(TECHF)
    assert sheet["met3"] == 0.056 and sheet["met4"] == 0.056 and sheet["met5"] == 0.036
    assert cut["via3"] == 8.0 and cut["via"] == 15.0 and cut["mcon"] == 23.0


def toy(tmp_path, length):
    """A drawn toy: metal 3 bar (0, 0)..(L, 1), a via3 region (L - 1.2, 0)..(L, 1.2)
    grown, metal 4 bar from there to 2L, 0.6 um wide; written as toy.mag."""
    L = length
    tcl = f"""units microns
cellname rename (UNNAMED) toy
load toy
snap internal
drc off
box 0 0 {L} 1
paint metal3
box {L - 1.2} -0.1 {L + 0.1} 1.1
paint metal3
paint metal4
box {L - 1.1} 0 {L} 1
paint via3
box {L} 0.2 {2 * L} 0.8
paint metal4
save toy
quit -noprompt
"""
    (tmp_path / "draw.tcl").write_text(tcl)
    rc = os.path.join(KIT, pm.MAGICRC)
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "draw.tcl"], cwd=tmp_path,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0 and (tmp_path / "toy.mag").is_file(), r.stdout[-2000:]
    recs = pn.parse(f"wire p metal3 0 0 {L} 1 a\nwire p metal3 {L - 1.2} -0.1 {L + 0.1} 1.1 v\n"
                    f"wire p metal4 {L - 1.2} -0.1 {L + 0.1} 1.1 v\nvia p via3 {L - 1.1} 0 {L} 1 v\n"
                    f"wire p metal4 {L} 0.2 {2 * L} 0.8 b\n"
                    "term p X s 0 1 li 0 0 0.05 1\npin p locali 0 0 0.05 1\nend\n")
    recs["term"], recs["pin"] = [], []
    force = ("metal3", (0.0, 0.0, 0.05, 1.0))
    drive = ("metal4", (2 * L - 0.05, 0.2, 2 * L, 0.8))
    return recs, force, drive


def test_magic_on_a_drawn_toy(tmp_path):
    out = {}
    for L in (10.0, 20.0):
        d = tmp_path / f"L{L:g}"
        d.mkdir()
        recs, force, drive = toy(d, L)
        rm = pm.magic_resistance(str(d / "run"), layout_dir=str(d), window=(-1, -1, 2 * L + 1, 2),
                                 force=force, drive=drive, cell="toy")
        sheet, cut = pm.tech_values(TECHF)
        rs = pn.two_point(recs, "p", sheet, cut, force, drive)
        # hand: metal 3 from the end to the via's centre, 2 x 2 via3 cuts of 8 ohm
        # (a 1.1 x 1 um region: Magic's squares), metal 4 from the via to the end
        hand = 0.056 * (L - 0.55) / 1.0 + 8.0 / 4 + 0.056 * (L + 0.55) / 0.6
        assert rm == pytest.approx(hand, rel=0.05), (rm, hand)
        assert rs == pytest.approx(rm, rel=0.03), (rs, rm)
        out[L] = rm
    # the bars' part doubles with their length: a factor of 2 is caught
    assert (out[20.0] - 2.0) == pytest.approx(2 * (out[10.0] - 2.0), rel=0.05)


def test_no_drawing_fails(tmp_path):
    with pytest.raises(pm.MagicError, match="make layout"):
        pm.magic_resistance(str(tmp_path / "run"), layout_dir=str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "pi_magic.py"), "--dir", str(tmp_path),
                        "--network", str(tmp_path / "none.txt")], capture_output=True, text=True,
                       env={**os.environ, "PDK_ROOT": str(tmp_path)})
    assert r.returncode == 2 and r.stderr.count("\n") == 1 and "magic_ohm" not in r.stdout
