"""Run one block bench deck outside signoff, at one corner, in its own folder.

    python3 benches/run_block.py benches/blocks/cmlmux4_tb.sp tt_1v80_25C [--dir DIR]

The deck holds no models and no cells: this script writes the corner's model
header (benches/corners.py), the spice/ files that the deck's '* cells: a b' line names (else every
spice/*.sp file), and then the deck, into
DIR/deck.sp, runs ngspice in batch mode with one thread, and prints every
'name = value' line that the deck's measures and echoes gave. It exits non-zero
when ngspice fails, prints an error, or a measure fails.
"""
import argparse
import glob
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import corners  # noqa: E402

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


def build(deck_path, corner, workdir):
    os.makedirs(workdir, exist_ok=True)
    parts = [f"* block bench {os.path.basename(deck_path)} at {corner}\n",
             corners.header(corner)]
    with open(deck_path) as f:
        body = f.read()
    m = re.search(r"^\*\s*cells:\s*(.+)$", body, re.M)
    if m:
        files = [os.path.join(ROOT, "spice", c + ".sp") for c in m.group(1).split()]
    else:
        files = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))
    for cell in files:
        with open(cell) as f:
            parts.append(f.read() + "\n")
    # the deck's own title line is dropped: the first line above is the title
    parts.append(body.split("\n", 1)[1] if body.startswith("*") else body)
    out = os.path.join(workdir, "deck.sp")
    with open(out, "w") as f:
        f.write("".join(parts))
    return out


def run(deck, workdir, timeout_s):
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\n")
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=workdir,
                       capture_output=True, text=True, timeout=timeout_s)
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, "run.log"), "w") as f:
        f.write(log)
    return p.returncode, log


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("corner")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--timeout", type=float, default=3600)
    a = ap.parse_args()
    name = os.path.splitext(os.path.basename(a.deck))[0]
    workdir = a.dir or os.path.join(ROOT, "build", "blocks", name, a.corner)
    deck = build(a.deck, a.corner, workdir)
    rc, log = run(deck, workdir, a.timeout)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|failed|no such|singular|timestep too small", l, re.I)]
    figs = [l.strip() for l in log.splitlines() if FIG.match(l)]
    for l in figs:
        print(l)
    if rc != 0 or bad:
        for l in bad[:20]:
            print("ngspice:", l, file=sys.stderr)
        print(f"FAILED: {deck} (exit {rc}); log in {workdir}/run.log", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
