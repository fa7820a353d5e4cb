"""Table of make duty-cross: bench duty's figures from each run folder.

    python3 benches/duty_cross_table.py build/duty-cross

Each run of `make duty-cross` leaves a folder CORNER_tTEMP_dutyD (signoff sim's
--out) and beside it that run's printed output, CORNER_tTEMP_dutyD.log. This
script reads corrected_pct, dcc_code and duty_loop_done of each run from the
folder's report.json ("figures"), when there is one, and otherwise from the
'name=value' figures of the bench's line in the log, and prints one markdown row a run. It exits
non-zero when a run's folder or one of the three figures is missing.
"""
import json
import os
import re
import sys

FIGURES = ("corrected_pct", "dcc_code", "duty_loop_done")
RUN = re.compile(r"^(?P<corner>.+)_t(?P<temp>[0-9.]+)_duty(?P<duty>[0-9.]+)$")


def figures_of(folder):
    """The three figures of one run: {name: value}, or None for a missing one."""
    found = {name: None for name in FIGURES}
    report = os.path.join(folder, "report.json")
    if os.path.isfile(report):
        with open(report) as f:
            figs = json.load(f).get("figures", {})
        for key, value in figs.items():
            for name in FIGURES:
                if found[name] is None and key.split(".")[-1].split("@")[0] == name:
                    found[name] = value
    log = folder + ".log"
    if os.path.isfile(log):
        with open(log) as f:
            for line in f:
                for m in re.finditer(r"\b([a-z_]+)=([-+0-9.eE]+)", line):
                    if m.group(1) in found and found[m.group(1)] is None:
                        found[m.group(1)] = float(m.group(2))
    return found


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: duty_cross_table.py DIR")
    top = sys.argv[1]
    runs = sorted(d for d in os.listdir(top) if RUN.match(d) and os.path.isdir(os.path.join(top, d)))
    if not runs:
        sys.exit(f"duty_cross_table: no run folders in {top}")
    print("| devices, supply (corner) | temperature | injected | corrected_pct | dcc_code | duty_loop_done |")
    print("|---|---|---|---|---|---|")
    bad = 0
    for d in runs:
        m = RUN.match(d)
        f = figures_of(os.path.join(top, d))
        cells = ["missing" if f[n] is None else f"{f[n]:g}" for n in FIGURES]
        bad += cells.count("missing")
        print(f"| {m['corner']} | {m['temp']} C | {m['duty']} % | " + " | ".join(cells) + " |")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
