"""Cross corners of the output stage: devices of one corner with the resistors
and capacitors of the other, outside signoff.

The specification's corners move the kit's devices, resistors and capacitors
together (ss with high res/cap, ff with low). The CML mux's swing is I x R_D, so
a corner where the devices are slow and the poly resistors low (or the other way
round) is where the swing can fall short of what the current cell needs to
switch fully. This script runs block decks at the three corners and at two
cross corners:

    ss_1v71_85C_rlow   ss devices, 1.71 V, 85 C, res low, cap low
    ff_1v89_0C_rhigh   ff devices, 1.89 V, 0 C, res high, cap high

and prints the mux swing (benches/blocks/cmlmux4_tb.sp, swing_se_mv) against
the current cell's 99 % steering step (benches/blocks/icell_tb.sp,
dvin_99pct_mv) at each corner, with the margin between them.

    python3 benches/crosscorner.py                       # the swing table, five corners
    python3 benches/crosscorner.py DECK CORNER [--dir D]  # one block deck at one corner

One ngspice run at a time, one thread a run (benches/spicerun.py), run folders
under build/out/cross/. It exits non-zero when a run fails or a figure is missing.
The header is written here the way benches/corners.py writes its own: the kit's
combined model set loaded file by file, with the device corner and the res/cap
corner chosen apart.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import spicerun  # noqa: E402

import corners  # noqa: E402

# The specification's corners (signoff/lane.limits.toml) and two cross corners of
# theirs: the slow corner's devices, supply and temperature with low resistors and
# capacitors, and the fast corner's with high ones.
_FLIP = {"high": "low", "low": "high"}
CORNERS = dict(corners.CORNERS)
CROSS = ("ss_1v71_85C_rlow", "ff_1v89_0C_rhigh")
for _name, _base in zip(CROSS, ("ss_1v71_85C", "ff_1v89_0C")):
    _p, _v, _t, _r, _c = corners.CORNERS[_base]
    CORNERS[_name] = (_p, _v, _t, _FLIP[_r], _FLIP[_c])


def header(corner, seed=1):
    """The model header text of one corner of CORNERS; KeyError on an unknown one."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    return corners.header_of(corner, *CORNERS[corner], seed=seed)


def build(deck_path, corner):
    """Deck text: header, the spice/ cells the deck's '* cells:' line names, the deck."""
    with open(deck_path) as f:
        body = f.read()
    m = re.search(r"^\*\s*cells:\s*(.+)$", body, re.M)
    if not m:
        raise ValueError(f"{deck_path} has no '* cells:' line")
    parts = [f"* block bench {os.path.basename(deck_path)} at {corner}\n", header(corner)]
    for cell in m.group(1).split():
        with open(os.path.join(ROOT, "spice", cell + ".sp")) as f:
            parts.append(f.read() + "\n")
    parts.append(body.split("\n", 1)[1] if body.startswith("*") else body)
    return "".join(parts)


def run_deck(deck_path, corner, workdir=None):
    """Run one block deck at one corner; return its figures (name -> value)."""
    name = os.path.splitext(os.path.basename(deck_path))[0]
    workdir = workdir or os.path.join(ROOT, "build", "out", "cross", name, corner)
    log = spicerun.run(build(deck_path, corner), workdir)
    return spicerun.figures(log)


def swing_table(corners=tuple(CORNERS)):
    """Rows (corner, swing_mv, steer99_mv, margin_mv) of mux swing against the
    icell's 99 % steering step."""
    mux = os.path.join(HERE, "blocks", "cmlmux4_tb.sp")
    cell = os.path.join(HERE, "blocks", "icell_tb.sp")
    rows = []
    for c in corners:
        (swing,) = spicerun.need(run_deck(mux, c), "swing_se_mv")
        (steer,) = spicerun.need(run_deck(cell, c), "dvin_99pct_mv")
        rows.append((c, swing, steer, swing - steer))
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("deck", nargs="?")
    ap.add_argument("corner", nargs="?")
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    try:
        if a.deck:
            if not a.corner:
                ap.error("a deck needs a corner")
            for k, v in run_deck(a.deck, a.corner, a.dir).items():
                print(f"{k} = {v:.6g}")
            return
        print(f"{'corner':<18} {'mux swing mV':>13} {'icell 99 % mV':>14} {'margin mV':>10}")
        for c, s, t, m in swing_table():
            print(f"{c:<18} {s:13.1f} {t:14.1f} {m:10.1f}")
            print(f"swing_margin_mv_{c} = {m:.1f}")
    except (spicerun.SpiceError, KeyError, ValueError, RuntimeError) as e:
        print(f"FAILED: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
