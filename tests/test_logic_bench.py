"""Bench logic (benches/logic.py): the reader of the bench's output on known text (a
missing, doubled or garbled line must fail), the reader of the reset test's line, and
the script's exit when Verilator is missing (it must fail, never skip). The bench
itself (tb/logic_tb.sv) is not run here: its build and two runs take about a CPU
minute; `python3 benches/logic.py` runs it."""
import os
import subprocess
import sys

import pytest

import logic

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GOOD = """\
case 1 nominal: pass  train_done in 560 word clocks, DCC 17, post 12 margin 36 mV
case 7 restart: pass  train_done again in 564 word clocks
- logic_tb.sv:612: Verilog $finish
failures = 0
cases = 2
"""

FAILED = """\
  FAIL case 1 nominal: training did not end with train_done (done 0 fail 1 cause 1)
case 1 nominal: FAIL  train_fail
  FAIL assertion a_therm at 1000
failures = 2
cases = 1
%Fatal: logic_tb.sv:616: logic_tb: 2 failed checks
"""


def test_reads_good_output():
    r = logic.parse_bench(GOOD)
    assert r["failures"] == 0 and r["cases"] == 2
    assert r["lines"][0].startswith("case 1 nominal: pass")
    assert len(r["lines"]) == 2


def test_reads_failures_as_a_figure():
    r = logic.parse_bench(FAILED)
    assert r["failures"] == 2 and r["cases"] == 1


@pytest.mark.parametrize("bad", [
    GOOD.replace("failures = 0\n", ""),                    # missing
    GOOD.replace("cases = 2\n", ""),                       # missing
    GOOD.replace("failures = 0", "failures = none"),       # garbled
    GOOD.replace("failures = 0", "failures = 0.5"),        # not a count
    GOOD.replace("cases = 2", "cases = -2"),               # not a count
    GOOD.replace("cases = 2", "cases=2 extra"),            # garbled
    GOOD + "failures = 0\n",                               # given twice
    GOOD.replace("cases = 2", "cases = 3"),                # case lines do not add up
    GOOD.replace("case 7 restart: pass", "case 7 restart: ok"),     # garbled case line
    GOOD.replace("case 7 restart: pass", "case 7 restart: FAIL"),   # FAIL with failures 0
    "",
])
def test_rejects_missing_or_garbled(bad):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_bench(bad)


def test_other_words_starting_with_a_name_are_not_figures():
    r = logic.parse_bench(GOOD.replace("case 1", "cases_note: none\ncase 1"))
    assert r["cases"] == 2


NOISY = GOOD.replace("failures = 0\n", "failures = 0\nnoisy_duty_trials = 200\n"
                                        "noisy_duty_successes = 183\n")


def test_reads_the_noisy_case_figures():
    assert logic.parse_noisy(NOISY) == (200, 183)
    # the two figures are told apart, in either order
    swapped = GOOD + "noisy_duty_successes = 7\nnoisy_duty_trials = 9\n"
    assert logic.parse_noisy(swapped) == (9, 7)
    # a few failed trainings are a figure, not a failure of the bench
    assert logic.parse_bench(NOISY)["failures"] == 0


@pytest.mark.parametrize("bad", [
    GOOD,                                                               # both missing
    NOISY.replace("noisy_duty_successes = 183\n", ""),                  # one missing
    NOISY.replace("noisy_duty_trials = 200\n", ""),
    NOISY.replace("successes = 183", "successes = many"),               # garbled
    NOISY.replace("successes = 183", "successes = -3"),
    NOISY + "noisy_duty_trials = 200\n",                               # given twice
    NOISY.replace("trials = 200", "trials = 0"),                        # nothing ran
    NOISY.replace("successes = 183", "successes = 201"),                # above the trials
])
def test_rejects_missing_or_garbled_noisy_figures(bad):
    with pytest.raises(logic.LogicBenchError):
        logic.parse_noisy(bad)


def test_reset_line():
    assert logic.parse_reset("x\nreset_unknowns = 0\n") == 0
    assert logic.parse_reset("reset_unknowns = 7\n") == 7
    for bad in ("", "reset_unknowns = \n", "reset_unknowns = x\n",
                "reset_unknowns = 0\nreset_unknowns = 0\n"):
        with pytest.raises(logic.LogicBenchError):
            logic.parse_reset(bad)


def test_fails_without_verilator(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path / "empty"))
    env.pop("SIGNOFF_DIR", None)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py"),
                        "--dir", str(tmp_path / "run")], capture_output=True, text=True, env=env)
    assert p.returncode != 0
    assert "verilator is not on PATH" in p.stderr
    assert "failures =" not in p.stdout


def test_near_threshold_params_fail_on_a_garbled_or_missing_file(tmp_path):
    """The 12 dB run's params (benches/logic.py near_params()): a params file that
    cannot be read, or one without the pad's figures, stops the bench."""
    bad = tmp_path / "bad.txt"
    bad.write_text("vdd_v x\n")
    with pytest.raises(logic.LogicBenchError):
        logic.near_params(str(bad), str(tmp_path / "w1"))
    nopad = tmp_path / "nopad.txt"
    nopad.write_text("vdd_v 1.8\n")
    with pytest.raises(logic.LogicBenchError):
        logic.near_params(str(nopad), str(tmp_path / "w2"))
    with pytest.raises(logic.LogicBenchError):
        logic.near_params(str(tmp_path / "missing.txt"), str(tmp_path / "w3"))


def test_the_bench_runs_three_channels():
    assert logic.CHANNELS == ("nominal", "closed", "12db") and logic.NEAR in logic.CHANNELS


def test_runs_with_the_error_limit_raised():
    """A failed assertion of the RTL calls $error, which stops a Verilator run at the
    first one unless the error limit is raised: the bench must reach case 13, which
    counts the failures."""
    args = logic.run_args("/x/logic_tb", "/x/params.txt", "nominal")
    assert args[0] == "/x/logic_tb" and "+channel=nominal" in args
    limit = [a for a in args if a.startswith("+verilator+error+limit+")]
    assert len(limit) == 1 and int(limit[0].rsplit("+", 1)[1]) == logic.ERROR_LIMIT > 1000


# ---- a planted bug's own test: the cases that guard it, run alone ---------------
def test_parse_cases_known_answers_and_refusals():
    assert logic.parse_cases("1") == [1]
    assert logic.parse_cases("1,10") == [1, 10]
    assert logic.parse_cases("15,1") == [15, 1]
    for bad in ("", "x", "1,,2", "13", "4", "12", "1,20", "0"):
        with pytest.raises(Exception):
            logic.parse_cases(bad)


def test_run_args_pass_the_cases_only_when_given():
    assert not any(a.startswith("+cases") for a in logic.run_args("exe", "p", "nominal"))
    assert logic.run_args("exe", "p", "nominal", [1, 10])[-1] == "+cases=1,10"


def _cases_output(ran, failures):
    lines = "\n".join(f"case {c} name{c}: {'FAIL' if failures else 'pass'}" for c in ran)
    return f"{lines}\nfailures = {failures}\ncases = {len(ran)}\n"


@pytest.mark.parametrize("ran, failures, rc", [
    ([1, 10, 13], 0, 0),     # the cases asked, all passed: the clean copy's answer
    ([1, 10, 13], 31, 1),    # a failed check: the planted bug caught
    ([1, 13], 0, 2),         # a case asked for did not run: no verdict
    ([1, 10, 7, 13], 0, 2),  # a case not asked for ran: no verdict
])
def test_cases_run_verdicts(monkeypatch, tmp_path, capsys, ran, failures, rc):
    monkeypatch.setattr(logic, "build", lambda root: "exe")
    monkeypatch.setattr(logic, "resolved_params", lambda root, src, dst: dst)
    monkeypatch.setattr(logic, "run_bench", lambda exe, params, channel, workdir, cases:
                        logic.parse_bench(_cases_output(ran, failures)))
    assert logic.cases_run(str(tmp_path), [1, 10]) == rc
    out = capsys.readouterr().out
    assert ("failed checks" in out) == (rc == 1)


def test_faults_of_the_logic_run_their_cases_alone():
    import tomllib
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "signoff", "lane.toml"), "rb") as f:
        cfg = tomllib.load(f)
    got = {f["name"]: f for f in cfg["fault"] if f["name"].startswith("logic_")}
    assert set(got) == {"logic_duty_step_reversed", "logic_handshake_id_ignored",
                        "logic_post_ovr_range"}
    for f in got.values():
        assert f["command"].startswith("python3 benches/logic.py --cases ")
        assert f["says"] == "failed checks"
        logic.parse_cases(f["command"].split("--cases ")[1])
