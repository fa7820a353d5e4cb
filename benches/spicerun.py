"""The project's one ngspice runner: every bench script (lane, blocks, channel,
levels, taps, duty, model) runs its decks through run() and reads figures with
figures(), so one error rule holds everywhere.

    from spicerun import run, figures, SpiceError
    log = run(deck_text, workdir)            # writes workdir/deck.sp, runs it
    f = figures(log)                          # {'name': value} of 'name = value' lines
    log.cpu_s                                 # CPU seconds the ngspice process took

The error rule: a run fails (SpiceError) when ngspice exits non-zero, times out,
or prints a line that names an error, a failed measure, a missing file or model,
a singular matrix or a time step too small; the log is kept in workdir/run.log.
ngspice runs in batch mode with one thread and the KLU solver (a .spiceinit
beside the deck says so), one run folder a worker.

The log run() returns is a str with one attribute more, cpu_s: the user plus
system CPU seconds of the ngspice process (its rusage, read when it has been
waited for), the figure a bench prints as the cost of a run.
"""
import os
import re
import resource
import subprocess
import sys
import time

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
BAD = re.compile(r"\berror\b|failed|no such|could not find|singular|timestep too small|"
                 r"redefinition of \.subckt|is not available|unknown subckt|undefined", re.I)
# lines of ngspice's own that contain a bad word but say nothing went wrong
BENIGN = re.compile(r"no error|errors? found: 0|reltol|abstol", re.I)


# the start-up file written beside every deck (ngspice reads the one in its
# working folder before any other): one thread, and the KLU solver. The kit's
# ngspice 45 is built with KLU but starts on Sparse 1.3 ("Using SPARSE 1.3 as
# Direct Linear Solver" in every log before); KLU solves the same matrix (figures
# within rounding, notes/sim-lane-cost.md) in less CPU. Each log says which
# solver ran.
SPICEINIT = ["set num_threads=1", "option klu"]


class SpiceError(RuntimeError):
    """ngspice failed, timed out or printed an error; the message names the log."""


class Log(str):
    """An ngspice log (stdout and stderr) with cpu_s, the CPU seconds of its process,
    and stderr, ngspice's standard error alone (in the order it was written; in
    the log it follows the whole of stdout)."""
    cpu_s = None
    stderr = ""


def _children_cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def bad_lines(log):
    """The lines of a log that the error rule rejects."""
    return [l for l in log.splitlines() if BAD.search(l) and not BENIGN.search(l)]


def run(text, workdir, name="deck.sp", timeout_s=3600, allow=(), progress_s=None):
    """Write text to workdir/name and run ngspice -b on it with one thread.

    Returns the log (stdout and stderr) as a Log, whose cpu_s is the CPU seconds
    (user + system) of the ngspice process: the growth of this process's
    waited-for children's rusage over the run, so run() must not run beside
    another child of the same process (the bench scripts run one at a time).
    Raises SpiceError on a non-zero exit, a time-out or a bad line; 'allow' lists
    regular expressions of lines a caller expects (a measure that a search may
    fail) and so lets through. With progress_s, a line on stderr every
    progress_s seconds says the run goes on."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, name), "w") as f:
        f.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("".join(l + "\n" for l in SPICEINIT))
    logpath = os.path.join(workdir, "run.log")
    cpu0 = _children_cpu_s()
    try:
        p = subprocess.Popen(["ngspice", "-b", name], cwd=workdir, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH")
    t0 = time.monotonic()
    while True:
        left = timeout_s - (time.monotonic() - t0)
        try:
            out, err = p.communicate(timeout=max(1.0, min(progress_s or left, left)))
            break
        except subprocess.TimeoutExpired:
            spent = time.monotonic() - t0
            if spent >= timeout_s:
                p.kill()
                out, err = p.communicate()
                with open(logpath, "w") as f:
                    f.write(out + err)
                raise SpiceError(f"ngspice timed out after {timeout_s:.0f} s; log {logpath}")
            print(f"ngspice: {workdir}/{name} still running, {spent / 60:.1f} min so far",
                  file=sys.stderr, flush=True)
    log = Log(out + err)
    log.cpu_s = _children_cpu_s() - cpu0
    log.stderr = err
    with open(logpath, "w") as f:
        f.write(log)
    bad = [l for l in bad_lines(log) if not any(re.search(a, l) for a in allow)]
    if p.returncode != 0 or bad:
        head = "; ".join(l.strip() for l in bad[:5])
        raise SpiceError(f"ngspice failed (exit {p.returncode}) in {workdir}/{name}: {head}; "
                         f"log {logpath}")
    return log


def figures(log):
    """Every 'name = number' line of a log, as a dict (the last value of a name wins)."""
    out = {}
    for l in log.splitlines():
        m = FIG.match(l)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def need(figs, *names):
    """The named figures, in order; SpiceError if one is missing."""
    miss = [n for n in names if n not in figs]
    if miss:
        raise SpiceError("figures missing from the run: " + ", ".join(miss))
    return [figs[n] for n in names]
