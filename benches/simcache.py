"""A content-addressed cache of one block simulation's results, shared by the benches.

    import simcache
    k = simcache.key("clockpath.characterise", files=[header], cells=[netlist],
                     args=[vdd, duty_in_pct], modules=["clockpath.py", "spicerun.py"])
    result, origin, hit = simcache.cached(k, compute, origin=workdir)

Benches lane, lane12, model and dutytemp each run the clock path's block
simulations (benches/clockpath.py characterise(): the DCC at five codes, the
detector's settling runs, about 120 CPU s) on the same header, the same cells
and the same injected duty at a corner, and bench dutylane the same as bench
duty at ss_1v71_85C; each got the same figures to every digit. cached() runs
compute() once for one set of inputs and keeps its result; another call with
the same inputs, from the same process or another, gets that result back.

The key is the SHA-256 of everything the result depends on: the name of the
step, the text of each input file (the model header, the cells and any other
SPICE file the step includes, read here, so that a changed file is a new key),
the other arguments (repr), and the source text of the bench modules that
compute it (a changed script is a new key too). Comment lines (a '*' first) are
left out of the SPICE files: ngspice reads none of them in an included file
(a deck's title is its own first line, which the bench writes), and signoff
writes the bench's name into the first line of the cells and the run's corner,
`at` parameters and sample into the first line of the header, so that two
benches that include the same devices, models and options differ there alone.
Every other line counts, a `.param` that no deck reads among them: a bench that
wants such a header shared writes its block simulations a header without it
(benches/lane.py block_header()). The entry is a pickle of the result,
written to a temporary name and renamed, so a reader never sees half of one.
A process that finds no entry takes the key's lock (fcntl.flock on a lock file
beside it) before it computes, and one that arrives while another computes
waits for the lock and then reads the entry that the first one wrote; an entry
that cannot be read is computed again. An exception in compute() leaves no
entry.

The folder is $ADSTEER_SIMCACHE when set, else build/simcache under the
project root; `make clean` removes it. Every entry records the folder where it
was computed (its `origin`), which the bench's report names.
"""
import fcntl
import hashlib
import os
import pickle
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.join(ROOT, "benches")
ENV = "ADSTEER_SIMCACHE"


class CacheError(RuntimeError):
    """An input of a cached step could not be read."""


def folder():
    return os.environ.get(ENV) or os.path.join(ROOT, "build", "simcache")


def _file_text(path, drop_comments):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CacheError(f"cache key: cannot read {path}: {e}") from e
    if drop_comments:
        text = "\n".join(l for l in text.splitlines() if not l.lstrip().startswith("*"))
    return text


def key(step, files=(), cells=(), args=(), modules=()):
    """The SHA-256 (hex) of a step: its name, the text of each SPICE file in files
    (the model header, a channel netlist) and in cells (the cell netlist), each
    without its comment lines and tagged by which of the two it is, repr() of
    each argument, and the source text of each module (a name under benches/,
    e.g. 'clockpath.py'). Raises CacheError when a file cannot be read."""
    h = hashlib.sha256()

    def add(tag, text):
        b = text.encode()
        h.update(f"{tag} {len(b)}\n".encode())
        h.update(b)

    add("step", step)
    for p in files:
        add("file", _file_text(p, True))
    for p in cells:
        add("cells", _file_text(p, True))
    for a in args:
        add("arg", repr(a))
    for m in modules:
        add("module", _file_text(os.path.join(HERE, m), False))
    return h.hexdigest()


def _read(path):
    try:
        with open(path, "rb") as f:
            e = pickle.load(f)
        if not isinstance(e, dict) or "result" not in e or "origin" not in e:
            return None
        return e
    except (OSError, EOFError, pickle.UnpicklingError, AttributeError, ValueError):
        return None


def cached(k, compute, origin, where=None):
    """(result, origin, hit): the result stored under key k, or compute()'s result
    stored there; origin is the folder where it was computed (the caller names
    its own, e.g. its run folder), hit whether it came from the cache."""
    d = where or folder()
    os.makedirs(d, exist_ok=True)
    path = os.path.join(d, k + ".pkl")
    e = _read(path)
    if e is not None:
        return e["result"], e["origin"], True
    with open(os.path.join(d, k + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            e = _read(path)            # written while this process waited
            if e is not None:
                return e["result"], e["origin"], True
            result = compute()
            fd, tmp = tempfile.mkstemp(dir=d, prefix=k, suffix=".tmp")
            with os.fdopen(fd, "wb") as f:
                pickle.dump({"result": result, "origin": origin}, f)
            os.replace(tmp, path)
            return result, origin, False
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
