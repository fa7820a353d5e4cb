"""benches/mergefingers.py: parallel fingers of an extraction merged into
m-multiplied instances. Known answers on small netlists written here, the
per-net junction totals kept, unequal groups kept apart, garbled input refused,
and one ngspice transient that compares fingers with their merged instance."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import mergefingers as mf  # noqa: E402

NET = """* test netlist
.subckt other a b
X0 a b a a sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
.ends other
.subckt txout d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.5
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X3 d s g vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=4 l=0.5
X4 d g s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=0.5 ps=4 w=3 l=0.5
X5 d g s vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=4 as=0.5 ps=4 w=4 l=0.5
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=5.0403k ps=1.5k w=4 l=0.15
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X8 d vdd sky130_fd_pr__res_generic_po w=4 l=32.8
C0 d vss 1.5f
.ends txout
"""


def _mos(text):
    body = text.split(".subckt txout", 1)[1]
    return [l.split() for l in body.splitlines() if l.startswith("Xmf")]


def _params(tokens):
    return {k: float(v) for k, v in (p.split("=") for p in tokens[6:])}


def test_three_fingers_one_swapped_become_one_instance():
    text, st = mf.merge_text(NET)
    assert st == {"fingers": 8, "instances": 5}
    mos = _mos(text)
    first = mos[0]
    p = _params(first)
    # X0, X1 (drain and source exchanged) and X2: nets d and s, gate g
    assert first[1:6] == ["d", "g", "s", "vss", "sky130_fd_pr__nfet_01v8"]
    assert p["m"] == 3 and p["mult"] == 3 and p["w"] == 4 and p["l"] == 0.5
    # net d: X0 ad 0.58, X1 as 0.58, X2 ad 0.58; net s: 1.16 + 0.58 + 0.58
    assert p["ad"] == pytest.approx(0.58) and p["pd"] == pytest.approx(4.29)
    assert p["as"] == pytest.approx(2.32 / 3) and p["ps"] == pytest.approx(17.16 / 3)


def test_per_net_junction_totals_are_kept():
    text, _ = mf.merge_text(NET)
    tot_before, tot_after = {}, {}
    for l in NET.split(".subckt txout", 1)[1].splitlines():
        t = l.split()
        if t and t[0].startswith("X") and "fet" in t[5]:
            p = {k: mf.number(v) for k, v in (x.split("=") for x in t[6:])}
            for net, a in ((t[1], p["ad"]), (t[3], p["as"])):
                tot_before[net] = tot_before.get(net, 0) + a
    for t in _mos(text):
        p = _params(t)
        for net, a in ((t[1], p["ad"]), (t[3], p["as"])):
            tot_after[net] = tot_after.get(net, 0) + a * p["m"]
    assert tot_after == pytest.approx(tot_before)


def test_unequal_devices_stay_apart_and_other_lines_are_kept():
    text, _ = mf.merge_text(NET)
    mos = _mos(text)
    keys = [(t[2], t[5], _params(t)["w"]) for t in mos]
    # other gate (X3), other width (X4), other model (X5), the dummies (X6, X7)
    assert ("s", "sky130_fd_pr__nfet_01v8", 4.0) in keys
    assert ("g", "sky130_fd_pr__nfet_01v8", 3.0) in keys
    assert ("g", "sky130_fd_pr__nfet_01v8_lvt", 4.0) in keys
    dummy = [t for t in mos if t[1] == t[2] == t[3] == "vss"][0]
    pd = _params(dummy)
    assert pd["m"] == 2 and pd["ad"] == pytest.approx((0.66 + 5040.3 + 0.66 + 0.66) / 4)
    assert "X8 d vdd sky130_fd_pr__res_generic_po w=4 l=32.8" in text
    assert "C0 d vss 1.5f" in text
    # the other subcircuit is not touched
    assert "X0 a b a a sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15" in text


def test_numbers():
    assert mf.number("5.0403k") == pytest.approx(5040.3)
    assert mf.number("3.3u") == pytest.approx(3.3e-6)
    assert mf.number("2meg") == pytest.approx(2e6)
    assert mf.number("-1.5e-3") == pytest.approx(-1.5e-3)
    with pytest.raises(ValueError):
        mf.number("abc")
    with pytest.raises(ValueError):
        mf.number("1.2.3")


@pytest.mark.parametrize("bad, why", [
    ("X9 d g s vss sky130_fd_pr__nfet_01v8 pd=1 as=1 ps=1 w=1 l=1", "without ad"),
    ("X9 d g s vss sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=1 l=1", "not a number"),
    ("X9 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2", "multiplied"),
    ("X9 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 junk", "bare word"),
])
def test_garbled_mosfet_line_fails(bad, why):
    text = NET.replace("C0 d vss 1.5f", bad)
    with pytest.raises(ValueError, match=why):
        mf.merge_text(text)


def test_missing_or_doubled_subckt_fails():
    with pytest.raises(ValueError, match="0 definitions"):
        mf.merge_text(NET, subckt="nokit")
    with pytest.raises(ValueError, match="2 definitions"):
        mf.merge_text(NET + NET.split("* test netlist\n", 1)[1])
    with pytest.raises(ValueError, match="no .ends"):
        mf.merge_text(NET.replace(".ends txout", ""))


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the models need $PDK_ROOT")
def test_merged_fingers_simulate_alike(tmp_path):
    """Three fingers (one with drain and source exchanged, unequal junction
    areas) against their merged instance: a drain step through 20 kohm (the
    drain's junction and overlap charge set its rise, tens of ps), the drain
    voltage at four times on the edge and after it, and the drain current at
    the end, agree to 1e-4 relative (the two runs take different time steps)."""
    import corners
    from spicerun import figures, run
    fingers = """.subckt dut d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.5 as=0.58 ps=4.29 w=4 l=0.15
.ends dut
"""
    merged, st = mf.merge_text(fingers, subckt="dut")
    assert st == {"fingers": 3, "instances": 1}
    out = {}
    for name, sub in (("fingers", fingers), ("merged", merged)):
        deck = (f"* merge check\n{corners.header('tt_1v80_25C')}\n{sub}\n"
                "Vdd vdd 0 1.8\nVg g 0 0.5\nVs vs 0 pwl(0 0 100p 0 110p 1.8)\n"
                "R1 vs d 20k\nXd d g 0 0 dut\n"
                ".control\ntran 1p 600p\n"
                "meas tran v1 find v(d) at=115p\nmeas tran v2 find v(d) at=125p\n"
                "meas tran v3 find v(d) at=150p\nmeas tran v4 find v(d) at=590p\n"
                "let id = (v(vs) - v(d))/20k\nmeas tran i4 find id at=590p\n"
                "print v1 v2 v3 v4 i4\n.endc\n.end\n")
        log = run(deck, str(tmp_path / name))
        out[name] = figures(log)
    for k in ("v1", "v2", "v3", "v4", "i4"):
        assert out["merged"][k] == pytest.approx(out["fingers"][k], rel=1e-4, abs=1e-9), k
    f = out["fingers"]
    assert f["i4"] > 1e-6                       # the device conducts
    assert f["v1"] < 0.9 * f["v3"]              # v1 is on the edge, where the charge shows
