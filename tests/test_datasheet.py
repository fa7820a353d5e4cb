"""docs/datasheet.py on a small run written here: every section present, the
figures copied as the runs gave them (with their units and corners), the
energy sums right, and a missing or garbled input stops it."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))

import datasheet  # noqa: E402

CORNERS = ("tt_1v80_25C", "ss_1v71_85C", "ff_1v89_0C")
LANE_FIGS = {"prbs_bits": 256, "prbs_errors": 0, "dcc_code": 15, "post_code": 13,
             "train_cycles": 552, "eye_height_mv": 74.091, "eye_width_ui": 0.46,
             "model_eye_height_mv": 74.054, "model_error_pct": 0.05,
             "energy_pj_per_bit": 4.523, "energy_farend_pj_per_bit": 1.51,
             "setup_margin_ps": 92.5, "hold_margin_ps": 129.6, "mux_setup_ps": 257.7,
             "post_hold_ps": 174.1}
FLOW_FIGS = {"route_violations": 0, "setup_slack_slow_ns": 0.8672, "hold_slack_slow_ns": 0.0886,
             "setup_slack_fast_ns": 2.6192, "hold_slack_fast_ns": 0.0606, "derate_pct": 5.0,
             "logic_power_mw": 8.0}


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


RIPPLE = {"tt_1v80_25C": (21.4, 4.1), "ss_1v71_85C": (19.6, 3.8), "ff_1v89_0C": (24.2, 4.6)}


def ripple_line(pp, rms):
    return (f"# supply ripple on the lane's vdd pin over the compared window (package 1 nH, "
            f"0.1 ohm): {pp:.2f} mV peak to peak, {rms:.2f} mV rms\n")


def make_run(tmp_path, lane_figs=LANE_FIGS, flow=True, ripple=True):
    lane = tmp_path / "lane"
    rows = "row,where,value,unit,netlist\n" + "".join(
        f"rlm,{c},0.97{i},,schematic\n" for i, c in enumerate(CORNERS))
    write(str(lane / "spec" / "values.csv"), rows)
    write(str(lane / "spec" / "table.md"), "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n")
    for c in CORNERS:
        write(str(lane / "spec" / "lane" / c / "figures.txt"),
              "# a comment\n" + "".join(f"{k} = {v}\n" for k, v in lane_figs.items())
              + (ripple_line(*RIPPLE[c]) if ripple else ""))
    if flow:
        write(str(lane / "spec" / "flow" / "tt_1v80_25C" / "command.log"),
              "flow bench: the stock flow runs\n"
              + "".join(f"{k} = {v}\n" for k, v in FLOW_FIGS.items()) + "# done\n")
    txout = tmp_path / "txout"
    write(str(txout / "report.json"), json.dumps({
        "verdict": "pass", "figures": {"txout.area_um2": 49044.0},
        "checks": {n: {"status": "pass", "items": [{}]} for n in ("drc", "lvs", "pex", "spec", "faults")}}))
    write(str(txout / "spec" / "values.csv"), "row,where,value,unit,netlist\n" + "".join(
        f"rlm,{c},0.9{7 + i}01,,extracted\n" for i, c in enumerate(CORNERS)))
    write(str(tmp_path / "train.md"), "| channel | corner |\n|---|---|\n| nominal | tt_1v80_25C |\n")
    ber = []
    for c in CORNERS:
        for k, v in (("sigma_n_mv", 0.17), ("dj_duty_ps", 1.1), ("dj_skew_ps", 3.0),
                     ("supply_noise_pp_mv", RIPPLE[c][0]), ("dj_supply_ps", 12.0),
                     ("dj_ps", 16.1), ("rj_ps", 1.0), ("model_symbols", 100000),
                     ("ber_estimate_log10", -852.5), ("eye_width_ber1e12_ui", 0.341)):
            ber.append(f"{k}_{c} = {v}\n")
    write(str(tmp_path / "ber.txt"), "# estimate\n" + "".join(ber))
    return ["--lane-run", str(lane), "--txout-run", str(txout), "--train", str(tmp_path / "train.md"),
            "--ber", str(tmp_path / "ber.txt"), "--out", str(tmp_path / "datasheet.md")]


def test_sections_and_figures(tmp_path):
    args = make_run(tmp_path)
    assert datasheet.main(args) == 0
    text = (tmp_path / "datasheet.md").read_text()
    for head in ("## What the IP is", "## Pins", "## Register map", "## Operating conditions",
                 "## Supply and package",
                 "## Specification rows", "## Bench lane at every corner", "## Energy",
                 "## The logic's flow", "## Training across a family of channels",
                 "## Bit-error rate: an estimate from the model", "## Plots", "## What is not verified"):
        assert head in text, head
    assert "| smallest eye height / width | 74.1 mV / 0.46 UI |" in text
    assert "| setup slack, slow corner | +0.867 ns |" in text
    assert "| hold slack, fast corner | +0.061 ns |" in text
    assert "area (signoff's `txout.area_um2`): 49044 um2" in text
    # txout's rlm at tt / ss / ff, in that order
    assert "0.9701 / 0.9801 / 0.9901 at tt / ss / ff" in text
    # 8 mW at 8 Gb/s is 1.00 pJ/bit; 4.523 + 1.000, and + 1.51 more
    assert "the logic\n1.00 pJ/bit (8.00 mW at 8 Gb/s, bench flow): 5.52 pJ/bit" in text
    assert "7.03 pJ/bit with both" in text
    assert "| eye width at BER 1e-12 (estimate) | 0.341 UI | 0.341 UI | 0.341 UI |" in text
    assert "| `0x0B` |" not in text and "| 0x0B | ID |" in text      # the register table copied
    # the package and the decap, and each corner's ripple in corner order
    assert "1 nH in\nseries with 0.1 ohm" in text
    assert ("300 pF of nfet gate oxide\nfrom vdd to vss, 240 pF of it behind 2.3 ohm of poly"
            in text)
    assert "about 0.055 mm2" in text and "pdn_impedance (bench pdn" in text
    assert ("| supply ripple on the lane's vdd pin, compared window: peak-to-peak / rms | "
            "21.4 / 4.1 mV | 19.6 / 3.8 mV | 24.2 / 4.6 mV |") in text
    assert ("| supply noise: bench lane's ripple on the lane's vdd pin, peak-to-peak | "
            "21.40 mV | 19.60 mV | 24.20 mV |") in text


def test_a_lane_run_without_its_ripple_fails(tmp_path, capsys):
    assert datasheet.main(make_run(tmp_path, ripple=False)) == 1
    assert "no '# supply ripple' line" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_the_decap_figures_are_the_block_s_own():
    # the datasheet's decap value, damped share, resistance and area are those
    # spice/decap.sp's header sizes
    import re
    head = open(os.path.join(ROOT, "spice", "decap.sp")).read().split(".subckt")[0]
    head = re.sub(r"\s*\n\*\s*", " ", head)      # the comment's lines joined
    assert f"-> {datasheet.DECAP_C_PF} pF" in head
    assert f"C2 = {datasheet.DECAP_DAMPED_PF} pF" in head
    assert f"R2 = {datasheet.DECAP_R_OHM}" in head
    assert f"about {datasheet.DECAP_AREA_MM2} mm2" in head


def test_missing_inputs_fail(tmp_path, capsys):
    args = make_run(tmp_path, flow=False)
    assert datasheet.main(args) == 1
    assert "bench flow did not run" in capsys.readouterr().err
    args = make_run(tmp_path)
    os.remove(tmp_path / "ber.txt")
    assert datasheet.main(args) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_a_missing_figure_or_garbled_line_fails(tmp_path, capsys):
    figs = dict(LANE_FIGS)
    del figs["eye_width_ui"]
    assert datasheet.main(make_run(tmp_path, lane_figs=figs)) == 1
    assert "no figure eye_width_ui" in capsys.readouterr().err
    args = make_run(tmp_path)
    with open(tmp_path / "ber.txt", "a") as f:
        f.write("this is not a figure\n")
    assert datasheet.main(args) == 1
    assert "unread line" in capsys.readouterr().err


def test_the_duty_sentence_names_each_point_with_its_own_verdict(tmp_path):
    # three rows, three verdicts, each read by the row's about text from table.md;
    # a point whose row the run lacks says so, and a row in neither file fails
    import tomllib
    about = {}
    for rel in ("signoff/lane.limits.toml", "signoff/lane.toml"):
        with open(os.path.join(ROOT, rel), "rb") as f:
            about.update({x["name"]: x["about"] for x in tomllib.load(f).get("spec", [])})
    run = tmp_path / "run"
    write(str(run / "spec" / "table.md"),
          "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
          f"| {about['duty']} | x | 1 | % | tt | 1 | 1 | met on the schematic |\n"
          f"| {about['duty_hot_fast']} | x | 1 | % | ff | 1 | 1 | missed on the schematic |\n")
    s = datasheet.duty_judged(str(run))
    assert "at the three corners above (row `duty`: met on the schematic)" in s
    assert "(row `duty_hot_typical`: not in this run)" in s
    assert "at fast devices, 1.89 V, 85 C (row `duty_hot_fast`: missed on the schematic)" in s
    saved = datasheet.DUTY_POINTS
    try:
        datasheet.DUTY_POINTS = saved + (("no_such_row", "signoff/lane.toml", "nowhere"),)
        with pytest.raises(datasheet.DatasheetError, match="no_such_row"):
            datasheet.duty_judged(str(run))
    finally:
        datasheet.DUTY_POINTS = saved


def test_the_missed_bullet_lists_the_rows_or_says_there_are_none(monkeypatch):
    monkeypatch.setattr(datasheet.results_table, "missed_rows",
                        lambda run, limits: [("a", "missed on the schematic: 1 .. 2 (tt), limit at most 0"),
                                             ("b", "not measured by this run; missed: 3 V")])
    assert datasheet.missed_bullet("r", "l") == (
        "- Rows missed: `a`, missed on the schematic: 1 .. 2 (tt), limit at most 0; `b`, not "
        "measured by this run; missed: 3 V.")
    monkeypatch.setattr(datasheet.results_table, "missed_rows", lambda run, limits: [])
    assert "No row" in datasheet.missed_bullet("r", "l")
