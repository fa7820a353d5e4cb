"""The README's results-table generator on a small known run."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import results_table  # noqa: E402

LIMITS = '''kind = "models"
[[corner]]
name = "tt_1v80_25C"
process = "tt"
vdd = 1.8
temp = 25
[[corner]]
name = "ss_1v71_85C"
process = "ss"
vdd = 1.71
temp = 85
[[spec]]
name = "rlm"
figure = "levels.rlm"
min = 0.92
about = "ratio of level mismatch"
[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 24
unit = "pJ/bit"
about = "lane energy"
[[spec]]
name = "train_cycles"
figure = "model.train_cycles"
max = 4000
about = "word clocks to train_done (model)"
'''


def write_run(tmp_path, csv_text, table_text):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(csv_text)
    (spec / "table.md").write_text(table_text)
    (tmp_path / "limits.toml").write_text(LIMITS)
    return str(tmp_path / "run"), str(tmp_path / "limits.toml")


def test_table_of_a_known_run(tmp_path):
    run, lim = write_run(
        tmp_path,
        "row,where,value,unit,netlist\nrlm,tt_1v80_25C,0.98,,schematic\nrlm,ss_1v71_85C,0.95,,schematic\n"
        "energy,tt_1v80_25C,4.3,pJ/bit,schematic\ntrain_cycles,tt_1v80_25C,551,cycles,schematic\n",
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| ratio of level mismatch | at least 0.92 | 0.95 |  | ss | 0.95 | 0.98 | met on the schematic |\n")
    t = results_table.table(run, lim).splitlines()
    assert t[2] == ("| `rlm` | at least 0.92 | 0.98 | 0.95 | met on the schematic | "
                    "transistors, schematic with wire loads |")
    assert t[3].startswith("| `energy` | at most 24 pJ/bit | 4.3 | - | not in this run |")
    assert t[4].endswith("| model, its block simulations (schematic with wire loads) |")


def test_extracted_rows_say_which_block_was_extracted(tmp_path):
    run, lim = write_run(
        tmp_path,
        "row,where,value,unit,netlist\nrlm,tt_1v80_25C,0.979,,extracted\n"
        "train_cycles,tt_1v80_25C,551,cycles,extracted\n",
        "")
    t = results_table.table(run, lim).splitlines()
    assert t[2].endswith("| transistors, output stage extracted (C only), other blocks schematic |")
    assert t[4].endswith("| model, its block simulations (output stage extracted (C only), "
                         "other blocks schematic) |")


def test_samples_give_their_range_and_garbage_fails(tmp_path):
    run, lim = write_run(
        tmp_path,
        "row,where,value,unit,netlist\nrlm,tt_1v80_25C sample 1,0.97,,schematic\nrlm,tt_1v80_25C sample 2,0.99,,schematic\n",
        "")
    assert "0.97 .. 0.99 (2 values)" in results_table.table(run, lim)
    (tmp_path / "run" / "spec" / "values.csv").write_text("garbled,header\n1,2\n")
    with pytest.raises(ValueError):
        results_table.table(run, lim)
    os.remove(tmp_path / "run" / "spec" / "values.csv")
    with pytest.raises(OSError):
        results_table.table(run, lim)


def test_bench_logs_name_the_output_stage_netlist(tmp_path):
    run, lim = write_run(
        tmp_path,
        "row,where,value,unit,netlist\nrlm,tt_1v80_25C,0.979,,schematic\n"
        "rlm,ss_1v71_85C,0.975,,schematic\n",
        "")
    for corner, line in (("tt_1v80_25C", "# txout netlist: extracted; 1481 MOSFET fingers merged"),
                         ("ss_1v71_85C", "# txout netlist: extracted, from $SIGNOFF_NETLIST")):
        d = tmp_path / "run" / "spec" / "levels" / corner
        d.mkdir(parents=True)
        (d / "command.log").write_text("some line\n" + line + "\nrlm = 0.979\n")
    assert results_table.bench_netlists(run, "levels") == {"extracted"}
    t = results_table.table(run, lim).splitlines()
    # signoff's column said schematic; the benches' own lines say extracted
    assert t[2].endswith("| transistors, output stage extracted (C only), other blocks schematic |")
    # a bench with no such line keeps signoff's word
    assert results_table.bench_netlists(run, "taps") == set()
    # one run that says both or neither: the schematic run is reported too
    d = tmp_path / "run" / "spec" / "levels" / "ff_1v89_0C"
    d.mkdir()
    (d / "command.log").write_text("# txout netlist: schematic\n")
    assert results_table.bench_netlists(run, "levels") == {"extracted", "schematic"}
    (d / "command.log").write_text("# txout netlist: garbled words\n")
    with pytest.raises(ValueError):
        results_table.bench_netlists(run, "levels")


def test_flow_rows_name_the_flow(tmp_path):
    lim = tmp_path / "limits.toml"
    lim.write_text(LIMITS + '[[spec]]\nname = "route_violations"\nfigure = "flow.route_violations"\n'
                   'max = 0\nabout = "routing violations"\n')
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nroute_violations,tt_1v80_25C,0.0,,configured\n")
    (spec / "table.md").write_text("")
    t = results_table.table(str(tmp_path / "run"), str(lim))
    assert ("| `route_violations` | at most 0 | 0 | - | not in this run | the logic through the stock "
            "OpenROAD flow (sky130hd), timed at its slow and fast Liberty corners |") in t


TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_a_row_missed_on_record_says_so_and_a_measured_row_keeps_its_verdict(tmp_path):
    # energy: no value in the run, signoff says not measured, the pending list has
    # it as missed with a figure: the cell says both; rlm: measured and met, its
    # pending line (missed) is not read; train_cycles: not measured and pending as
    # not built: signoff's words stay
    run, lim = write_run(
        tmp_path,
        "row,where,value,unit,netlist\nrlm,tt_1v80_25C,0.98,,schematic\n",
        TABLE_HEAD
        + "| ratio of level mismatch | at least 0.92 | 0.98 |  | tt | 0.98 | 0.98 | met on the schematic |\n"
        + "| lane energy | at most 24 | - | pJ/bit | - | - | - | not measured |\n"
        + "| word clocks to train_done (model) | at most 4000 | - |  | - | - | - | not measured |\n")
    pend = tmp_path / "pending"
    pend.write_text("# comment line\n"
                    "lane:spec:energy  missed, on a block bench: 31.2 pJ/bit at tt (bench e)\n"
                    "lane:spec:rlm  missed: not read, the run measured it\n"
                    "lane:spec:train_cycles  not built yet: bench model comes later\n"
                    "other:spec:energy  missed: another configuration's, not read\n"
                    "ci_cost  unmet: a project row\n")
    t = results_table.table(run, lim, pending=str(pend)).splitlines()
    assert "| met on the schematic |" in t[2]
    assert ("| not measured by this run; missed, on a block bench: 31.2 pJ/bit at tt "
            "(bench e) |") in t[3]
    assert "| not measured |" in t[4]
    rows = results_table.missed_rows(run, lim, pending=str(pend))
    assert rows == [("energy", "not measured by this run; missed, on a block bench: 31.2 pJ/bit "
                               "at tt (bench e)")]


def test_missed_rows_gives_a_run_miss_its_range_in_either_order(tmp_path):
    # rlm missed at both corners, the larger value first and then second
    for a, b in (("0.91", "0.85"), ("0.85", "0.91")):
        run, lim = write_run(
            tmp_path / f"r{a}",
            f"row,where,value,unit,netlist\nrlm,tt_1v80_25C,{a},,schematic\nrlm,ss_1v71_85C,{b},,schematic\n",
            TABLE_HEAD + "| ratio of level mismatch | at least 0.92 | 0.85 |  | ss | 0.85 | 0.91 | "
            "missed on the schematic |\n")
        pend = tmp_path / f"r{a}" / "pending"
        pend.write_text("")
        assert results_table.missed_rows(run, lim, pending=str(pend)) == [
            ("rlm", "missed on the schematic: 0.85 .. 0.91 (tt_1v80_25C, ss_1v71_85C), "
                    "limit at least 0.92")]


def test_a_garbled_or_missing_pending_list_fails(tmp_path):
    run, lim = write_run(tmp_path, "row,where,value,unit,netlist\n", TABLE_HEAD)
    pend = tmp_path / "pending"
    pend.write_text("lane:spec:energy\n")
    with pytest.raises(ValueError, match="no reason"):
        results_table.table(run, lim, pending=str(pend))
    with pytest.raises(OSError):
        results_table.table(run, lim, pending=str(tmp_path / "absent"))
