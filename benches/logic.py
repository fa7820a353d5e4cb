"""Bench logic (no corner): the self-checking logic bench and the Icarus reset test.

    python3 benches/logic.py            # build, run both channels, reset test, figures
    python3 benches/logic.py --dir D    # run folder D instead of build/logic/run

What it does:
  1. verilates tb/logic_tb.sv with the real RTL (rtl/) and the real-number models
     of the lane (model/*.sv but the harness model/tb_rnm.sv), as benches/model.py
     builds the model harness (Verilator --binary --timing), with --assert: the
     RTL's assertions (outside synthesis) are compiled in; the build is the make
     target build/verilator/logic_tb/logic_tb (benches/verilator.mk), redone when
     a source is newer than it;
  2. runs it three times on model/params_tt.txt (the committed typical params): with
     +channel=nominal (cases 1 nominal, 7 restart, 5 registers, 6 checker, 15 register
     ranges, 14 far end silent, 10 late answer refused, 9 far end never locks, 11 count
     that varies, 2 and 3 injected duty, 8 the noisy duty detector, 16 to 19 the duty
     tracking of mission mode: a drift of the DCC's tables by +-2 %, the data path
     while tracking steps, a detector stuck at 1 and at 0, tracking off), with
     +channel=closed (case 4, the calibration that cannot succeed: channel_rnm reads
     one channel a run) and with +channel=12db (case 12, the near-threshold channel:
     the 12 dB member of the channel family, its response made here by one ngspice
     step response of the passive channel with params_tt.txt's pad resistance and
     capacitance, as benches/train_channels.py makes it at each corner); each run ends
     with case 13, the RTL's assertions (their failures count in failures); each run
     with Verilator's error limit raised (ERROR_LIMIT), so that a failed assertion's
     $error does not stop it before case 13 counts it in failures;
  3. runs tb/reset_tb.sh (Icarus);
  4. prints each case line, then `failures = N` (the three runs added), `cases = M`,
     `reset_unknowns = K`, and case 8's `noisy_duty_trials = T` and
     `noisy_duty_successes = S` (trainings of the duty loop with the model's detector
     deciding wrong with a fixed probability near its flip, and those that ended
     train_done at one of the two codes either side of the noiseless flip). S is a
     figure, not a check: a few failed trainings do not count in failures.

It works in $SIGNOFF_DIR/logic under signoff, else in build/logic/run. It exits
non-zero when a build or a run fails or a line of the figures is missing or garbled;
not because a figure is bad (failures > 0, reset_unknowns > 0): signoff judges the
figures. Every wait of the bench is bounded by a count of word clocks.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import verilated  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PARAMS = os.path.join("model", "params_tt.txt")
RESET_TB = os.path.join("tb", "reset_tb.sh")
CHANNELS = ("nominal", "closed", "12db")
NEAR = "12db"                  # the near-threshold channel, a member of the channel family
# $error messages (failed assertions of the RTL) a run may print before Verilator stops
# it; the bench counts them in failures at its end. A run stopped at the limit prints
# no figures and fails the bench.
ERROR_LIMIT = 100000

FIG_LINE = re.compile(r"^(failures|cases|reset_unknowns|noisy_duty_trials|noisy_duty_successes)"
                      r" = (\d+)$")
NOISY = ("noisy_duty_trials", "noisy_duty_successes")
# the cases of the nominal run (tb/logic_tb.sv, in the order it runs them); 13, the
# assertions, ends every run
NOMINAL_CASES = (1, 7, 5, 6, 14, 10, 9, 11, 15, 2, 3, 8, 16, 17, 18, 19)
CASE_LINE = re.compile(r"^case (\d+) ([A-Za-z0-9_]+): (pass|FAIL)(?:\s.*)?$")


class LogicBenchError(RuntimeError):
    """The bench could not be built or run, or its output could not be read."""


# ---- parsing ---------------------------------------------------------------------------
def _figure(text, name):
    """The value of the one `name = N` line of text; LogicBenchError when it is missing,
    given twice, or garbled (a line that starts with the name but does not match)."""
    vals = []
    for line in text.splitlines():
        s = line.strip()
        if not s.startswith(name):
            continue
        rest = s[len(name):]
        if rest and not rest.lstrip().startswith("="):
            continue                      # another word that starts with the name
        m = FIG_LINE.match(s)
        if not m or m.group(1) != name:
            raise LogicBenchError(f"garbled line {line!r}")
        vals.append(int(m.group(2)))
    if not vals:
        raise LogicBenchError(f"no `{name} = N` line")
    if len(vals) > 1:
        raise LogicBenchError(f"`{name} = N` given {len(vals)} times")
    return vals[0]


def parse_noisy(text):
    """(trials, successes) of case 8 from the output of the nominal run. Raises
    LogicBenchError when either line is missing, doubled or garbled, when no training
    ran, or when the successes exceed the trials."""
    trials, succ = (_figure(text, n) for n in NOISY)
    if trials == 0:
        raise LogicBenchError("noisy_duty_trials = 0: no training of the noisy case ran")
    if succ > trials:
        raise LogicBenchError(f"noisy_duty_successes {succ} above noisy_duty_trials {trials}")
    return trials, succ


def parse_bench(text):
    """The output of one run of tb/logic_tb.sv: {'failures', 'cases', 'lines'} with the
    case lines in order. Raises LogicBenchError when failures or cases is missing or
    garbled, a case line is garbled, the case lines do not number `cases`, or a case
    says FAIL while failures is 0."""
    failures = _figure(text, "failures")
    cases = _figure(text, "cases")
    lines = []
    for line in text.splitlines():
        if line.startswith("case "):
            m = CASE_LINE.match(line)
            if not m:
                raise LogicBenchError(f"garbled case line {line!r}")
            lines.append((int(m.group(1)), m.group(2), m.group(3), line))
    if len(lines) != cases:
        raise LogicBenchError(f"cases = {cases} but {len(lines)} case lines")
    if failures == 0 and any(r == "FAIL" for _, _, r, _ in lines):
        raise LogicBenchError("a case says FAIL but failures = 0")
    return {"failures": failures, "cases": cases, "lines": [l for *_, l in lines],
            "text": text}


def parse_reset(text):
    """reset_unknowns from the output of tb/reset_tb.sh."""
    return _figure(text, "reset_unknowns")


# ---- build and run ---------------------------------------------------------------------
def build(root):
    """The bench verilated (the RTL, model/*.sv but the harness, tb/logic_tb.sv, with
    --assert): the make target build/verilator/logic_tb/logic_tb of
    benches/verilator.mk under root, redone when a source is newer than it
    (benches/verilated.py); return the executable's path."""
    if not shutil.which("verilator"):
        raise LogicBenchError("verilator is not on PATH: the logic bench needs it")
    try:
        return verilated.build("logic_tb", root)
    except verilated.BuildError as e:
        raise LogicBenchError(f"build failed: {e}") from e


def resolved_params(root, src, dst):
    """A copy of the params file with its relative *_file names made absolute (the
    committed file names them from the project root)."""
    out = []
    with open(src) as f:
        for line in f:
            a = line.split()
            if len(a) == 2 and a[0].endswith("_file") and not os.path.isabs(a[1]):
                line = f"{a[0]} {os.path.join(root, a[1])}\n"
            out.append(line)
    with open(dst, "w") as f:
        f.write("".join(out))
    return dst


def run_args(exe, params, channel, cases=None):
    """The command line of one run of the bench (cases: the case numbers to run, all
    when None)."""
    return [exe, f"+params={params}", f"+channel={channel}",
            f"+verilator+error+limit+{ERROR_LIMIT}"] + (
        [f"+cases={','.join(str(c) for c in cases)}"] if cases else [])


def run_bench(exe, params, channel, workdir, cases=None):
    """One run of the bench on one channel; returns its parsed output. A run that
    exits non-zero is accepted only when its figures are readable and count failures."""
    os.makedirs(workdir, exist_ok=True)
    p = subprocess.run(run_args(exe, params, channel, cases), capture_output=True, text=True,
                       cwd=workdir)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, "run.log"), "w") as f:
        f.write(log)
    try:
        r = parse_bench(p.stdout)
    except LogicBenchError as e:
        raise LogicBenchError(f"{channel} run (exit {p.returncode}): {e}; log {workdir}/run.log")
    if p.returncode != 0 and r["failures"] == 0:
        raise LogicBenchError(f"{channel} run exited {p.returncode} with failures = 0; "
                              f"log {workdir}/run.log")
    return r


def near_params(params, workdir, name=NEAR):
    """A copy of the resolved params with the response of family channel 'name' added
    (benches/model.py add_channel(): the channel's step response with the params' own
    pad resistance and capacitance, one ngspice run); returns the copy's path."""
    import model as rnm
    from spicerun import SpiceError
    try:
        p = rnm.read_params(params)
        os.makedirs(workdir, exist_ok=True)
        sp = os.path.join(workdir, f"{name}.sp")
        rnm.family_channel_sp(name, sp)
        rnm.add_channel(p, name, sp, workdir)
        out = os.path.join(workdir, f"params_{name}.txt")
        rnm.write_params(p, out, f"{PARAMS} with the response of channel {name}, written by "
                         "benches/logic.py")
    except (rnm.ModelError, SpiceError, KeyError) as e:
        raise LogicBenchError(f"the {name} channel's response: {e}")
    return out


def run_reset(root, workdir):
    """tb/reset_tb.sh; returns reset_unknowns. Its non-zero exit on unknowns > 0 is not
    an error here (the figure says it); a missing line is."""
    if not shutil.which("iverilog"):
        raise LogicBenchError("iverilog is not on PATH: the reset test needs it")
    p = subprocess.run(["bash", os.path.join(root, RESET_TB), root],
                       capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, "reset_tb.log"), "w") as f:
        f.write(log)
    try:
        k = parse_reset(p.stdout)
    except LogicBenchError as e:
        raise LogicBenchError(f"reset test (exit {p.returncode}): {e}; log {workdir}/reset_tb.log")
    if p.returncode != 0 and k == 0:
        raise LogicBenchError(f"reset test exited {p.returncode} with reset_unknowns = 0")
    return k


def parse_cases(text):
    """'1,10,15' -> [1, 10, 15]: case numbers of the nominal run (not 4 or 12, the
    closed and the near-threshold channel's, nor 13, which always runs)."""
    try:
        cases = [int(x) for x in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"case numbers N,M,... not {text!r}")
    bad = [c for c in cases if c not in NOMINAL_CASES]
    if not cases or bad:
        raise argparse.ArgumentTypeError(f"cases of the nominal run are {NOMINAL_CASES}, not {bad}")
    return cases


def cases_run(work, cases):
    """The nominal run with these cases alone (and case 13), for a planted bug's own
    test (signoff/lane.toml's [[fault]] command): prints the case lines, then
    `failures = N` and `cases = M`; returns 1 when failures > 0 (the bug was caught),
    0 when not, 2 when the bench could not be built, run or read, or ran other cases
    than asked."""
    try:
        os.makedirs(work, exist_ok=True)
        exe = build(ROOT)
        params = resolved_params(ROOT, os.path.join(ROOT, PARAMS),
                                 os.path.join(work, "params_resolved.txt"))
        r = run_bench(exe, params, "nominal", os.path.join(work, "nominal"), cases)
        ran = sorted({int(CASE_LINE.match(l).group(1)) for l in r["lines"]} - {13})
        if ran != sorted(set(cases)):
            raise LogicBenchError(f"asked for cases {sorted(set(cases))}, ran {ran}")
    except (LogicBenchError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 2
    for line in r["lines"]:
        print(line)
    print(f"failures = {r['failures']}")
    print(f"cases = {r['cases']}")
    if r["failures"]:
        print(f"logic: {r['failures']} failed checks in cases {cases} and 13")
        return 1
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench logic: the self-checking logic bench "
                                             "around the model, and the reset test")
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR/logic, else build/logic/run)")
    ap.add_argument("--cases", type=parse_cases, default=None, metavar="N,M,...",
                    help="a planted bug's own test: only these cases of the nominal run (and "
                         "the assertions, case 13), no other channel, no reset test, and exit 1 "
                         "when a check fails")
    a = ap.parse_args(argv)
    if a.dir:
        work = os.path.abspath(a.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "logic")
    else:
        work = os.path.join(ROOT, "build", "logic", "run")
    if a.cases:
        return cases_run(work, a.cases)
    try:
        os.makedirs(work, exist_ok=True)
        exe = build(ROOT)
        params = resolved_params(ROOT, os.path.join(ROOT, PARAMS),
                                 os.path.join(work, "params_resolved.txt"))
        pnear = near_params(params, os.path.join(work, "channel_" + NEAR))
        runs = [run_bench(exe, pnear if ch == NEAR else params, ch, os.path.join(work, ch))
                for ch in CHANNELS]
        try:
            noisy = parse_noisy(runs[CHANNELS.index("nominal")]["text"])
        except LogicBenchError as e:
            raise LogicBenchError(f"nominal run: {e}; log {os.path.join(work, 'nominal')}/run.log")
        unknowns = run_reset(ROOT, work)
    except (LogicBenchError, OSError) as e:
        print(f"logic: {e}", file=sys.stderr)
        return 2
    for r in runs:
        for line in r["lines"]:
            print(line)
    print(f"failures = {sum(r['failures'] for r in runs)}")
    print(f"cases = {sum(r['cases'] for r in runs)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"noisy_duty_trials = {noisy[0]}")
    print(f"noisy_duty_successes = {noisy[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
