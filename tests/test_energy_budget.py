"""The energy budget's arithmetic and its input checks (model/energy.py).

No simulation here: the figures are typed in."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import energy  # noqa: E402


def test_four_blocks_of_1ma_at_1v8():
    # 4 x 1.8 V x 1 mA = 7.2 mW; / 8 Gb/s = 0.9 pJ/bit
    line = energy.Line("x", "x", 4, 1.8, 1e-3)
    assert line.p_w == pytest.approx(7.2e-3, rel=1e-12)
    assert line.e_pj == pytest.approx(0.9, rel=1e-12)
    # a factor of 2 in the count or the bit rate shows
    assert energy.Line("x", "x", 8, 1.8, 1e-3).e_pj == pytest.approx(1.8, rel=1e-12)
    assert energy.energy_pj_per_bit(7.2e-3, 4e9) == pytest.approx(1.8, rel=1e-12)


def test_shares_unequal_in_both_orders():
    a = energy.Line("a", "a", 1, 1.8, 3e-3)
    b = energy.Line("b", "b", 1, 1.8, 1e-3)
    assert energy.shares_pct([a, b]) == pytest.approx([75.0, 25.0])
    assert energy.shares_pct([b, a]) == pytest.approx([25.0, 75.0])


@pytest.mark.parametrize("count,v,i", [
    (-1, 1.8, 1e-3),            # negative count
    (1.5, 1.8, 1e-3),           # not a whole number
    (4, 0.0, 1e-3),             # no supply
    (4, 1.8, -1e-3),            # current the wrong way: a sign error
    (4, 1.8, float("nan")),     # garbled
    (4, 1.8, "1e-3x"),          # garbled text
])
def test_block_power_rejects(count, v, i):
    with pytest.raises(energy.BudgetError):
        energy.block_power_w(count, v, i)


def test_farend_estimate_known_value_and_sign():
    # 15.2 mA drawn by the DAC, 7.6 mA of it through the terminations: 7.6 mA
    # from the far end at a mean pad voltage of 1.6 V -> 12.16 mW
    p = energy.farend_estimate_w(15.2e-3, 7.6e-3, 1.62, 1.58)
    assert p == pytest.approx(7.6e-3 * 1.6, rel=1e-12)
    # terminations carrying more than the DAC draws is a probe error
    with pytest.raises(energy.BudgetError):
        energy.farend_estimate_w(7.6e-3, 15.2e-3, 1.6, 1.6)
    with pytest.raises(energy.BudgetError):
        energy.farend_estimate_w(-15.2e-3, 7.6e-3, 1.6, 1.6)


LOG = """Circuit: deck
i_ckbuf_1g_a = 1.2e-03
i_dcc_a = 4.0e-04
v_iref_v = 7.8e-01
ngspice-45 done
"""


def test_figures_read_and_missing():
    figs = energy.read_figures(LOG)
    assert energy.figure(figs, "i_ckbuf_1g_a") == pytest.approx(1.2e-3)
    assert energy.figure(figs, "v_iref_v") == pytest.approx(0.78)
    with pytest.raises(energy.BudgetError):
        energy.figure(figs, "i_pulsegen_a")


@pytest.mark.parametrize("bad", [
    "i_pulsegen_a = \n",                 # echo of an unset value
    "i_pulsegen_a = nan\n",
    "i_pulsegen_a = 1.2e-0x3\n",
    "v_padp_v = $&o_v_padp_v\n",
])
def test_garbled_figure_raises(bad):
    with pytest.raises(energy.BudgetError):
        energy.read_figures(LOG + bad)


COUNTS = {"ckbuf_1g": 4, "ckbuf_250": 4, "ckbuf_ld": 1, "ckbuf_word": 1, "dccbias": 1,
          "dcc": 4, "dutydet": 1, "dutydet_dummy": 1, "pulsegen": 1, "ser4": 8,
          "retime": 8, "bias": 1, "cmlmux4": 4, "icell": 3, "postcell": 1, "term": 1}


def _figs(**over):
    """Slice figures: every counted kind draws 1 mA in all from its supply, with the
    lane's count of instances in its slice except ser4 (two of eight); the DAC
    cells 12 + 3.2 mA, the terminations 7.6 mA, pads at 1.6 V."""
    figs = {}
    for sl in energy.SLICES:
        f = {}
        for k in sl.counted:
            f[f"i_{k}_a"] = 1e-3
            f[f"n_{k}"] = 2 if k == "ser4" else COUNTS[k]
        figs[sl.name] = f
    figs["output"].update(i_icell_a=12e-3, i_postcell_a=3.2e-3, i_term_a=7.6e-3,
                          v_iref_v=0.78, v_padp_v=1.6, v_padn_v=1.6, i_vtt_check_a=7.6e-3)
    for k, v in over.items():
        figs[energy.WHERE[k[2:-2]]][k] = v
    return figs


def test_budget_from_known_figures():
    b = energy.budget(_figs(), 1.8, COUNTS, "tt_1v80_25C")
    lines = {l.key: l for l in b["lines"]}
    # a slice figure is the current of the blocks of a kind in that slice: one
    # block carries 1/n of it, and the lane holds COUNTS of them
    assert lines["ser4"].i_a == pytest.approx(1e-3 / 2)
    assert lines["ser4"].p_w == pytest.approx(8 * 1.8 * 0.5e-3)
    assert lines["dcc"].p_w == pytest.approx(1.8e-3)
    # the reference line: V = v(iref), I = 100 uA
    assert lines["bias_iref"].p_w == pytest.approx(0.78 * 100e-6)
    # 12 supply kinds of 1 mA at 1.8 V, ser4 at 4 mA, the term at 7.6 mA, the reference
    total = sum(l.p_w for l in b["lines"])
    assert total == pytest.approx(12 * 1.8e-3 + 4 * 1.8e-3 + 1.8 * 7.6e-3 + 0.78e-4)
    # the far end: (15.2 - 7.6) mA at 1.6 V
    assert b["p_fe"] == pytest.approx(7.6e-3 * 1.6)
    text, rows = energy.report(b, COUNTS, "tt_1v80_25C", 12, 16, lane_pj=3.98)
    assert "logic: not included, the flow's power report is not there yet" in text
    assert "bench lane at tt_1v80_25C" in text and "an estimate" in text
    assert [r["block"] for r in rows][-2:] == ["postcell_current", "farend_estimate"]


def test_budget_missing_figure_raises():
    f = _figs()
    del f["ser4"]["i_ser4_a"]
    with pytest.raises(energy.BudgetError):
        energy.budget(f, 1.8, COUNTS, "tt_1v80_25C")
    f = _figs()
    del f["output"]["v_padp_v"]
    with pytest.raises(energy.BudgetError):
        energy.budget(f, 1.8, COUNTS, "tt_1v80_25C")
    f = _figs()
    del f["clock"]
    with pytest.raises(energy.BudgetError):
        energy.budget(f, 1.8, COUNTS, "tt_1v80_25C")
    with pytest.raises(energy.BudgetError):
        energy.budget(_figs(i_dcc_a=-1e-3), 1.8, COUNTS, "tt_1v80_25C")
    with pytest.raises(energy.BudgetError):
        energy.budget(_figs(i_term_a=float("nan")), 1.8, COUNTS, "tt_1v80_25C")
    # a block in the lane that the budget does not know
    with pytest.raises(energy.BudgetError):
        energy.budget(_figs(), 1.8, dict(COUNTS, newblock=1), "tt_1v80_25C")


def test_flow_power_report(tmp_path):
    p = tmp_path / "power.rpt"
    p.write_text("Group                  Internal  Switching    Leakage      Total\n"
                 "                          Power      Power      Power      Power (Watts)\n"
                 "Sequential             1.00e-03   2.00e-04   1.00e-09   1.20e-03  60.0%\n"
                 "Total                  1.50e-03   5.00e-04   2.00e-09   2.00e-03 100.0%\n")
    assert energy.read_flow_power_w(str(p)) == pytest.approx(2.0e-3)
    j = tmp_path / "metrics.json"
    j.write_text('{"finish": {"finish__power__total": 0.0032}}')
    assert energy.read_flow_power_w(str(j)) == pytest.approx(3.2e-3)


@pytest.mark.parametrize("name,text", [
    ("power.rpt", "no table here\n"),
    ("power.rpt", "Total  1.5e-03 5.0e-04\n"),                  # too few numbers
    ("power.rpt", "Total 1 2 3 4 100%\nTotal 1 2 3 4 100%\n"),  # two totals
    ("power.rpt", "Total 1e-3 1e-4 1e-9 0 100%\n"),              # no power
    ("metrics.json", "{not json"),
    ("metrics.json", '{"finish__area": 3}'),
])
def test_flow_power_garbled(tmp_path, name, text):
    p = tmp_path / name
    p.write_text(text)
    with pytest.raises(energy.BudgetError):
        energy.read_flow_power_w(str(p))


def test_flow_power_missing_file(tmp_path):
    with pytest.raises(energy.BudgetError):
        energy.read_flow_power_w(str(tmp_path / "none.rpt"))


def test_counts_from_the_lane():
    # read from spice/lane.sp and spice/txout.sp at run time
    n = energy.counts()
    assert n["ckbuf_1g"] + n["ckbuf_250"] + n["ckbuf_ld"] + n["ckbuf_word"] == 10
    assert (n["dcc"], n["ser4"], n["retime"], n["cmlmux4"], n["icell"]) == (4, 8, 8, 4, 3)
    assert n["dutydet"] == n["dutydet_dummy"] == n["postcell"] == n["term"] == 1
    # the lane's decoupling: counted, no DC current, so no line of the budget
    assert n["decap"] == 1 and "decap" in energy.PASSIVE_KINDS and "decap" not in energy.LABELS
    # txout's dummy gate loads on the main LSB mux: kit devices, no DC current
    assert n["gate_dummy"] == 2 and "gate_dummy" in energy.PASSIVE_KINDS


def test_ck250_load_needs_the_pin_charge():
    # the ckbuf's serialiser load comes from slice ser4's pin charge: without it,
    # or with a charge that is not positive, the deck is not built
    with pytest.raises(energy.BudgetError):
        energy._src_ck250(1.8, 12, 16, {})
    q = {f"q_{n}_c": 2e-14 for n in energy.CK250_NETS}
    with pytest.raises(energy.BudgetError):
        energy._src_ck250(1.8, 12, 16, {"ser4": dict(q, q_cld_c=-1e-15, n_ser4=2)})
    text = energy._src_ck250(1.8, 12, 16, {"ser4": dict(q, n_ser4=2)})
    # eight ser4 pins on a phase net, 1e-14 C each at 1.8 V: 44.4 fF
    assert "Cser_c250_0 c250_0 0 4.444444e-14" in text


def test_logic_power_added_beside_the_lane(tmp_path):
    # 8 mW of logic is 1 pJ/bit at 8 Gb/s; the lane's sum of _figs() is 42.558 mW
    # (5.31975 pJ/bit), the far end's estimate 12.16 mW (1.52 pJ/bit)
    b = energy.budget(_figs(), 1.8, COUNTS, "tt_1v80_25C")
    text, rows = energy.report(b, COUNTS, "tt_1v80_25C", 12, 16, lane_pj=3.98, logic_power_mw=8.0)
    assert "logic: 8.000 mW, 1.0000 pJ/bit" in text
    assert "lane and logic, without the far end's share: 6.3198 pJ/bit" in text
    assert "lane and logic, with the far end's share:    7.8398 pJ/bit" in text
    assert "bench lane's figure: 3.980 pJ/bit" in text
    by = {r["block"]: r for r in rows}
    assert float(by["lane_logic_total"]["p_mw"]) == pytest.approx(42.558 + 8.0)
    assert float(by["lane_logic_farend_total"]["p_mw"]) == pytest.approx(42.558 + 8.0 + 12.16)
    # the same figure from bench flow's report file
    f = tmp_path / "logic_power.txt"
    f.write_text("# the logic's power from bench flow\nlogic_power_mw = 8.000000\n")
    text2, _ = energy.report(b, COUNTS, "tt_1v80_25C", 12, 16, flow_power=str(f))
    assert "lane and logic, with the far end's share:    7.8398 pJ/bit" in text2
    # garbled, twice, not positive, or given both ways: refused
    for bad in ("logic_power_mw = 8.0.0\n", "logic_power_mw = 8\nlogic_power_mw = 9\n",
                "logic_power_mw = -1\n"):
        f.write_text(bad)
        with pytest.raises(energy.BudgetError):
            energy.read_flow_power_w(str(f))
    with pytest.raises(energy.BudgetError):
        energy.report(b, COUNTS, "tt_1v80_25C", 12, 16, logic_power_mw=0.0)
    f.write_text("logic_power_mw = 8\n")
    with pytest.raises(energy.BudgetError):
        energy.report(b, COUNTS, "tt_1v80_25C", 12, 16, flow_power=str(f), logic_power_mw=8.0)
