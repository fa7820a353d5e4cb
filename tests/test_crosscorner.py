"""The cross-corner swing table (benches/crosscorner.py): its corners, the margin
it computes, and the 60 mV check that makes `make sweep-cross` fail."""
import math
import sys

import pytest

import crosscorner
import spicerun


def test_four_cross_corners_beside_the_three():
    assert set(crosscorner.CROSS) == {"ss_1v71_85C_rlow", "ss_1v71_0C_rlow",
                                      "ff_1v89_0C_rhigh", "ff_1v89_85C_rhigh"}
    assert len(crosscorner.CORNERS) == 7
    assert crosscorner.CORNERS["ss_1v71_0C_rlow"] == ("ss", 1.71, 0.0, "low", "low")
    assert crosscorner.CORNERS["ss_1v71_85C_rlow"] == ("ss", 1.71, 85.0, "low", "low")
    assert crosscorner.CORNERS["ff_1v89_85C_rhigh"] == ("ff", 1.89, 85.0, "high", "high")
    assert crosscorner.CORNERS["ff_1v89_0C_rhigh"] == ("ff", 1.89, 0.0, "high", "high")


def test_cross_corner_headers_carry_their_temperature():
    h = crosscorner.header("ss_1v71_0C_rlow")
    assert ".temp 0\n" in h and "parameters_fet_ss" in h and "res_low__cap_low" in h
    h = crosscorner.header("ff_1v89_85C_rhigh")
    assert ".temp 85\n" in h and "parameters_fet_ff" in h and "res_high__cap_high" in h
    assert ".param vdd=1.89" in h


def _fake_run(figs):
    """A run(deck, corner) that answers from figs[(deck name, corner)]."""
    def run(deck, corner):
        name = "mux" if "cmlmux4" in deck else "cell"
        return figs[(name, corner)]
    return run


def test_margin_is_swing_less_step():
    figs = {("mux", "a"): {"swing_se_mv": 500.0, "imux_ma": 1.2, "cs_margin_min_mv": 30.0},
            ("cell", "a"): {"dvin_99pct_mv": 449.0},
            ("mux", "b"): {"swing_se_mv": 400.0, "imux_ma": 1.0, "cs_margin_min_mv": -5.0},
            ("cell", "b"): {"dvin_99pct_mv": 300.0}}
    rows = crosscorner.swing_table(("a", "b"), run=_fake_run(figs))
    assert rows[0] == ("a", 500.0, 449.0, 51.0, 1.2, 30.0)
    assert rows[1] == ("b", 400.0, 300.0, 100.0, 1.0, -5.0)


def test_missing_figure_fails():
    figs = {("mux", "a"): {"swing_se_mv": 500.0, "imux_ma": 1.2},
            ("cell", "a"): {"dvin_99pct_mv": 449.0}}
    with pytest.raises(spicerun.SpiceError):
        crosscorner.swing_table(("a",), run=_fake_run(figs))
    figs[("mux", "a")]["cs_margin_min_mv"] = 10.0
    del figs[("cell", "a")]["dvin_99pct_mv"]
    with pytest.raises(spicerun.SpiceError):
        crosscorner.swing_table(("a",), run=_fake_run(figs))


def _row(c, m):
    return (c, 500.0, 500.0 - m, m, 1.2, 50.0)


def test_short_rows_finds_each_short_corner_in_either_order():
    a, b, c = _row("a", 59.9), _row("b", 60.0), _row("c", 200.0)
    assert crosscorner.short_rows([a, b, c]) == ["a"]
    assert crosscorner.short_rows([c, b, a]) == ["a"]
    assert crosscorner.short_rows([_row("x", -30.0), c, _row("y", 24.1)]) == ["x", "y"]
    assert crosscorner.short_rows([b, c]) == []
    assert crosscorner.short_rows([c], limit=250.0) == ["c"]


def test_short_rows_refuses_empty_or_garbled_tables():
    with pytest.raises(ValueError):
        crosscorner.short_rows([])
    with pytest.raises(ValueError):
        crosscorner.short_rows([_row("a", math.nan)])
    with pytest.raises(ValueError):
        crosscorner.short_rows([_row("a", 100.0), ("b", 1.0, 2.0, None, 1.0, 1.0)])


def test_main_exits_non_zero_on_a_short_margin(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["crosscorner.py"])
    monkeypatch.setattr(crosscorner, "swing_table",
                        lambda: [_row("good", 120.0), _row("bad", 24.1)])
    with pytest.raises(SystemExit) as e:
        crosscorner.main()
    assert e.value.code == 1
    assert "bad" in capsys.readouterr().err
    monkeypatch.setattr(crosscorner, "swing_table",
                        lambda: [_row("good", 120.0), _row("also", 61.0)])
    crosscorner.main()
    out = capsys.readouterr().out
    assert "swing_margin_mv_also = 61.0" in out and "at all 2 corners" in out


def test_main_exits_non_zero_when_a_run_fails(monkeypatch):
    def broken():
        raise spicerun.SpiceError("ngspice failed")
    monkeypatch.setattr(sys, "argv", ["crosscorner.py"])
    monkeypatch.setattr(crosscorner, "swing_table", broken)
    with pytest.raises(SystemExit) as e:
        crosscorner.main()
    assert e.value.code == 1


def test_garbled_figure_fails():
    for bad in (math.nan, math.inf, "559.9", None):
        figs = {("mux", "a"): {"swing_se_mv": 500.0, "imux_ma": 1.2, "cs_margin_min_mv": 30.0},
                ("cell", "a"): {"dvin_99pct_mv": 449.0}}
        figs[("mux", "a")]["imux_ma"] = bad
        with pytest.raises(spicerun.SpiceError):
            crosscorner.swing_table(("a",), run=_fake_run(figs))
        figs[("mux", "a")]["imux_ma"] = 1.2
        figs[("cell", "a")]["dvin_99pct_mv"] = bad
        with pytest.raises(spicerun.SpiceError):
            crosscorner.swing_table(("a",), run=_fake_run(figs))


def test_worst_row_is_the_smallest_margin_in_either_order():
    # known answer: 559.9 - 448.6 = 111.3 mV is the smallest of the three
    figs = {("mux", "slow"): {"swing_se_mv": 559.9, "imux_ma": 1.294, "cs_margin_min_mv": -19.1},
            ("cell", "slow"): {"dvin_99pct_mv": 448.6},
            ("mux", "typ"): {"swing_se_mv": 629.1, "imux_ma": 1.245, "cs_margin_min_mv": 189.3},
            ("cell", "typ"): {"dvin_99pct_mv": 384.1},
            ("mux", "fast"): {"swing_se_mv": 655.8, "imux_ma": 1.145, "cs_margin_min_mv": 394.8},
            ("cell", "fast"): {"dvin_99pct_mv": 352.4}}
    rows = crosscorner.swing_table(("typ", "slow", "fast"), run=_fake_run(figs))
    w = crosscorner.worst_row(rows)
    assert w[0] == "slow" and w[3] == pytest.approx(111.3, abs=1e-9)
    assert crosscorner.worst_row(rows[::-1])[0] == "slow"
    a, b = _row("a", 24.1), _row("b", 48.2)
    assert crosscorner.worst_row([a, b]) is a
    assert crosscorner.worst_row([b, a]) is a
    # a negative margin is worse than a small positive one, whatever the order
    n = _row("n", -30.0)
    assert crosscorner.worst_row([a, n]) is n and crosscorner.worst_row([n, a]) is n


def test_worst_row_refuses_empty_or_garbled_tables():
    with pytest.raises(ValueError):
        crosscorner.worst_row([])
    for bad in (math.nan, math.inf, None, "24.1"):
        with pytest.raises(ValueError):
            crosscorner.worst_row([_row("a", 100.0), ("b", 1.0, 2.0, bad, 1.0, 1.0)])
        with pytest.raises(ValueError):
            crosscorner.worst_row([("b", 1.0, 2.0, bad, 1.0, 1.0), _row("a", 100.0)])


def test_main_prints_the_worst_corner(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["crosscorner.py"])
    monkeypatch.setattr(crosscorner, "swing_table",
                        lambda: [_row("typ", 245.0), _row("slow", 111.3), _row("fast", 303.4)])
    crosscorner.main()
    out = capsys.readouterr().out
    assert "swing_margin_worst_mv = 111.3  (slow)" in out


# ---- build(): the deck text at a cross corner, no ngspice ---------------------------
ROOT = crosscorner.ROOT


def _deck(tmp_path, cells_line="* cells: term bias"):
    p = tmp_path / "tiny_tb.sp"
    p.write_text("* tiny bench: two cells\n" + (cells_line + "\n" if cells_line else "")
                 + "Vd vdd 0 {vdd}\n.end\n")
    return str(p)


def _cell(name):
    with open(f"{ROOT}/spice/{name}.sp") as f:
        return f.read()


@pytest.mark.parametrize("corner, dev, vdd, temp, rc, other_temp, other_rc", [
    ("ff_1v89_85C_rhigh", "ff", "1.89", "85", "high", "0", "low"),
    ("ff_1v89_0C_rhigh", "ff", "1.89", "0", "high", "85", "low"),
    ("ss_1v71_0C_rlow", "ss", "1.71", "0", "low", "85", "high"),
    ("ss_1v71_85C_rlow", "ss", "1.71", "85", "low", "0", "high")])
def test_build_writes_the_cross_corner_header_cells_and_deck(tmp_path, corner, dev, vdd, temp,
                                                              rc, other_temp, other_rc):
    text = crosscorner.build(_deck(tmp_path), corner)
    head = text[:text.index(_cell("term"))]        # the title and the model header
    lines = head.splitlines()
    assert lines[0] == f"* block bench tiny_tb.sp at {corner}"
    # the header: the base corner's devices and supply, the flipped res / cap
    # corner, the cross corner's own temperature
    assert lines[1] == f"* {corner}: devices {dev}, res {rc}, cap {rc}, {vdd} V, {temp} C"
    assert f"/continuous/parameters_fet_{dev}.spice" in head
    assert f"/corners/{dev}.spice" in head and f"/corners/{dev}/specialized_cells.spice" in head
    assert f"/continuous/parameters_res_{rc}.spice" in head
    assert f"/continuous/parameters_cap_{rc}.spice" in head
    assert f"/rescap/res_{rc}__cap_{rc}.spice" in head
    assert f"res_{other_rc}" not in head and f"cap_{other_rc}" not in head
    other_dev = "ss" if dev == "ff" else "ff"
    assert f"parameters_fet_{other_dev}" not in head and "parameters_fet_tt" not in head
    assert f".temp {temp}" in lines and f".temp {other_temp}" not in lines
    assert f".param vdd={vdd}" in lines
    assert head == lines[0] + "\n" + crosscorner.header(corner)
    # the cells the '* cells:' line names, in its order, then the deck less its
    # title line
    i_term, i_bias = text.index(_cell("term")), text.index(_cell("bias"))
    assert i_term == len(head) < i_bias
    assert text.endswith("* cells: term bias\nVd vdd 0 {vdd}\n.end\n")
    assert "* tiny bench: two cells" not in text


def test_build_of_the_cross_corner_mux_bench():
    deck = f"{ROOT}/benches/blocks/cmlmux4_tb.sp"
    text = crosscorner.build(deck, "ss_1v71_85C_rlow")
    for cell in ("cmlmux4", "icell", "bias", "term"):
        assert text.count(f".subckt {cell} ") == 1
    assert "res_low__cap_low" in text and ".temp 85\n" in text and "parameters_fet_ss" in text
    assert crosscorner.build(deck, "ss_1v71_85C") != text   # the base corner: res high


def test_build_refuses_a_deck_without_cells_an_unknown_cell_or_corner(tmp_path):
    with pytest.raises(ValueError, match="cells"):
        crosscorner.build(_deck(tmp_path, cells_line=None), "ff_1v89_85C_rhigh")
    with pytest.raises(OSError):
        crosscorner.build(_deck(tmp_path, "* cells: term nosuchcell"), "ff_1v89_85C_rhigh")
    with pytest.raises(KeyError):
        crosscorner.build(_deck(tmp_path), "ff_1v89_85C_rlow")
    with pytest.raises(OSError):
        crosscorner.build(str(tmp_path / "none.sp"), "ff_1v89_85C_rhigh")
