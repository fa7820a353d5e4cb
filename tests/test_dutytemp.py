"""Bench dutytemp's path (benches/lane.py dutytemp_bench(), header_at_temp()), its
clock-path and model stages stubbed: the header at each temperature, the mission
mode at each, the check at the code held there, the worst of both temperatures, and
the one line it exits with when training did not end in train_done."""
import os

import pytest

import clockpath
import lane
import model
import spicerun

HEADER = """* tt_1v80_25C
.include /kit/parameters_fet_tt.spice
.option seed=1
.temp 25
.param vdd=1.8
"""


def test_header_at_temp_changes_the_temperature_alone(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text(HEADER)
    out = lane.header_at_temp(str(h), 85.0, str(tmp_path / "h85.spice"))
    text = open(out).read()
    assert ".temp 85\n" in text and ".temp 25" not in text
    # everything else as it was, in order
    assert text.splitlines()[1:] == HEADER.replace(".temp 25", ".temp 85").splitlines()


@pytest.mark.parametrize("text", [HEADER.replace(".temp 25\n", ""),
                                  HEADER + ".temp 27\n"])
def test_header_at_temp_refuses_no_or_two_temp_lines(tmp_path, text):
    h = tmp_path / "header.spice"
    h.write_text(text)
    with pytest.raises(ValueError, match="'.temp' lines"):
        lane.header_at_temp(str(h), 0.0, str(tmp_path / "h0.spice"))


class Args:
    pass


def stub(monkeypatch, tmp_path, worst_by_temp, code_by_temp=None, train_done=1):
    """worst_by_temp: {temp: the check's worst duty}; returns the record of calls."""
    calls = {"duty_params": [], "track": [], "check": []}
    code_by_temp = code_by_temp or {0.0: 11, 85.0: 18}
    (tmp_path / "header.spice").write_text(HEADER)

    def temp_of(header):
        for ln in open(header):
            if ln.startswith(".temp"):
                return float(ln.split()[1])
        raise AssertionError("no .temp")

    def duty_params(header, netlist, vdd, workdir, duty_in_pct=50.0):
        calls["duty_params"].append((temp_of(header), duty_in_pct))
        os.makedirs(workdir, exist_ok=True)
        return {"vdd_v": vdd, "temp_tag": temp_of(header)}

    def track_duty(exe, params_a, params_b, workdir, corner, duty_in_pct=50.0, cycles=0):
        tb = model.read_params(params_b)["temp_tag"]
        calls["track"].append((model.read_params(params_a)["temp_tag"], tb, cycles))
        return ({"dcc_code": code_by_temp[tb], "train_done": train_done,
                 "train_fail": 1 - train_done, "fail_cause": 0 if train_done else 1,
                 "track_steps": 3, "track_limit": 0}, [f"# tracked at {tb:g} C"])

    def check(header, netlist, vdd, duty_in_pct, code, workdir):
        t = temp_of(header)
        calls["check"].append((t, code))
        w = worst_by_temp[t]
        return {"worst_pct": w, "duty_pct": [50.0, w, 50.0, 50.0]}

    monkeypatch.setattr(model, "duty_params", duty_params)
    monkeypatch.setattr(model, "build", lambda clock_path_only=False: "exe")
    monkeypatch.setattr(model, "track_duty", track_duty, raising=False)
    monkeypatch.setattr(clockpath, "check", check)
    run = lane.Run("tt_1v80_25C", 1.8, str(tmp_path / "header.spice"), "cells.spice",
                   str(tmp_path), True)
    return calls, run


@pytest.mark.parametrize("worst, want", [({0.0: 50.9, 85.0: 48.6}, 48.6),
                                         ({0.0: 48.6, 85.0: 50.9}, 48.6),
                                         ({0.0: 51.7, 85.0: 49.0}, 51.7)])
def test_dutytemp_trains_once_tracks_at_each_temperature_and_takes_the_worst(
        monkeypatch, tmp_path, capsys, worst, want):
    calls, run = stub(monkeypatch, tmp_path, worst)
    lane.dutytemp_bench(run, Args())
    # trained at the corner's 25 C, then the block simulations at 0 C and 85 C
    assert calls["duty_params"] == [(25.0, 50.0), (0.0, 50.0), (85.0, 50.0)]
    # each mission-mode run starts from the 25 C training, 20 000 word clocks
    assert calls["track"] == [(25.0, 0.0, 20000), (25.0, 85.0, 20000)]
    # the check at each temperature at the code held there
    assert calls["check"] == [(0.0, 11), (85.0, 18)]
    out = capsys.readouterr().out
    assert spicerun.figures(out)["corrected_pct"] == pytest.approx(want)
    assert "# 0 C: code held 11" in out and "# 85 C: code held 18" in out


def test_dutytemp_exits_with_the_cause_when_training_failed(monkeypatch, tmp_path, capsys):
    calls, run = stub(monkeypatch, tmp_path, {0.0: 50.0, 85.0: 50.0}, train_done=0)
    with pytest.raises(SystemExit) as e:
        lane.dutytemp_bench(run, Args())
    assert "fail cause 1" in str(e.value) and "\n" not in str(e.value)
    assert calls["check"] == []
    assert "corrected_pct" not in capsys.readouterr().out


def test_dutytemp_bench_entry_and_make_target():
    import tomllib
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "signoff", "lane.toml"), "rb") as f:
        cfg = tomllib.load(f)
    b = {x["name"]: x for x in cfg["bench"]}
    assert b["dutytemp"]["command"] == "python3 benches/lane.py dutytemp"
    assert b["dutytemp"]["cell"] == b["duty"]["cell"]
    mk = open(os.path.join(root, "Makefile")).read()
    assert "benches/lane.py dutytemp --corner $(CORNER)" in mk
