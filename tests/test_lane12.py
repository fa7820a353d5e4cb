"""Bench lane12 and bench model's training on the 12 dB channel (benches/lane.py
modes lane12 and model): the mode's arguments, the channel netlist reaching the
lane deck and the model (and a missing or garbled one failing), the verdict of
the 12 dB training (train_12db_done) and what fails instead of a 0, with ngspice
and the model stubbed; one stand-in lane run on the 12 dB channel against the
nominal one; the bench entry and the make target."""
import os
import re
import subprocess
import sys
import tomllib

import pytest

import config
import lane
import model
import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LANE_PY = os.path.join(ROOT, "benches", "lane.py")
NOMINAL_SP = os.path.join(ROOT, "benches", "channel", "channel.sp")


def train_figs(done=1, fail=0, cause=0, dcc=13, post=15, margin=8, cycles=629, timed_out=0):
    return {"train_done": done, "train_fail": fail, "fail_cause": cause, "dcc_code": dcc,
            "post_code": post, "margin_mv": margin, "train_cycles": cycles,
            "train_timed_out": timed_out, "trace": "trace.txt", "fe_trace": "fe_trace.txt"}


# ---- the verdict of a training on a named channel ------------------------------
def test_channel_train_figures_known_answers():
    f = model.channel_train_figures(train_figs(), "12db", "w")
    assert f == {"train_done": 1, "train_fail": 0, "fail_cause": 0, "dcc_code": 13,
                 "post_code": 15, "margin_mv": 8, "train_cycles": 629}
    assert lane.train_12db_figures(f) == {
        "train_12db_done": 1, "dcc_code_12db": 13, "post_code_12db": 15, "fail_cause_12db": 0,
        "margin_12db_mv": 8, "train_cycles_12db": 629}
    # no post code opens the eye, and the logic's own time-out: both a 0, with the cause
    for cause, cycles in ((2, 528), (3, 8000)):
        f = model.channel_train_figures(train_figs(done=0, fail=1, cause=cause, dcc=19,
                                                   cycles=cycles), "12db", "w")
        g = lane.train_12db_figures(f)
        assert g["train_12db_done"] == 0 and g["fail_cause_12db"] == cause
        assert g["dcc_code_12db"] == 19 and g["train_cycles_12db"] == cycles


@pytest.mark.parametrize("bad", ["missing", "both", "harness_limit", "no_end"])
def test_channel_train_figures_without_a_verdict_fail(bad):
    r = train_figs()
    if bad == "missing":
        del r["post_code"]
    elif bad == "both":
        r["train_fail"] = 1
    elif bad == "harness_limit":
        r.update(train_done=0, train_timed_out=1, cycles=8200)
    else:
        r.update(train_done=0)
    with pytest.raises(model.ModelError):
        model.channel_train_figures(r, "12db", "w")


# ---- the channel netlist ------------------------------------------------------
def generated_12db(tmp_path):
    path = str(tmp_path / "channel_12db.sp")
    model.family_channel_sp("12db", path)
    return path


def test_channel_check_passes_the_family_and_the_nominal(tmp_path):
    path = generated_12db(tmp_path)
    assert lane.channel_sp_checked(path, "12db") == path
    assert lane.channel_sp_checked(NOMINAL_SP, "nominal") == NOMINAL_SP


@pytest.mark.parametrize("how", ["missing", "empty", "truncated", "ports", "twice", "no_body",
                                 "renamed"])
def test_channel_check_fails_a_missing_or_garbled_netlist(tmp_path, how):
    path = generated_12db(tmp_path)
    text = open(path).read()
    if how == "missing":
        os.remove(path)
    elif how == "empty":
        text = ""
    elif how == "truncated":
        text = text[: len(text) - 40]           # the last .ends cut off
    elif how == "ports":
        text = text.replace(".subckt channel np nn fp fn vss", ".subckt channel np nn fp vss")
    elif how == "twice":
        text = text + "\n" + text
    elif how == "no_body":
        text = ".subckt channel np nn fp fn vss\n.ends channel\n"
    elif how == "renamed":
        text = text.replace(".subckt channel ", ".subckt chan ")
    if how != "missing":
        open(path, "w").write(text)
    with pytest.raises(ValueError, match="channel 12db"):
        lane.channel_sp_checked(path, "12db")


# ---- the benches under signoff, with ngspice and the model stubbed -------------
MEASURED = {"delay": 40, "bits": 256, "errors": 0, "eye_height": 0.040, "eye_width_ui": 0.3,
            "phase": 10e-12, "heights": [0.05, 0.04, 0.045], "widths": [0.3, 0.3, 0.3],
            "means": [-0.13, -0.04, 0.045, 0.13], "energy_pj_per_bit": 4.6,
            "energy_farend_pj_per_bit": 2.0, "dd_up": 0}


def stub(monkeypatch, tmp_path, train=None, nominal_post=13):
    """Stubs for the model's stages and ngspice; returns the record of their calls.
    train: {channel: train_channel()'s figures, or an exception to raise}."""
    train = train or {}
    calls = {"add_channel": [], "train_channel": [], "runs": []}
    work = tmp_path / "run"
    work.mkdir()
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for k in list(os.environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)
    for k, v in {"SIGNOFF_DIR": str(work), "SIGNOFF_NETLIST": str(netlist),
                 "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_VDD": "1.8",
                 "SIGNOFF_CORNER": "tt_1v80_25C"}.items():
        monkeypatch.setenv(k, v)
    monkeypatch.setattr(config, "bench_netlist", lambda src, wd: (src, "schematic"))

    def add_channel(p, name, channel_sp, workdir):
        # the netlist the model's step-response deck would read, as it is then
        calls["add_channel"].append((name, channel_sp, open(channel_sp).read()))
        p[f"resp_{name}_file"] = f"response_{name}.txt"

    def train_channel(exe, params_path, workdir, channel, duty_in_pct=50.0):
        calls["train_channel"].append(channel)
        got = train.get(channel, train_figs())
        if isinstance(got, Exception):
            raise got
        return dict(got)

    def train_nominal(exe, params_path, workdir, corner, duty_in_pct=50.0):
        calls["train_nominal"] = corner
        return ({"train_cycles": 723, "dcc_code": 13, "post_code": nominal_post,
                 "margin_mv": 36, "train_done": 1, "train_fail": 0, "fail_cause": 0},
                ["# trained on the nominal channel"])

    def train_closed(exe, params_path, p, workdir, duty_in_pct=50.0, sweep=True):
        calls["train_closed"] = True
        return {"closed_channel_flagged": 1}, ["# closed"]

    def play_symbols(exe, params_path, workdir, levels, first_symbol, nsym, post, dcc=16,
                     channel="nominal", duty_in_pct=50.0, max_delay=64):
        calls["play"] = (channel, dcc, post)
        return {"eye_height_mv": 30.0}

    def read_response(path):
        calls["read_response"] = path
        return [0.0], [0.0]

    def spice(text, workdir, name="deck.sp", timeout_s=0, allow=(), progress_s=None):
        calls["runs"].append(name)
        calls["lane_deck"] = text
        open(os.path.join(workdir, "wave.txt"), "w").write("stub\n")
        log = spicerun.Log("")
        log.cpu_s = 512.0
        return log

    monkeypatch.setattr(model, "all_params", lambda h, n, v, wd, duty_in_pct=50.0,
                        run_clockpath=True: {"resp_nominal_file": "response_nominal.txt",
                                             "resp_closed_file": "response_closed.txt"})
    monkeypatch.setattr(model, "add_channel", add_channel)
    monkeypatch.setattr(model, "write_params", lambda p, path, first=None: None)
    monkeypatch.setattr(model, "build", lambda: "exe")
    monkeypatch.setattr(model, "train_channel", train_channel)
    monkeypatch.setattr(model, "train_nominal", train_nominal)
    monkeypatch.setattr(model, "train_closed", train_closed)
    monkeypatch.setattr(model, "play_symbols", play_symbols)
    monkeypatch.setattr(model, "read_response", read_response)
    def pd_eye_sv(exe, params_path, workdir, post, dcc=16, channel="nominal", **kw):
        calls["pd_eye_sv"] = (channel, dcc, post)
        return 0.02

    monkeypatch.setattr(model, "pd_eye_sv", pd_eye_sv)
    monkeypatch.setattr(spicerun, "run", spice)
    monkeypatch.setattr(lane, "measure", lambda wave, vdd, symbols, standin=False,
                        frontend=False: dict(MEASURED))
    return calls, work


def run_main(monkeypatch, mode, *args):
    monkeypatch.setattr(sys, "argv", ["lane.py", mode, *args])
    lane.main()


def included(deck):
    return re.findall(r"^\.include (\S+)$", deck, re.M)


def test_lane12_under_signoff_runs_the_12db_channel_everywhere(monkeypatch, tmp_path, capsys):
    calls, work = stub(monkeypatch, tmp_path, train={"12db": train_figs(dcc=7, post=15)})
    run_main(monkeypatch, "lane12")
    sp = str(work / "channel_12db.sp")
    # the model's response, its training and its play are on the 12 dB channel ...
    assert [c[:2] for c in calls["add_channel"]] == [("12db", sp)]
    assert calls["train_channel"] == ["12db"] and "train_nominal" not in calls
    assert "train_closed" not in calls
    assert calls["play"] == ("12db", 7, 15)
    assert calls["pd_eye_sv"] == ("12db", 7, 15)     # the model's own single-symbol run
    # ... and so is the lane deck, at the codes found there
    deck = calls["lane_deck"]
    assert sp in included(deck) and NOMINAL_SP not in included(deck)
    assert calls["runs"] == ["lane.sp"]
    trims = dict(re.findall(r"^Vtrim(\d) trim\d_s 0 (\S+)$", deck, re.M))
    assert [float(trims[str(i)]) > 0 for i in range(5)] == [True, True, True, False, False]
    assert sum(float(v) > 0 for v in re.findall(r"^Vt\d+ t\d+_s 0 (\S+)$", deck, re.M)) == 15
    # the deck and the model read the same generated netlist, the family's 12db member
    assert open(sp).read() == calls["add_channel"][0][2]
    assert "12db" in open(sp).read()
    out = capsys.readouterr().out
    figs = spicerun.figures(out)
    assert figs["prbs_bits"] == 256 and figs["prbs_errors"] == 0
    assert figs["dcc_code"] == 7 and figs["post_code"] == 15 and figs["train_done"] == 1
    # |30 - 40| / 40
    assert figs["model_error_pct"] == pytest.approx(25.0)
    assert "train_12db_done" not in figs
    assert f"# channel 12db (benches/channel/channel_gen.py FAMILY, {sp})" in out


def test_lane_under_signoff_stays_on_the_nominal_channel(monkeypatch, tmp_path, capsys):
    calls, work = stub(monkeypatch, tmp_path, nominal_post=13)
    run_main(monkeypatch, "lane")
    assert calls["add_channel"] == [] and calls["train_channel"] == []
    assert NOMINAL_SP in included(calls["lane_deck"])
    assert calls["play"][0] == "nominal"
    assert not (work / "channel_12db.sp").exists()
    assert "# channel" not in capsys.readouterr().out


@pytest.mark.parametrize("how", ["garbled", "missing"])
def test_lane12_fails_on_a_garbled_or_missing_channel(monkeypatch, tmp_path, capsys, how):
    calls, work = stub(monkeypatch, tmp_path)

    def family_channel_sp(name, path):
        if how == "garbled":
            open(path, "w").write("* a channel cut short\n.subckt channel np nn fp fn vss\n"
                                  "R1 np fp 50\n")
        return 12.0
    monkeypatch.setattr(model, "family_channel_sp", family_channel_sp)
    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, "lane12")
    assert "channel 12db" in str(e.value)
    assert calls["runs"] == [] and calls["add_channel"] == []
    assert "prbs_errors" not in capsys.readouterr().out


def test_lane12_fails_when_the_training_gives_no_verdict(monkeypatch, tmp_path, capsys):
    calls, _ = stub(monkeypatch, tmp_path,
                    train={"12db": train_figs(done=0, timed_out=1, cycles=8200)})
    with pytest.raises(SystemExit):
        run_main(monkeypatch, "lane12")
    assert calls["runs"] == []
    assert "prbs_errors" not in capsys.readouterr().out


def test_bench_model_trains_on_12db_beside_nominal_and_closed(monkeypatch, tmp_path, capsys):
    calls, work = stub(monkeypatch, tmp_path,
                       train={"12db": train_figs(dcc=13, post=15, margin=8, cycles=629)})
    run_main(monkeypatch, "model")
    assert [c[:2] for c in calls["add_channel"]] == [("12db", str(work / "channel_12db.sp"))]
    assert calls["train_channel"] == ["12db"]
    assert calls["train_nominal"] == "tt_1v80_25C" and calls["train_closed"]
    assert calls["runs"] == []                    # no lane deck in bench model
    figs = spicerun.figures(capsys.readouterr().out)
    assert figs["train_12db_done"] == 1
    assert (figs["dcc_code_12db"], figs["post_code_12db"], figs["fail_cause_12db"],
            figs["margin_12db_mv"], figs["train_cycles_12db"]) == (13, 15, 0, 8, 629)
    # the nominal channel's figures are the nominal training's, not the 12 dB one's
    assert figs["post_code"] == 13 and figs["train_cycles"] == 723
    assert figs["closed_channel_flagged"] == 1


def test_bench_model_prints_0_when_12db_ends_in_train_fail(monkeypatch, tmp_path, capsys):
    stub(monkeypatch, tmp_path,
         train={"12db": train_figs(done=0, fail=1, cause=2, dcc=19, post=15, margin=0,
                                   cycles=528)})
    run_main(monkeypatch, "model")
    figs = spicerun.figures(capsys.readouterr().out)
    assert figs["train_12db_done"] == 0 and figs["fail_cause_12db"] == 2
    assert figs["dcc_code_12db"] == 19 and figs["train_cycles_12db"] == 528


@pytest.mark.parametrize("bad", ["crash", "no_verdict", "missing_figure"])
def test_bench_model_fails_rather_than_print_a_0(monkeypatch, tmp_path, capsys, bad):
    if bad == "crash":
        got = model.ModelError("model run failed (exit 139)")
    elif bad == "no_verdict":
        got = train_figs(done=0, fail=0)
    else:
        got = {k: v for k, v in train_figs().items() if k != "train_done"}
    stub(monkeypatch, tmp_path, train={"12db": got})
    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, "model")
    assert e.value.code not in (0, None)
    out = capsys.readouterr().out
    assert "train_12db_done" not in out and "train_cycles" not in out


# ---- the mode's arguments ------------------------------------------------------
def lane_py(args, env_extra=None, cwd=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    return subprocess.run([sys.executable, LANE_PY, *args], capture_output=True, text=True,
                          timeout=120, env=env, cwd=cwd)


@pytest.mark.parametrize("name", ["12db", "4db", "nominal"])
def test_lane12_refuses_a_channel_option(tmp_path, name):
    p = lane_py(["lane12", "--corner", "tt_1v80_25C", "--dir", str(tmp_path), "--channel", name])
    assert p.returncode != 0 and "--channel" in p.stderr
    assert list(tmp_path.iterdir()) == []          # refused before anything was written


def test_lane_refuses_the_12db_channel_under_signoff(monkeypatch, tmp_path):
    calls, _ = stub(monkeypatch, tmp_path)
    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, "lane", "--channel", "12db")
    assert "lane12" in str(e.value) and calls["runs"] == []


def test_lane12_folder_outside_signoff(monkeypatch, tmp_path):
    monkeypatch.setattr(lane, "ROOT", str(tmp_path))
    for k in list(os.environ):
        if k.startswith("SIGNOFF_"):
            monkeypatch.delenv(k)

    class A:
        corner = "ss_1v71_85C"
        standin = False
        frontend_standin = False
        extracted = None
        remeasure = False
        dir = None
        channel = "12db"
        mode = "lane12"
    run = lane.inputs(A)
    assert run.work == os.path.join(str(tmp_path), "build", "lane12", "ss_1v71_85C")
    A.mode = "lane"
    assert lane.inputs(A).work == os.path.join(str(tmp_path), "build", "lane", "ss_1v71_85C_12db")


def test_standin_lane12_eye_smaller_than_the_nominal(tmp_path):
    """The stand-in transmitter at the same codes through the 12 dB channel and the
    nominal one: the generated 12 dB ladder reaches the deck (a smaller eye, a later
    arrival), and the run says which channel it ran."""
    runs = {}
    for mode in ("lane", "lane12"):
        d = tmp_path / mode
        p = lane_py([mode, "--standin", "--corner", "tt_1v80_25C", "--dir", str(d)])
        assert p.returncode == 0, p.stderr
        runs[mode] = (spicerun.figures(p.stdout), p.stdout)
    nom, l12 = runs["lane"][0], runs["lane12"][0]
    assert nom["prbs_bits"] == l12["prbs_bits"] == 256
    assert l12["eye_height_mv"] < 0.8 * nom["eye_height_mv"]
    assert "# channel 12db" in runs["lane12"][1] and "# channel" not in runs["lane"][1]
    assert (tmp_path / "lane12" / "channel_12db.sp").exists()


# ---- configuration and make target --------------------------------------------
def test_lane12_bench_entry_is_bench_lanes_on_its_own_mode():
    with open(os.path.join(ROOT, "signoff", "lane.toml"), "rb") as f:
        cfg = tomllib.load(f)
    b = {x["name"]: x for x in cfg["bench"]}
    assert b["lane12"]["command"] == "python3 benches/lane.py lane12"
    assert b["lane12"]["cell"] == b["lane"]["cell"]
    assert b["lane12"]["minutes"] >= 30
    # corners come from its rows, which are at the typical corner alone
    assert "no_corners" not in b["lane12"]
    with open(os.path.join(ROOT, "signoff", "lane.limits.toml"), "rb") as f:
        rows = [r for r in tomllib.load(f)["spec"] if r["figure"].startswith("lane12.")]
    assert sorted(r["name"] for r in rows) == ["lane12_bits", "lane12_errors",
                                               "model_agreement_12db"]
    assert all(r["corners"] == ["tt_1v80_25C"] for r in rows)


def test_make_lane12_passes_the_corner():
    p = subprocess.run(["make", "-n", "lane12", "CORNER=ss_1v71_85C", "EXTRACTED="], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    cmd = [l for l in p.stdout.splitlines() if "lane.py lane12" in l]
    assert cmd and "--corner ss_1v71_85C" in cmd[0] and "--channel" not in cmd[0]
    q = subprocess.run(["make", "lane-channel", "CHANNEL=12db", "EXTRACTED="], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert q.returncode != 0 and "make lane12" in q.stderr
    h = subprocess.run(["make", "help"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert re.search(r"^lane12 +bench lane12", h.stdout, re.M)


def test_lane12_exits_with_the_cause_when_training_ends_in_train_fail(monkeypatch, tmp_path,
                                                                       capsys):
    # a training that ends in train_fail (the post search found no code): no lane deck
    calls, _ = stub(monkeypatch, tmp_path,
                    train={"12db": train_figs(done=0, fail=1, cause=2, dcc=9, post=0)})
    with pytest.raises(SystemExit) as e:
        run_main(monkeypatch, "lane12")
    msg = str(e.value)
    assert "fail cause 2" in msg and "no post-tap code opened the eye" in msg
    assert "DCC 9, post 0" in msg and "\n" not in msg
    assert calls["runs"] == []
    assert "prbs_errors" not in capsys.readouterr().out


def test_training_failed_names_each_cause_apart():
    lines = {c: lane.training_failed("bench lane at tt_1v80_25C",
                                     {"train_fail": 1, "fail_cause": c, "dcc_code": 3,
                                      "post_code": 4}) for c in (1, 2, 3, 4)}
    assert len(set(lines.values())) == 4
    assert "duty loop" in lines[1] and "post-tap" in lines[2]
    assert "timed out" in lines[3] and "never locked" in lines[4]
