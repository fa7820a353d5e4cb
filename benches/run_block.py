"""Run one block bench deck outside signoff, at one corner, in its own folder.

    python3 benches/run_block.py benches/blocks/cmlmux4_tb.sp tt_1v80_25C [--dir DIR] [--seed N]

The deck holds no models and no cells: this script writes the corner's model
header (benches/corners.py), the spice/ files that the deck's '* cells: a b' line names (else every
spice/*.sp file), and then the deck, into
DIR/deck.sp, runs it through benches/spicerun.py (the project's one ngspice
runner and its error rule: batch mode, one thread), and prints every
'name = value' line that the deck's measures and echoes gave. It exits non-zero
when ngspice fails, prints an error, or a measure fails. With --seed N the
header switches the kit's device mismatch on, drawn from seed N (a mismatch
sample, as signoff's samples); the default folder then ends in seedN.
A deck whose header holds the line '* op: homotopy allowed' (one that starts
the detector's filter nodes with an .ic) may have its operating point found by
gmin stepping: the lines ngspice prints when one homotopy fails and the next
succeeds (benches/clockpath.py's OP_HOMOTOPY and FORCED_OP_SINGULAR) are then let
through, and only when the log also says a stepping completed.
"""
import argparse
import glob
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import corners  # noqa: E402
import spicerun  # noqa: E402
from clockpath import OP_HOMOTOPY, FORCED_OP_SINGULAR, STEPPING_DONE  # noqa: E402

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


def build(deck_path, corner, workdir, seed=None):
    os.makedirs(workdir, exist_ok=True)
    sample = "" if seed is None else f", mismatch seed {seed}"
    parts = [f"* block bench {os.path.basename(deck_path)} at {corner}{sample}\n",
             corners.header(corner) if seed is None
             else corners.header(corner, seed=seed, mismatch=True)]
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


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("corner")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--timeout", type=float, default=3600)
    ap.add_argument("--seed", type=int, default=None,
                    help="switch the kit's mismatch on, drawn from this seed")
    a = ap.parse_args()
    name = os.path.splitext(os.path.basename(a.deck))[0]
    folder = a.corner if a.seed is None else f"{a.corner}_seed{a.seed}"
    workdir = a.dir or os.path.join(ROOT, "build", "blocks", name, folder)
    deck = build(a.deck, a.corner, workdir, seed=a.seed)
    with open(deck) as f:
        text = f.read()
    homotopy = re.search(r"^\*\s*op:\s*homotopy allowed\s*$", text, re.M) is not None
    allow = OP_HOMOTOPY + FORCED_OP_SINGULAR if homotopy else ()
    try:
        log = spicerun.run(text, workdir, name="deck.sp", timeout_s=a.timeout, allow=allow)
    except spicerun.SpiceError as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)
    if homotopy and any(re.search(p, log) for p in allow) and not re.search(STEPPING_DONE, log):
        print(f"FAILED: an operating point homotopy failed and none completed; "
              f"log {workdir}/run.log", file=sys.stderr)
        sys.exit(1)
    for l in log.splitlines():
        if FIG.match(l):
            print(l.strip())


if __name__ == "__main__":
    main()
