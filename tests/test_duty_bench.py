"""Bench duty's path (benches/lane.py duty_bench(), model.duty_params(),
model.train_duty()): the model's duty-loop run read with known answers; a run
that ends before the duty loop has ended fails and gives no code; the bench runs
the clock path and the duty-loop build only (no output-stage or channel block
simulation), checks at the code found and prints the figures, with ngspice, the
build and the model stubbed."""
import os
import shutil

import pytest

import clockpath
import lane
import model
import spicerun

PARAMS = os.path.join(model.MODEL_DIR, "params_tt.txt")


def duty_run(**over):
    r = {"duty_done": 1, "train_done": 0, "train_fail": 0, "fail_cause": 0, "dcc_code": 21,
         "train_cycles": 386, "train_cycles_reg": 392, "train_timed_out": 0, "cpu_s": 0.3,
         "trace": "trace.txt"}
    r.update(over)
    return {k: v for k, v in r.items() if v is not None}


# ---- the model's duty-loop run, read --------------------------------------------
def test_duty_loop_done_known_answer():
    f = model.duty_loop_figures(duty_run(), "w")
    assert f == {"dcc_code": 21, "duty_loop_done": 1, "train_fail": 0, "fail_cause": 0,
                 "duty_cycles": 386}


@pytest.mark.parametrize("cause", [1, 3])
def test_duty_loop_that_failed_gives_its_code_and_not_done(cause):
    # the logic ended the duty loop itself (end of range, or its time-out): done 0
    f = model.duty_loop_figures(duty_run(duty_done=0, train_fail=1, fail_cause=cause,
                                         dcc_code=31), "w")
    assert f["duty_loop_done"] == 0 and f["dcc_code"] == 31 and f["fail_cause"] == cause


@pytest.mark.parametrize("over", [
    {"duty_done": 0},                                   # ended with the loop still running
    {"duty_done": 0, "train_timed_out": 1},             # the harness's limit reached
    {"duty_done": 1, "train_timed_out": 1},
    {"duty_done": 0, "train_fail": 1, "fail_cause": 2},  # a post failure before the loop ended
    {"duty_done": None}, {"dcc_code": None}, {"train_fail": None}])
def test_duty_loop_not_ended_or_garbled_fails(over):
    with pytest.raises(model.ModelError):
        model.duty_loop_figures(duty_run(**over), "w")


# ---- the duty-loop build end to end (Verilator) ---------------------------------
def clock_only_params(tmp_path):
    """model/params_tt.txt cut to what the duty-loop build reads: vdd_v and the clock
    path's entries (no output stage, no channel response)."""
    p = model.read_params(PARAMS)
    keep = {k: v for k, v in p.items()
            if k == "vdd_v" or k.startswith(("dcc_shift_pct", "dutydet_", "clockpath_"))}
    path = str(tmp_path / "clock_only.txt")
    model.write_params(keep, path)
    return path


@pytest.fixture(scope="module")
def exes():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH: the model cannot be built")
    return (model.build(), model.build(clock_path_only=True))


@pytest.mark.parametrize("duty", [45.0, 55.0])
def test_duty_loop_build_finds_the_code_of_the_whole_training(exes, tmp_path, duty):
    full, clock = exes
    t = model.run(full, PARAMS, "train", str(tmp_path / "train"), duty_in_pct=duty)
    figs, lines = model.train_duty(clock, clock_only_params(tmp_path), str(tmp_path / "duty"),
                                   "tt_1v80_25C", duty)
    assert figs["duty_loop_done"] == 1 and figs["dcc_code"] == int(t["dcc_code"])
    # the duty loop walked the same codes, word clock for word clock, up to its end
    rows = model.read_trace(str(tmp_path / "duty" / "trace.txt"))
    assert rows == model.read_trace(t["trace"])[:len(rows)]
    assert rows[-1][2] == 0 and figs["duty_cycles"] < int(t["train_cycles"])
    assert any("the run ends when the duty loop has ended" in l for l in lines)


def test_duty_loop_run_cut_short_fails(exes, tmp_path):
    _, clock = exes
    r = model.run(clock, clock_only_params(tmp_path), "duty", str(tmp_path / "short"),
                  duty_in_pct=45.0, max_cycles=100)
    assert r["duty_done"] == 0 and r["train_timed_out"] == 1
    with pytest.raises(model.ModelError, match="still running"):
        model.duty_loop_figures(r, str(tmp_path / "short"))


def test_duty_loop_build_runs_mode_duty_only(exes, tmp_path):
    _, clock = exes
    with pytest.raises(model.ModelError, match="failed"):
        model.run(clock, clock_only_params(tmp_path), "train", str(tmp_path / "t"))


def test_whole_model_needs_the_output_stage_params(exes, tmp_path):
    # the clock path's entries alone do not run the whole model: only its
    # duty-loop build does without the output stage and the channel
    full, _ = exes
    with pytest.raises(model.ModelError, match="failed"):
        model.run(full, clock_only_params(tmp_path), "duty", str(tmp_path / "f"))


def test_duty_loop_build_stops_on_a_missing_clock_param(exes, tmp_path):
    _, clock = exes
    path = clock_only_params(tmp_path)
    text = "".join(l for l in open(path) if not l.startswith("dutydet_tau_s "))
    bad = tmp_path / "missing.txt"
    bad.write_text(text)
    with pytest.raises(model.ModelError, match="failed"):
        model.run(clock, str(bad), "duty", str(tmp_path / "m"))


# ---- the bench, its stages stubbed -----------------------------------------------
class Args:
    duty = 45.0


def stub_stages(monkeypatch, tmp_path, train_duty=None, check=None, checked=None, shift=None):
    """The bench's stages stubbed: the clock path's shift table (shift(c), default
    0.25 % a code from code 16), the duty loop's code 21, the check's result
    (check, a stand-in for clockpath.check(); or checked, its result; default the
    four phases of 49.53 / 49.53 / 49.51 / 49.508 % with slot figures)."""
    calls = {}
    shift = shift or (lambda c: 0.25 * (c - 16))

    def no_whole_model(*a, **k):
        raise AssertionError("bench duty ran the output stage's or channel's simulations")

    def duty_params(header, netlist, vdd, workdir, duty_in_pct=50.0):
        calls["duty_params"] = duty_in_pct
        os.makedirs(workdir, exist_ok=True)
        return {"vdd_v": vdd, **{f"dcc_shift_pct_{c}": shift(c) for c in range(32)},
                "dutydet_offset_pct": 0.19, "dutydet_tau_s": 28.8e-9, "dutydet_polarity": 1,
                "_det": {"det_rc_ns": 22.2, "det_tau_ratio": 1.30, "det_fit_rms_mv": 0.031,
                         "det_fit_rms_rel": 0.0009}}

    def build(with_rtl=True, clock_path_only=False):
        calls["build"] = clock_path_only
        return "exe"

    def default_train_duty(exe, params_path, workdir, corner, duty_in_pct=50.0):
        calls["train_duty"] = duty_in_pct
        return ({"dcc_code": 21, "duty_loop_done": 1, "train_fail": 0, "fail_cause": 0,
                 "duty_cycles": 386}, ["# duty loop on the model"])

    def default_check(header, netlist, vdd, duty_in_pct, code, workdir):
        calls["check"] = (duty_in_pct, code)
        return (dict({"pulse_lines": False}, **checked) if checked else
                {"worst_pct": 49.508, "duty_pct": [49.53, 49.53, 49.51, 49.508],
                 "pulse_lines": True, "slot_widths_ps": [255.1, 246.3, 254.0, 244.6],
                 "slot_skew_ps": 10.5, "overlaps_ps": [43.7, 19.6, 33.0, 27.6]})

    for name in ("all_params", "characterise", "train_nominal", "add_channel", "shape_params"):
        monkeypatch.setattr(model, name, no_whole_model)
    monkeypatch.setattr(model, "duty_params", duty_params)
    monkeypatch.setattr(model, "build", build)
    monkeypatch.setattr(model, "train_duty", train_duty or default_train_duty)
    monkeypatch.setattr(clockpath, "check", check or default_check)
    run = lane.Run("tt_1v80_25C", 1.8, "header.spice", "cells.spice", str(tmp_path), False)
    return calls, run


def test_duty_bench_runs_the_clock_path_and_the_duty_loop_only(monkeypatch, tmp_path, capsys):
    calls, run = stub_stages(monkeypatch, tmp_path)
    lane.duty_bench(run, Args())
    assert calls["duty_params"] == 45.0 and calls["train_duty"] == 45.0
    assert calls["build"] is True                 # the duty-loop build
    assert calls["check"] == (45.0, 21)           # the check at the code found
    out = capsys.readouterr().out
    figs = spicerun.figures(out)
    assert figs["corrected_pct"] == pytest.approx(49.508)
    assert figs["dcc_code"] == 21 and figs["duty_in_pct"] == 45 and figs["duty_loop_done"] == 1
    # the model's shift table at code 21 (+1.25 %) on the injected 45 %
    assert figs["model_corrected_pct"] == pytest.approx(46.25)
    assert "no output-stage or channel simulation, no post search" in out
    assert (tmp_path / "figures.txt").exists()


def test_duty_bench_fails_when_the_duty_loop_did_not_end(monkeypatch, tmp_path, capsys):
    def cut_short(exe, params_path, workdir, corner, duty_in_pct=50.0):
        raise model.ModelError("duty loop: the model run ended after 100 word clocks with "
                               "the duty loop still running")
    calls, run = stub_stages(monkeypatch, tmp_path, train_duty=cut_short)
    with pytest.raises(SystemExit) as e:
        lane.duty_bench(run, Args())
    assert "still running" in str(e.value)
    assert "check" not in calls
    assert "dcc_code" not in capsys.readouterr().out
    assert not (tmp_path / "figures.txt").exists()


def test_duty_bench_prints_the_check_runs_slot_figures(monkeypatch, tmp_path, capsys):
    calls, run = stub_stages(monkeypatch, tmp_path)
    lane.duty_bench(run, Args())
    out = capsys.readouterr().out
    figs = spicerun.figures(out)
    # the check's own slot skew, and the smallest of its four overlaps
    assert figs["slot_skew_ps"] == pytest.approx(10.5)
    assert figs["pulse_overlap_ps"] == pytest.approx(19.6)
    assert "255.10 / 246.30 / 254.00 / 244.60" in out
    # the detector's figures of this run, as comment lines
    assert "offset +0.190 % of duty, time constant 28.8 ns" in out and "ratio 1.30" in out


def test_duty_bench_picks_the_smallest_overlap_in_either_order(monkeypatch, tmp_path, capsys):
    for ov, want in (([12.0, 30.0, 25.0, 40.0], 12.0), ([40.0, 25.0, 30.0, 11.0], 11.0)):
        def chk(header, netlist, vdd, duty_in_pct, code, workdir, ov=ov):
            return {"worst_pct": 50.1, "duty_pct": [50.1] * 4, "pulse_lines": True,
                    "slot_widths_ps": [250.0] * 4, "slot_skew_ps": 0.0, "overlaps_ps": ov}
        calls, run = stub_stages(monkeypatch, tmp_path, check=chk)
        lane.duty_bench(run, Args())
        assert spicerun.figures(capsys.readouterr().out)["pulse_overlap_ps"] == want


def test_duty_bench_gives_no_slot_figures_without_the_drawn_pulse_lines(monkeypatch, tmp_path,
                                                                        capsys):
    def chk(header, netlist, vdd, duty_in_pct, code, workdir):
        return {"worst_pct": 50.1, "duty_pct": [50.1] * 4, "pulse_lines": False}
    calls, run = stub_stages(monkeypatch, tmp_path, check=chk)
    lane.duty_bench(run, Args())
    out = capsys.readouterr().out
    figs = spicerun.figures(out)
    assert "slot_skew_ps" not in figs and "pulse_overlap_ps" not in figs
    assert "no slot or overlap figures" in out


def test_duty_bench_exits_with_the_cause_when_the_duty_loop_failed(monkeypatch, tmp_path, capsys):
    def failed(exe, params_path, workdir, corner, duty_in_pct=50.0):
        return ({"dcc_code": 31, "duty_loop_done": 0, "train_fail": 1, "fail_cause": 1,
                 "duty_cycles": 1500}, ["# duty loop on the model"])
    calls, run = stub_stages(monkeypatch, tmp_path, train_duty=failed)
    with pytest.raises(SystemExit) as e:
        lane.duty_bench(run, Args())
    msg = str(e.value)
    assert "fail cause 1" in msg and "duty loop found no flip" in msg and "DCC 31" in msg
    assert "\n" not in msg                                  # one line
    assert "check" not in calls                              # no transistor check at that code
    assert "corrected_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("duties, worst, shift_21", [
    ([50.42, 50.61, 49.47, 50.2], 50.61, -1.2),     # the check above 50 %, the model below
    ([50.3, 49.9, 49.35, 50.5], 49.35, +9.6),       # the check below 50 %, the model above
])
def test_duty_bench_prints_the_check_s_worst_not_the_model_s(monkeypatch, tmp_path, capsys,
                                                              duties, worst, shift_21):
    # corrected_pct is the transistor check's worst phase (clockpath.check()'s
    # worst_pct), never the model's prediction from its shift table nor phase k0;
    # the figures are read by name, so lines added beside them change nothing
    calls, run = stub_stages(monkeypatch, tmp_path,
                             checked={"worst_pct": worst, "duty_pct": duties},
                             shift=lambda c: shift_21 if c == 21 else 0.0)
    lane.duty_bench(run, Args())
    figs = spicerun.figures(capsys.readouterr().out)
    pred = 45.0 + shift_21
    assert figs["corrected_pct"] == pytest.approx(worst, abs=5e-4)
    assert figs["model_corrected_pct"] == pytest.approx(pred, abs=5e-4)
    assert abs(pred - worst) > 0.5 and abs(duties[0] - worst) > 0.1
    assert spicerun.figures((tmp_path / "figures.txt").read_text())["corrected_pct"] == \
        pytest.approx(worst, abs=5e-4)
    assert calls["check"] == (45.0, 21)


# ---- the header of the block simulations under signoff ---------------------------------
SIGNOFF_HEADER = ("* tt_1v80_25C duty_in_pct={d}\n.param MC_MM_SWITCH=0\n"
                  ".include /kit/models_fet.spice\n.temp 25\n.param vdd=1.8\n")


def signoff_run(tmp_path, duty):
    """A run as signoff makes it for a row at duty_in_pct = duty: the header holds
    the run's corner and duty on its first line and a '.param duty_in_pct' line."""
    work = tmp_path / f"run{duty:g}"
    work.mkdir()
    h = work / "header.spice"
    h.write_text(SIGNOFF_HEADER.format(d=f"{duty:.1f}") + f".param duty_in_pct={duty:.1f}\n")
    c = work / "cells.spice"
    c.write_text("* the cells of bench duty\nX1 a b c ckbuf\n")
    return lane.Run("tt_1v80_25C", 1.8, str(h), str(c), str(work), True)


def test_duty_bench_simulates_on_signoffs_header_as_it_is(monkeypatch, tmp_path):
    # the clock path's block simulations and the check deck include $SIGNOFF_HEADER
    # itself, its '.param duty_in_pct' line and all
    seen = {}
    calls, _ = stub_stages(monkeypatch, tmp_path)

    def duty_params(header, netlist, vdd, workdir, duty_in_pct=50.0):
        seen["params"] = header
        os.makedirs(workdir, exist_ok=True)
        return {"vdd_v": vdd, **{f"dcc_shift_pct_{c}": 0.25 * (c - 16) for c in range(32)},
                "dutydet_offset_pct": 0.19, "dutydet_tau_s": 28.8e-9, "dutydet_polarity": 1}

    def check(header, netlist, vdd, duty_in_pct, code, workdir):
        seen["check"] = header
        return {"worst_pct": 49.5, "duty_pct": [49.5] * 4, "pulse_lines": False}
    monkeypatch.setattr(model, "duty_params", duty_params)
    monkeypatch.setattr(clockpath, "check", check)
    monkeypatch.setenv("SIGNOFF_DUTY_IN_PCT", "45")
    run = signoff_run(tmp_path, 45.0)
    lane.duty_bench(run, Args())
    assert seen["params"] == seen["check"] == run.header
    assert not os.path.exists(os.path.join(run.work, "header_blocks.spice"))


def test_a_mode_handed_an_at_parameter_it_does_not_apply_names_it():
    import lane
    assert lane.unapplied_at_params("duty", {"SIGNOFF_DUTY_IN_PCT": "50"}) == []
    assert lane.unapplied_at_params("duty", {"SIGNOFF_DUTY_IN_PCT": "50",
                                             "SIGNOFF_QUAD_ERR_PS": "-5"}) == ["QUAD_ERR_PS"]
    assert lane.unapplied_at_params("lane", {"SIGNOFF_DUTY_IN_PCT": "45"}) == ["DUTY_IN_PCT"]
    assert lane.unapplied_at_params("lane", {"SIGNOFF_TEMP": "85"}) == []


def test_bench_duty_exits_with_one_line_on_quad_err(tmp_path):
    import subprocess
    import sys
    env = dict(os.environ, SIGNOFF_DUTY_IN_PCT="50", SIGNOFF_QUAD_ERR_PS="5",
               SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "lane.py"), "duty"],
                       env=env, capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert len(lines) == 1 and "quad_err_ps" in lines[0] and "SIGNOFF_QUAD_ERR_PS=5" in lines[0]
