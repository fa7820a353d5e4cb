"""serpath_tb's own run (benches/serpath.py, make serpath): its limits read from
the log with known answers, refused when missing or meaningless, the deck it
builds (the corner's models, ser4, retime and the lane's clock path, the dcc
code in its one '.param code' line), and the run's figures and exit code with
ngspice stubbed."""
import os
import subprocess

import pytest

import serpath
import spicerun

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def serpath_log(**over):
    f = {"setup_at_limit": -4.1e-12, "hold_at_limit": 82.3e-12, "setup_margin": 96e-12,
         "hold_margin": 40e-12, "setup_slack": 61.5e-12, "hold_slack": 70.2e-12,
         "tcq0_at_limit": 212.0e-12, "errors_0": 0, "errors_1": 0, "errors_2": 0,
         "errors_3": 0}
    f.update(over)
    return "Circuit: serpath\n" + "".join(f"{k} = {v:g}\n" for k, v in f.items() if v is not None)


def test_serpath_figures_known_answer():
    s = serpath.serpath_figures(serpath_log())
    assert s["setup_limit_ps"] == pytest.approx(-4.1)
    assert s["hold_limit_ps"] == pytest.approx(82.3)     # not swapped with setup
    assert s["setup_shift_ps"] == pytest.approx(96.0)
    assert s["hold_shift_ps"] == pytest.approx(40.0)
    assert s["setup_slack_ps"] == pytest.approx(61.5)
    assert s["hold_slack_ps"] == pytest.approx(70.2)
    assert s["tcq_limit_ps"] == pytest.approx(212.0)


@pytest.mark.parametrize("over", [{"hold_at_limit": None}, {"setup_at_limit": None},
                                  {"errors_2": 1}, {"errors_0": 3}, {"hold_margin": 0.0},
                                  {"setup_margin": 0.0}])
def test_serpath_figures_refuse_a_missing_or_meaningless_limit(over):
    with pytest.raises(spicerun.SpiceError):
        serpath.serpath_figures(serpath_log(**over))
    with pytest.raises(spicerun.SpiceError):
        serpath.serpath_figures("")


def stub_spice(monkeypatch, log_text, calls):
    def run(text, workdir, name="deck.sp", timeout_s=0, allow=(), progress_s=None):
        calls.append((text, workdir, name))
        log = spicerun.Log(log_text)
        log.cpu_s = 300.0
        return log
    monkeypatch.setattr(spicerun, "run", run)


def test_serpath_run_builds_the_corner_deck_and_writes_its_figures(monkeypatch, tmp_path,
                                                                  capsys):
    calls = []
    stub_spice(monkeypatch, serpath_log(), calls)
    assert serpath.main(["--corner", "ss_1v71_85C", "--dir", str(tmp_path)]) == 0
    (text, workdir, name), = calls
    assert workdir == str(tmp_path)
    # the ss corner's models and temperature, the cells it names (the lane's clock
    # path with ser4 and retime), no other cell; the default code 16
    assert "parameters_fet_ss.spice" in text and ".temp 85" in text
    for cell in ("ser4", "retime", "ckbuf", "dcc", "dccbias", "bias", "pulsegen", "dutydet"):
        assert f".subckt {cell} " in text.lower()
    assert ".subckt txout" not in text.lower() and ".subckt cmlmux4" not in text.lower()
    assert serpath.CODE_LINE.findall(text) == [".param code=16"]
    figs = spicerun.figures(capsys.readouterr().out)
    assert figs["setup_limit_ps"] == pytest.approx(-4.1)
    assert figs["hold_limit_ps"] == pytest.approx(82.3)
    written = spicerun.figures((tmp_path / "figures.txt").read_text())
    assert written == figs


def test_serpath_run_fails_on_a_retimer_error(monkeypatch, tmp_path, capsys):
    calls = []
    stub_spice(monkeypatch, serpath_log(errors_1=2), calls)
    assert serpath.main(["--corner", "tt_1v80_25C", "--dir", str(tmp_path)]) != 0
    assert "setup_limit_ps" not in capsys.readouterr().out
    assert not (tmp_path / "figures.txt").exists()


def test_serpath_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(SystemExit):
        serpath.main(["--corner", "xx_1v00_0C", "--dir", str(tmp_path)])


def test_make_serpath_passes_the_corner():
    p = subprocess.run(["make", "-n", "serpath", "CORNER=ff_1v89_0C"], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    cmd = [l for l in p.stdout.splitlines() if "benches/serpath.py" in l]
    assert cmd and "--corner ff_1v89_0C" in cmd[0]


def test_serpath_code_option_sets_the_one_code_line(monkeypatch, tmp_path, capsys):
    calls = []
    stub_spice(monkeypatch, serpath_log(), calls)
    assert serpath.main(["--corner", "tt_1v80_25C", "--code", "21", "--dir", str(tmp_path)]) == 0
    (text, _, _), = calls
    assert serpath.CODE_LINE.findall(text) == [".param code=21"]
    assert "dcc code 21" in capsys.readouterr().out


@pytest.mark.parametrize("code", ["-1", "32", "x"])
def test_serpath_refuses_a_code_out_of_range(tmp_path, code):
    with pytest.raises(SystemExit):
        serpath.main(["--corner", "tt_1v80_25C", "--code", code, "--dir", str(tmp_path)])


def test_set_code_needs_exactly_one_code_line():
    assert serpath.set_code("x\n.param code=16\ny\n", 5) == "x\n.param code=5\ny\n"
    for text in ("x\n", ".param code=16\n.param code=16\n"):
        with pytest.raises(ValueError):
            serpath.set_code(text, 5)
    with pytest.raises(ValueError):
        serpath.set_code(".param code=16\n", 32)


def test_the_bench_deck_holds_one_code_line_and_the_lane_clock_path():
    body = open(os.path.join(ROOT, "benches", "blocks", "serpath_tb.sp")).read()
    assert serpath.CODE_LINE.findall(body) == [".param code=16"]
    cells = [l for l in body.splitlines() if l.startswith("* cells:")]
    assert cells and set(cells[0].split()[2:]) >= {"ser4", "retime", "ckbuf", "dcc", "dccbias",
                                                    "bias", "pulsegen", "dutydet"}
    # every bench clock into a ckbuf, every 1 GHz phase then into a dcc
    inst = [l.split() for l in body.splitlines() if l[:1] in "xX"]
    assert sum(1 for w in inst if w[-1] == "ckbuf") == 9
    assert sum(1 for w in inst if w[-1] == "dcc") == 4


def test_clock_line_reads_the_clock_figures():
    log = serpath_log() + ("tpd_1g = 4.27e-10\ntpd_250 = 1.97e-10\ntr_g0 = 4.35e-11\n"
                           "tf_g0 = 3.66e-11\ntr_ck0 = 4.05e-11\ntf_ck0 = 3.68e-11\n"
                           "duty_g0 = 0.5166\n")
    line = serpath.clock_line(log)
    assert line.startswith("#") and "427.0 ps" in line and "197.0 ps" in line
    assert "51.66 %" in line
    assert serpath.clock_line(serpath_log()) is None
