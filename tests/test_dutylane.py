"""Bench dutylane's plumbing: the lane deck with an injected duty on the 1 GHz
phases, the duty it reads (and refuses), and the order in which the model stage,
the lane deck and the model's play get the duty and the codes (with ngspice and
the model stubbed); serpath_tb is not among its runs (tests/test_serpath.py)."""
import os
import re
import subprocess
import sys
import tomllib

import pytest

import lane
import model
import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LANE_PY = os.path.join(ROOT, "benches", "lane.py")


def sources(text):
    """{name: (t_delay, t_rise, t_fall, pw, period)} of the deck's pulse sources."""
    out = {}
    for m in re.finditer(r"^V(\S+) \S+ 0 pulse\(([^)]*)\)", text, re.M):
        f = [float(x) for x in m.group(2).split()]
        out[m.group(1)] = tuple(f[2:7])
    return out


def high_time(src):
    """High time at the 50 % crossings of a 0..v pulse: pw + (tr + tf) / 2."""
    _, tr, tf, pw, _ = src
    return pw + (tr + tf) / 2


def lane_deck(duty, dcc=7, post=3):
    _, syms = lane.sent_symbols(64)
    return lane.deck("header.spice", "cells.spice", 1.71, 20e-9, syms, post=post, dcc=dcc,
                     duty_pct=duty)


PH = ("ck1g_0", "ck1g_90", "ck1g_180", "ck1g_270")
SLOW = ("ck250_0", "ck250_90", "ck250_180", "ck250_270", "ld", "clkw")


@pytest.mark.parametrize("duty", [45.0, 55.0])
def test_deck_1ghz_phases_at_the_injected_duty(duty):
    got, nom = sources(lane_deck(duty)), sources(lane_deck(50.0))
    for p in PH:
        assert high_time(got[p]) == pytest.approx(duty / 100 * 1e-9, abs=1e-15)
        assert got[p][4] == pytest.approx(1e-9)
        # the rising edges stay where they are at 50 %: only the falling edge moves
        assert got[p][0] == pytest.approx(nom[p][0])
    # the 250 MHz phases, ld and the word clock are not touched
    for p in SLOW:
        assert got[p] == nom[p]
    assert high_time(nom["ck250_0"]) == pytest.approx(2e-9)


def test_deck_45_and_55_differ_by_100_ps_and_50_is_unchanged():
    lo, hi = sources(lane_deck(45.0)), sources(lane_deck(55.0))
    for p in PH:
        assert high_time(hi[p]) - high_time(lo[p]) == pytest.approx(100e-12, abs=1e-15)
    _, syms = lane.sent_symbols(64)
    plain = lane.deck("header.spice", "cells.spice", 1.71, 20e-9, syms, post=3, dcc=7)
    assert plain == lane_deck(50.0)
    assert "injected duty" not in plain and "high 55 %" in lane_deck(55.0)


def test_deck_codes_with_the_injected_duty():
    text = lane_deck(55.0, dcc=7, post=3)
    trims = dict(re.findall(r"^Vtrim(\d) trim\d_s 0 (\S+)$", text, re.M))
    assert [float(trims[str(i)]) > 0 for i in range(5)] == [True, True, True, False, False]
    taps = re.findall(r"^Vt(\d+) t\d+_s 0 (\S+)$", text, re.M)
    assert sum(float(v) > 0 for _, v in taps) == 3


@pytest.mark.parametrize("duty", [0.0, 5.0, 95.0, 100.0, -45.0])
def test_deck_refuses_a_duty_its_edges_cannot_make(duty):
    with pytest.raises(ValueError):
        lane_deck(duty)


def run_lane(args, env_extra, tmp_path, drop=("SIGNOFF_DUTY_IN_PCT",)):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra)
    for k in drop:
        env.pop(k, None)
    return subprocess.run([sys.executable, LANE_PY, "dutylane", *args], capture_output=True,
                          text=True, timeout=60, env=env, cwd=str(tmp_path))


def test_dutylane_refuses_a_missing_duty_under_signoff(tmp_path):
    work = tmp_path / "run"
    work.mkdir()
    p = run_lane([], {"SIGNOFF_DIR": str(work)}, tmp_path)
    assert p.returncode != 0
    assert "SIGNOFF_DUTY_IN_PCT" in p.stderr
    assert "prbs_errors" not in p.stdout
    assert list(work.iterdir()) == []      # refused before anything was written or run


@pytest.mark.parametrize("raw, word", [("", "SIGNOFF_DUTY_IN_PCT"), ("abc", "not a number"),
                                       ("120", "outside"), ("3", "outside")])
def test_dutylane_refuses_a_garbled_duty_under_signoff(tmp_path, raw, word):
    p = run_lane([], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_DUTY_IN_PCT": raw}, tmp_path,
                 drop=())
    assert p.returncode != 0 and word in p.stderr


def test_dutylane_refuses_duty_option_under_signoff(tmp_path):
    p = run_lane(["--duty", "45"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_DUTY_IN_PCT": "55"},
                 tmp_path, drop=())
    assert p.returncode != 0 and "--duty" in p.stderr


def test_dutylane_outside_signoff_needs_duty(tmp_path):
    p = run_lane(["--corner", "ss_1v71_85C", "--dir", str(tmp_path)], {}, tmp_path)
    assert p.returncode != 0 and "--duty" in p.stderr


@pytest.mark.parametrize("opt", [["--standin"], ["--dcc", "7"], ["--channel", "12db"],
                                 ["--remeasure"]])
def test_dutylane_refuses_lane_only_options(tmp_path, opt):
    p = run_lane(["--duty", "55", "--corner", "tt_1v80_25C", "--dir", str(tmp_path), *opt],
                 {}, tmp_path)
    assert p.returncode != 0 and "dutylane" in p.stderr


# ---- the order of the stages, with ngspice and the model stubbed --------------
class Args:
    timeout = 100
    standin = False
    frontend_standin = False


def stub_stages(monkeypatch, tmp_path, train_done=1):
    calls = {}

    def all_params(header, netlist, vdd, workdir, duty_in_pct=50.0, run_clockpath=True):
        calls["all_params"] = duty_in_pct
        calls["header"] = header
        return {"resp_nominal_file": "resp"}

    def train_nominal(exe, params_path, workdir, corner, duty_in_pct=50.0):
        calls["train_nominal"] = duty_in_pct
        return ({"train_cycles": 900, "dcc_code": 7, "post_code": 11, "margin_mv": 30,
                 "train_done": train_done, "train_fail": 0, "fail_cause": 0}, ["# trained"])

    def play_symbols(exe, params_path, workdir, levels, first_symbol, nsym, post, dcc=16,
                     channel="nominal", duty_in_pct=50.0, max_delay=64):
        calls["play"] = (duty_in_pct, dcc, post, channel)
        return {"eye_height_mv": 90.0}

    def spice(text, workdir, name="deck.sp", timeout_s=0, allow=(), progress_s=None):
        calls.setdefault("runs", []).append(name)
        calls["lane_deck"] = text
        open(os.path.join(workdir, "wave.txt"), "w").write("stub\n")
        log = spicerun.Log("")
        log.cpu_s = 512.0
        return log

    def measure(wave, vdd, symbols, standin=False, frontend=False):
        calls["measure"] = wave
        return {"delay": 40, "bits": 256, "eye_height": 0.1, "setup_margin_ps": 90.0,
                "hold_margin_ps": 70.0, "mux_setup_ps": 300.0, "post_hold_ps": 150.0}

    monkeypatch.setattr(model, "all_params", all_params)
    monkeypatch.setattr(model, "write_params", lambda p, path, first=None: None)
    monkeypatch.setattr(model, "build", lambda: "exe")
    monkeypatch.setattr(model, "train_nominal", train_nominal)
    monkeypatch.setattr(model, "play_symbols", play_symbols)
    def pd_eye_sv(exe, params_path, workdir, post, dcc=16, channel="nominal",
                  duty_in_pct=50.0):
        calls["pd_eye_sv"] = (dcc, post, channel, duty_in_pct)
        return 0.08

    monkeypatch.setattr(model, "pd_eye_sv", pd_eye_sv)
    monkeypatch.setattr(spicerun, "run", spice)
    monkeypatch.setattr(lane, "measure", measure)
    # lane_lines is bench lane's; here only that dutylane passes it the codes
    monkeypatch.setattr(lane, "lane_lines", lambda r, a, corner, dcc, post: [
        f"setup_margin_ps = {r['setup_margin_ps']:.1f}", f"hold_margin_ps = {r['hold_margin_ps']:.1f}",
        f"model_error_pct = {r['model_error_pct']:.2f}", f"# codes {dcc} {post}",
        r["cpu_line"]])
    # signoff's header for a row at duty_in_pct: its '.param duty_in_pct' line
    header = tmp_path / "header.spice"
    header.write_text("* ss_1v71_85C duty_in_pct=55.0\n.temp 85\n.param vdd=1.71\n"
                      ".param duty_in_pct=55.0\n")
    run = lane.Run("ss_1v71_85C", 1.71, str(header), "cells.spice", str(tmp_path), True)
    return calls, run


def test_dutylane_stages_get_the_duty_and_the_codes(monkeypatch, tmp_path, capsys):
    calls, run = stub_stages(monkeypatch, tmp_path)
    lane.dutylane_bench(run, Args(), 55.0)
    assert calls["all_params"] == 55.0 and calls["train_nominal"] == 55.0
    assert calls["play"] == (55.0, 7, 11, "nominal")
    # the worst-case eye: the model's own single-symbol run at the same codes and duty
    assert calls["pd_eye_sv"] == (7, 11, "nominal", 55.0)
    assert calls["runs"] == ["lane.sp"]              # one ngspice run: no serpath_tb
    # the block simulations and the lane deck both on signoff's header as it is
    assert calls["header"] == run.header
    assert not (tmp_path / "header_blocks.spice").exists()
    assert f".include {run.header}\n" in calls["lane_deck"]
    src = sources(calls["lane_deck"])
    for p in PH:
        assert high_time(src[p]) == pytest.approx(0.55e-9, abs=1e-15)
    trims = dict(re.findall(r"^Vtrim(\d) trim\d_s 0 (\S+)$", calls["lane_deck"], re.M))
    assert [float(trims[str(i)]) > 0 for i in range(5)] == [True, True, True, False, False]
    out = capsys.readouterr().out
    figs = spicerun.figures(out)
    assert figs["dcc_code"] == 7 and figs["post_code"] == 11 and figs["duty_in_pct"] == 55
    # the lane deck's cost, 512 CPU s over the compared bits
    assert "# cpu 512 s for 256 compared bits: 2.00 s a bit" in out.splitlines()
    # the retimers' margins are the lane's own; no serpath_tb figure is printed
    assert figs["setup_margin_ps"] == pytest.approx(90.0)
    assert figs["hold_margin_ps"] == pytest.approx(70.0)
    assert not [k for k in figs if "serpath" in k or "headroom" in k]
    assert not (tmp_path / "serpath").exists()
    assert figs["model_error_pct"] == pytest.approx(10.0)
    assert (tmp_path / "figures.txt").exists()


def test_dutylane_fails_when_ngspice_writes_no_wave(monkeypatch, tmp_path):
    calls, run = stub_stages(monkeypatch, tmp_path)

    def spice(text, workdir, name="deck.sp", **kw):
        log = spicerun.Log("")
        log.cpu_s = 512.0
        return log
    monkeypatch.setattr(spicerun, "run", spice)
    with pytest.raises(SystemExit) as e:
        lane.dutylane_bench(run, Args(), 45.0)
    assert "wave" in str(e.value)


# ---- configuration and make target ------------------------------------------
def test_dutylane_bench_entry_has_bench_lanes_cells():
    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as f:
        cfg = tomllib.load(f)
    b = {x["name"]: x for x in cfg["bench"]}
    assert b["dutylane"]["command"] == "python3 benches/lane.py dutylane"
    assert b["dutylane"]["cell"] == b["lane"]["cell"]
    assert b["dutylane"]["minutes"] >= b["lane"]["minutes"]


def test_make_dutylane_passes_corner_and_duty():
    p = subprocess.run(["make", "-n", "dutylane", "CORNER=ff_1v89_0C", "DUTY=45", "EXTRACTED="],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    cmd = [l for l in p.stdout.splitlines() if "lane.py dutylane" in l]
    assert cmd and "--corner ff_1v89_0C" in cmd[0] and "--duty 45" in cmd[0]
    q = subprocess.run(["make", "dutylane", "DUTY=50", "EXTRACTED="], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert q.returncode != 0 and "45 or 55" in q.stderr


def test_dutylane_exits_with_the_cause_when_training_ends_in_train_fail(monkeypatch, tmp_path,
                                                                        capsys):
    calls, run = stub_stages(monkeypatch, tmp_path, train_done=0)

    def failed(exe, params_path, workdir, corner, duty_in_pct=50.0):
        return ({"train_cycles": 1200, "dcc_code": 31, "post_code": 0, "margin_mv": 0,
                 "train_done": 0, "train_fail": 1, "fail_cause": 1}, ["# trained"])
    monkeypatch.setattr(model, "train_nominal", failed)
    with pytest.raises(SystemExit) as e:
        lane.dutylane_bench(run, Args(), 45.0)
    msg = str(e.value)
    assert "fail cause 1" in msg and "45 % injected" in msg and "\n" not in msg
    assert "runs" not in calls                      # no lane deck at the codes left
    assert "prbs_errors" not in capsys.readouterr().out
