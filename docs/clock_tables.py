"""Print the README's clock-phase tables from a sign-off run's bench duty folders.

    python3 docs/clock_tables.py [--run build/signoff/lane]     # markdown on stdout

For each run folder of bench duty (spec/duty/CORNER_duty_in_pct_D[_quad_err_ps_Q][_temp_T]
[_vdd_V][_sample_N] under the run; a folder named otherwise stops it) it reads the
bench's own figures.txt: the code found, the four
corrected duties (k0 / k90 / k180 / k270), the four slot widths and overlaps at
the pulse generator's outputs, the slot skew and the smallest overlap; and for
bench dutytemp (spec/dutytemp/CORNER) the code held and the worst duty at each
temperature. It computes nothing beyond ordering the rows: every figure is the
bench's. A run whose bench exited (training not done, say) shows the one line it
exited with, the last line of its command.log that names the bench ('lane bench:
bench ...'; its progress lines do not). It fails when a folder
holds neither, or a line it needs cannot be read, so a table never shows a run that
did not finish as if it had.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLDER = re.compile(r"^(?P<corner>[a-z]{2}_\dv\d\d_\d+C)_duty_in_pct_(?P<duty>[\d.]+)"
                    r"(?:_quad_err_ps_(?P<quad>-?[\d.]+))?(?:_temp_(?P<temp>[\d.]+))?"
                    r"(?:_vdd_(?P<vdd>[\d.]+))?(?:_sample_(?P<sample>\d+))?$")
NUM = r"([-+]?\d+(?:\.\d*)?)"


class TableError(ValueError):
    pass


def _figure(text, name, path):
    m = re.search(rf"^{name} = {NUM}\s*$", text, re.M)
    if not m:
        raise TableError(f"{path}: no line '{name} = ...'")
    return float(m.group(1))


def _four(text, pattern, path, what):
    m = re.search(pattern + r" = " + r" / ".join([NUM] * 4), text)
    if not m:
        raise TableError(f"{path}: no {what}")
    return [float(m.group(i)) for i in range(1, 5)]


def duty_run(path):
    """The figures of one bench duty run folder: {code, duties, worst, widths,
    overlaps, skew, overlap} (widths and overlaps None when the run had no drawn
    pulse lines)."""
    f = os.path.join(path, "figures.txt")
    if not os.path.exists(f):
        # a bench that exited prints its one line last in its command.log
        log = os.path.join(path, "command.log")
        last = [ln.strip() for ln in open(log)] if os.path.exists(log) else []
        # the line a bench exits with names the bench ("lane bench: bench duty at ...",
        # "lane bench: bench duty failed: ..."); its progress lines do not
        last = [ln for ln in last if ln.startswith("lane bench: bench ")]
        if not last:
            raise TableError(f"{path}: no figures.txt and no bench line in command.log (the "
                             "run did not finish)")
        return {"failed": last[-1][len("lane bench: "):]}
    text = open(f).read()
    r = {"code": int(_figure(text, "dcc_code", f)),
         "worst": _figure(text, "corrected_pct", f),
         "duties": _four(text, r"k0 / k90 / k180 / k270", f, "corrected duties")}
    if re.search(r"^slot_skew_ps = ", text, re.M):
        r["skew"] = _figure(text, "slot_skew_ps", f)
        r["overlap"] = _figure(text, "pulse_overlap_ps", f)
        r["widths"] = _four(text, r"slot widths p0 / p1 / p2 / p3", f, "slot widths")
        r["overlaps"] = _four(text, r"overlaps p0-p1 / p1-p2 / p2-p3 / p3-p0", f, "overlaps")
    else:
        r["skew"] = r["overlap"] = r["widths"] = r["overlaps"] = None
    return r


def duty_runs(run):
    """{(corner, duty, temp, sample): duty_run()} of every bench duty folder; a run
    at an `at` supply or quadrature error carries them as 'vdd' and 'quad' (V, ps).
    A folder whose name FOLDER does not read stops it, so no run is left out
    unseen."""
    base = os.path.join(run, "spec", "duty")
    if not os.path.isdir(base):
        raise TableError(f"{base}: no bench duty runs")
    out = {}
    for name in sorted(os.listdir(base)):
        m = FOLDER.match(name)
        if not m:
            raise TableError(f"{os.path.join(base, name)}: a folder name that is not a bench "
                             "duty run's")
        key = (m["corner"], float(m["duty"]), float(m["temp"]) if m["temp"] else None,
               int(m["sample"]) if m["sample"] else 0)
        r = duty_run(os.path.join(base, name))
        r["vdd"] = float(m["vdd"]) if m["vdd"] else None
        r["quad"] = float(m["quad"]) if m["quad"] else None
        key += (r["vdd"], r["quad"])
        out[key] = r
    if not out:
        raise TableError(f"{base}: no bench duty run folder")
    return out


def _j(xs, fmt="{:.2f}"):
    return " / ".join(fmt.format(x) for x in xs)


def mismatch_table(runs):
    rows = ["| injected, sample | code | duties k0 / k90 / k180 / k270 (%) | slot widths p0 / p1 / "
            "p2 / p3 (ps) | slot skew | overlaps p0-p1 / p1-p2 / p2-p3 / p3-p0 (ps) |",
            "|---|---|---|---|---|---|"]
    for (corner, duty, temp, sample, vdd, quad), r in sorted(runs.items(), key=lambda kv: (
            kv[0][0], kv[0][1], kv[0][3])):
        if sample == 0 or temp is not None or vdd is not None or quad is not None:
            continue
        if "failed" in r:
            rows.append(f"| {corner}, {duty:g} %, {sample} | - | the bench exited: {r['failed']} "
                        "| - | - | - |")
            continue
        widths = _j(r["widths"]) if r["widths"] else "-"
        ovl = _j(r["overlaps"]) if r["overlaps"] else "-"
        skew = f"{r['skew']:.2f} ps" if r["skew"] is not None else "-"
        rows.append(f"| {corner}, {duty:g} %, {sample} | {r['code']} | {_j(r['duties'])} | "
                    f"{widths} | {skew} | {ovl} |")
    return "\n".join(rows)


def corner_table(runs):
    rows = ["| corner, injected | code | worst corrected phase | slot skew | smallest overlap |",
            "|---|---|---|---|---|"]
    for (corner, duty, temp, sample, vdd, quad), r in sorted(runs.items(), key=lambda kv: (
            kv[0][0], kv[0][2] or -1, kv[0][4] or -1, kv[0][5] is not None, kv[0][5] or 0,
            kv[0][1])):
        if sample:
            continue
        where = corner + (f" at {temp:g} C" if temp is not None else "") + (
            f", {vdd:g} V" if vdd is not None else "") + (
            f", 90 / 270 degree phases {quad:+g} ps" if quad is not None else "")
        if "failed" in r:
            rows.append(f"| {where}, {duty:g} % | - | the bench exited: {r['failed']} | - | - |")
            continue
        skew = f"{r['skew']:.2f} ps" if r["skew"] is not None else "-"
        ovl = f"{r['overlap']:.2f} ps" if r["overlap"] is not None else "-"
        rows.append(f"| {where}, {duty:g} % | {r['code']} | {r['worst']:.2f} % | {skew} | {ovl} |")
    return "\n".join(rows)


def dutytemp_table(run):
    base = os.path.join(run, "spec", "dutytemp")
    if not os.path.isdir(base):
        raise TableError(f"{base}: no bench dutytemp run")
    rows = ["| corner | temperature | code at the move / held after 20 000 word clocks | tracking "
            "steps | transistor duties k0 / k90 / k180 / k270 (%) |", "|---|---|---|---|---|"]
    for name in sorted(os.listdir(base)):
        f = os.path.join(base, name, "figures.txt")
        if not os.path.exists(f):
            raise TableError(f"{os.path.join(base, name)}: no figures.txt")
        text = open(f).read()
        got = re.findall(r"^# (\d+) C: code held (\d+) after \d+ word clocks of mission mode "
                         r"\(code (\d+) when the temperature moved, (\d+) tracking steps.*?"
                         r"k0 / k90 / k180 / k270 = ([\d. /]+) %", text, re.M)
        if len(got) != 2:
            raise TableError(f"{f}: not the two temperatures' lines")
        for temp, held, moved, steps, duties in got:
            rows.append(f"| {name} | {temp} C | {moved} / {held} | {steps} | {duties.strip()} |")
    return "\n".join(rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "lane"))
    a = ap.parse_args(argv)
    try:
        runs = duty_runs(a.run)
        print("Mismatch samples (bench duty):\n")
        print(mismatch_table(runs))
        print("\nCorners (bench duty):\n")
        print(corner_table(runs))
        print("\nTemperature after training (bench dutytemp):\n")
        print(dutytemp_table(a.run))
    except (TableError, OSError) as e:
        sys.exit(f"clock_tables: {e}")


if __name__ == "__main__":
    main()
