"""docs/clock_tables.py: the README's clock-phase tables read from bench duty's and
bench dutytemp's figures.txt (tests/cases/clock_tables/: the lines the benches
write, typed in the benches' own format)."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "docs"))
import clock_tables as ct  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "clock_tables")


def make_run(tmp_path, folders, temp=True):
    for name, case in folders.items():
        d = tmp_path / "spec" / "duty" / name
        d.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, case), d / "figures.txt")
    if temp:
        d = tmp_path / "spec" / "dutytemp" / "tt_1v80_25C"
        d.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, "dutytemp_tt.txt"), d / "figures.txt")
    return str(tmp_path)


def test_a_mismatch_sample_reads_its_four_duties_widths_and_overlaps(tmp_path):
    run = make_run(tmp_path, {"tt_1v80_25C_duty_in_pct_45.0_sample_1": "duty_tt45_sample1.txt"})
    runs = ct.duty_runs(run)
    r = runs[("tt_1v80_25C", 45.0, None, 1, None, None)]
    assert r["code"] == 21 and r["worst"] == pytest.approx(48.623)
    assert r["duties"] == [50.23, 49.27, 50.19, 48.62]
    assert r["widths"] == [255.13, 246.35, 253.99, 244.54]
    assert r["overlaps"] == [43.73, 19.64, 32.95, 27.56]
    t = ct.mismatch_table(runs)
    assert "| tt_1v80_25C, 45 %, 1 | 21 | 50.23 / 49.27 / 50.19 / 48.62 |" in t
    assert "10.59 ps" in t
    # a mismatch sample is not a corner row
    assert "48.62 %" not in ct.corner_table(runs)


def test_a_corner_and_a_hot_run_are_corner_rows(tmp_path):
    run = make_run(tmp_path, {"ff_1v89_0C_duty_in_pct_45.0_temp_85.0": "duty_tt45_sample1.txt",
                              "ff_1v89_0C_duty_in_pct_55.0": "duty_tt45_sample1.txt"})
    t = ct.corner_table(ct.duty_runs(run))
    assert "| ff_1v89_0C at 85 C, 45 % | 21 | 48.62 % | 10.59 ps | 19.64 ps |" in t
    assert "| ff_1v89_0C, 55 % |" in t


def test_the_temperature_table_gives_both_ends(tmp_path):
    run = make_run(tmp_path, {"tt_1v80_25C_duty_in_pct_50.0": "duty_tt45_sample1.txt"})
    t = ct.dutytemp_table(run)
    assert "| tt_1v80_25C | 0 C | 13 / 11 | 92 | 49.41 / 49.41 / 49.39 / 49.39 |" in t
    assert "| tt_1v80_25C | 85 C | 13 / 19 | 92 | 50.22 / 50.22 / 50.18 / 50.18 |" in t


def test_an_unfinished_or_garbled_run_fails(tmp_path):
    run = make_run(tmp_path, {"tt_1v80_25C_duty_in_pct_45.0_sample_1": "duty_tt45_sample1.txt"})
    (tmp_path / "spec" / "duty" / "tt_1v80_25C_duty_in_pct_55.0").mkdir()
    with pytest.raises(ct.TableError, match="did not finish"):
        ct.duty_runs(run)
    f = tmp_path / "spec" / "duty" / "tt_1v80_25C_duty_in_pct_45.0_sample_1" / "figures.txt"
    shutil.rmtree(tmp_path / "spec" / "duty" / "tt_1v80_25C_duty_in_pct_55.0")
    f.write_text(f.read_text().replace("dcc_code = 21", "dcc_code = x"))
    with pytest.raises(ct.TableError, match="dcc_code"):
        ct.duty_runs(run)
    with pytest.raises(SystemExit):
        ct.main(["--run", str(tmp_path / "nowhere")])


def test_a_run_whose_bench_exited_shows_its_line(tmp_path):
    run = make_run(tmp_path, {"tt_1v80_25C_duty_in_pct_45.0": "duty_tt45_sample1.txt"})
    d = tmp_path / "spec" / "duty" / "ff_1v89_0C_duty_in_pct_45.0_temp_85.0"
    d.mkdir()
    (d / "command.log").write_text("# txout netlist: extracted\nlane bench: the duty loop runs\n"
                                   "lane bench: bench duty at ff_1v89_0C, 45 % injected: training "
                                   "did not end in train_done (fail cause 1)\n")
    t = ct.corner_table(ct.duty_runs(run))
    assert ("| ff_1v89_0C at 85 C, 45 % | - | the bench exited: bench duty at ff_1v89_0C, 45 % "
            "injected: training did not end in train_done (fail cause 1) |") in t


def test_a_run_still_going_is_no_exit(tmp_path):
    run = make_run(tmp_path, {"tt_1v80_25C_duty_in_pct_45.0": "duty_tt45_sample1.txt"})
    d = tmp_path / "spec" / "duty" / "tt_1v80_25C_duty_in_pct_55.0_sample_2"
    d.mkdir()
    (d / "command.log").write_text("lane bench: the clock path's block simulations at tt\n"
                                   "lane bench: the transistor clock path at the code the "
                                   "logic found, 20\n")
    with pytest.raises(ct.TableError, match="did not finish"):
        ct.duty_runs(run)


def test_a_run_at_its_own_supply_or_quadrature_error_is_a_corner_row(tmp_path):
    run = make_run(tmp_path, {"tt_1v80_25C_duty_in_pct_45.0_temp_85.0_vdd_1.89": "duty_tt45_sample1.txt",
                              "tt_1v80_25C_duty_in_pct_45.0_temp_85.0_vdd_1.8": "duty_tt45_sample1.txt",
                              "tt_1v80_25C_duty_in_pct_50.0": "duty_tt45_sample1.txt"})
    d = tmp_path / "spec" / "duty" / "tt_1v80_25C_duty_in_pct_50.0_quad_err_ps_-5.0"
    d.mkdir()
    (d / "command.log").write_text("lane bench: bench duty does not apply the at parameter "
                                   "quad_err_ps (SIGNOFF_QUAD_ERR_PS=-5.0)\n")
    runs = ct.duty_runs(run)
    t = ct.corner_table(runs).splitlines()
    rows = [l for l in t if l.startswith("| tt_1v80_25C")]
    # 25 C first, then 85 C at 1.80 V before 1.89 V; the supply and the error named
    assert rows[0].startswith("| tt_1v80_25C, 50 % |")
    assert rows[1].startswith("| tt_1v80_25C, 90 / 270 degree phases -5 ps, 50 % | - | the bench "
                              "exited: bench duty does not apply")
    assert rows[2].startswith("| tt_1v80_25C at 85 C, 1.8 V, 45 % | 21 |")
    assert rows[3].startswith("| tt_1v80_25C at 85 C, 1.89 V, 45 % | 21 |")
    # none of them is a mismatch sample
    assert "| tt_1v80_25C, 45 %" not in ct.mismatch_table(runs)


def test_a_folder_it_cannot_read_stops_it(tmp_path):
    run = make_run(tmp_path, {"tt_1v80_25C_duty_in_pct_45.0": "duty_tt45_sample1.txt"})
    (tmp_path / "spec" / "duty" / "tt_1v80_25C_duty_in_pct_45.0_speed_2").mkdir()
    with pytest.raises(ct.TableError, match="folder name"):
        ct.duty_runs(run)
