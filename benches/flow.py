"""Bench flow (no corner): the logic through the stock OpenROAD flow, then judged.

    python3 benches/flow.py                 # flow and judge (build/flow/work outside signoff)
    python3 benches/flow.py --judge-only    # judge the flow's result already in the work folder
    python3 benches/flow.py --work D        # work folder D

What it does:
  1. runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<root>/flow/config.mk
     WORK_HOME=<work> <work>/logs/sky130hd/adsteer_tx/base/6_report.log` out of
     tree (sky130hd, slow and fast repair corners, one CPU: NUM_CORES = 1 in
     flow/config.mk): every stage of the flow's `finish` up to its final report,
     which writes 6_final.odb (routed, with fill); the GDS merge that `finish`
     adds after it is not made (nothing here reads a GDS);
  2. judges its 6_final.odb one corner a session (flow/judge.tcl): the slow
     Liberty (sky130_fd_sc_hd__ss_100C_1v60) with the kit's OpenRCX max rules,
     then the fast one (ff_n40C_1v95) with the min rules: the route DRC count
     (before extraction), unrouted signal nets, extraction, flow/adsteer_tx.sdc,
     the extraction written as SPEF and read back into the timer, propagated
     clocks, the 5 % derate early and late on cells and nets, worst setup and
     hold slack, and the derate read back from the clock arrivals; the parasitic
     annotation report, the loads of every driver pin's net and the
     unconstrained endpoints;
  3. a third session at the typical Liberty (tt_025C_1v80, nominal rules) gives
     the logic's power with the activity of flow/judge.tcl, written to
     <work>/logic_power.txt;
  4. prints `route_violations`, `setup_slack_slow_ns`, `hold_slack_slow_ns`,
     `setup_slack_fast_ns`, `hold_slack_fast_ns`, `derate_pct`,
     `unannotated_drivers`, `cell_count`, `core_area_um2`, `logic_power_mw`.

`unannotated_drivers`: driver pins that report_parasitic_annotation
-report_unannotated lists (unannotated or partially annotated) and whose net has
at least one load, summed over the slow and fast sessions; an output that drives
no net with a load (a clock-tree dummy load, a tie cell's unused output, an
adder's unused sum) is not counted.

It works in $SIGNOFF_DIR/flow under signoff, else in build/flow/work. It exits
non-zero when the flow or a judge session fails, or a report or a value is
missing or garbled, and when a slack is not a timed path's: OpenSTA's no-path
value (1e30 s, printed as about 1e39 ns), a path report with no path or an
unconstrained one, or an endpoint that no check reaches. It does not fail
because a figure is bad: signoff judges the figures.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW_DIR = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "adsteer_tx.sdc")
JUDGE = os.path.join(FLOW_DIR, "judge.tcl")
DESIGN = "adsteer_tx"
PLATFORM = "sky130hd"
FLOW_VARIANT = "base"       # the flow's default FLOW_VARIANT: its folder under logs/ and results/
DERATE_PCT = 5.0            # what flow/judge.tcl sets; the printed figure is read back

# session tag -> (Liberty corner, OpenRCX rules, mode)
SESSIONS = {
    "slow": ("ss_100C_1v60", "max", "timing"),
    "fast": ("ff_n40C_1v95", "min", "timing"),
    "typical": ("tt_025C_1v80", "nom", "power"),
}
POWER_SESSION = "typical"

# |slack| from here on is no path: OpenSTA's no-path slack is 1e30 s, 1e39 ns as
# worst_slack prints it; no path of this logic is a millisecond long.
NO_PATH_NS = 1.0e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIG_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (" + NUMBER + r")$")


class FlowBenchError(RuntimeError):
    """The flow or a judge session failed, or its output could not be read."""


# ---- parsing ---------------------------------------------------------------------------
def parse_figures(text, names):
    """{name: float} for each of names, from the one `name = number` line of text.

    FlowBenchError when a name is missing, given twice, or its line is garbled (a
    line that starts with `name =` but does not hold one finite number)."""
    found = {}
    for line in text.splitlines():
        s = line.strip()
        for name in names:
            if not re.match(re.escape(name) + r"\s*=", s):
                continue
            m = FIG_LINE.match(s)
            if not m or m.group(1) != name:
                raise FlowBenchError("garbled line for %s: %r" % (name, s))
            if name in found:
                raise FlowBenchError("%s given twice" % name)
            val = float(m.group(2))
            if val != val or val in (float("inf"), float("-inf")):
                raise FlowBenchError("%s is not finite: %r" % (name, s))
            found[name] = val
    missing = [n for n in names if n not in found]
    if missing:
        raise FlowBenchError("missing: " + ", ".join(missing))
    return found


def count_drc_markers(text):
    """Markers of a detailed-router DRC report (drt::check_drc -output_file):
    one `violation type:` line each; an empty report is 0. Anything else that is
    not part of a marker's record fails."""
    count = 0
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if s.startswith("violation type:"):
            count += 1
        elif count == 0:
            raise FlowBenchError("DRC report: line before the first marker: %r" % s)
        elif not re.match(r"^(srcs:|congestion information:|bbox\s*=|comment:)", s):
            raise FlowBenchError("DRC report: unknown line %r" % s)
    return count


def parse_power_total_w(text):
    """Total power in W from OpenSTA's report_power table (the `Total` row's fourth
    number: internal, switching, leakage, total)."""
    rows = [ln.split() for ln in text.splitlines() if ln.strip().startswith("Total")]
    rows = [r for r in rows if len(r) >= 5 and r[0] == "Total"]
    if len(rows) != 1:
        raise FlowBenchError("power report: %d Total rows, expected 1" % len(rows))
    if "(Watts)" not in text:
        raise FlowBenchError("power report: no (Watts) unit in the header")
    try:
        internal, switching, leakage, total = (float(v) for v in rows[0][1:5])
    except ValueError:
        raise FlowBenchError("power report: garbled Total row %r" % " ".join(rows[0]))
    if total < 0 or abs(internal + switching + leakage - total) > 0.02 * max(total, 1e-12):
        raise FlowBenchError("power report: Total row does not add up: %r" % " ".join(rows[0]))
    return total


def check_slack(name, value):
    """value, a worst slack in ns; FlowBenchError when it is OpenSTA's no-path
    value (either sign) rather than a path's slack."""
    if not abs(value) < NO_PATH_NS:
        raise FlowBenchError("%s = %g ns: no path was timed (OpenSTA's no-path slack)"
                             % (name, value))
    return value


def check_path_report(text, what):
    """A report_checks report of the worst path (what names it): FlowBenchError when
    it is empty, finds no path, reports an unconstrained path, or gives no slack."""
    if not text.strip():
        raise FlowBenchError("%s: empty path report" % what)
    if re.search(r"No paths found", text):
        raise FlowBenchError("%s: no path found" % what)
    if re.search(r"\(Path is unconstrained\)|^Path Group: unconstrained", text, re.M):
        raise FlowBenchError("%s: the worst path is unconstrained" % what)
    if not re.search(r"^\s*" + NUMBER + r"\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M):
        raise FlowBenchError("%s: no slack line in the path report" % what)


def report_slack(text):
    """The slack of the first path of a report_checks report, in ns (a report that
    check_path_report has passed)."""
    m = re.search(r"^\s*(" + NUMBER + r")\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if not m:
        raise FlowBenchError("no slack line in the path report")
    return check_slack("path report slack", float(m.group(1)))


UNCONSTRAINED = re.compile(r"^Warning: There (?:are (\d+) unconstrained endpoints|is (1) "
                           r"unconstrained endpoint)\.$")


def count_unconstrained(text):
    """Endpoints in check_setup -verbose -unconstrained_endpoints: an empty report
    is 0; else its warning line and one indented endpoint a line, as many as it
    says. Anything else fails."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        return 0
    m = UNCONSTRAINED.match(lines[0].strip())
    if not m:
        raise FlowBenchError("unconstrained endpoints: unknown line %r" % lines[0])
    n = int(m.group(1) or m.group(2))
    names = lines[1:]
    if len(names) != n or not all(re.match(r"^\s+\S+$", ln) for ln in names):
        raise FlowBenchError("unconstrained endpoints: %d announced, %d listed"
                             % (n, len(names)))
    return n


def _unescape(name):
    """A pin name as report_parasitic_annotation prints it (brackets escaped with a
    backslash) in the form get_full_name gives it."""
    return re.sub(r"\\(.)", r"\1", name)


ANNOTATION_HEAD = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


def parse_unannotated(text):
    """The driver pins of report_parasitic_annotation -report_unannotated: its
    unannotated drivers and its partially unannotated ones (a driver line is
    indented by one space; a partially annotated driver's loads, indented
    deeper, are not drivers). Both sections must be there, in that order, each
    with as many drivers as its count line says."""
    sections = {}
    order = []
    current = None
    for line in text.splitlines():
        if not line.strip():
            continue
        m = ANNOTATION_HEAD.match(line.strip())
        if m:
            current = m.group(2)
            if current in sections:
                raise FlowBenchError("annotation report: %s given twice" % current)
            sections[current] = (int(m.group(1)), [])
            order.append(current)
        elif current is None:
            raise FlowBenchError("annotation report: line before the first count: %r" % line)
        elif re.match(r"^ \S+$", line):
            sections[current][1].append(_unescape(line.strip()))
        elif current == "partially unannotated" and re.match(r"^  +\S+$", line):
            continue
        else:
            raise FlowBenchError("annotation report: unknown line %r" % line)
    if order != ["unannotated", "partially unannotated"]:
        raise FlowBenchError("annotation report: sections %s, expected the unannotated "
                             "and the partially unannotated drivers" % (order or "none"))
    pins = []
    for kind in order:
        n, names = sections[kind]
        if len(names) != n:
            raise FlowBenchError("annotation report: %d %s drivers announced, %d listed"
                                 % (n, kind, len(names)))
        pins += names
    return pins


def parse_driver_loads(text):
    """{pin: loads on its net} from the judge's drivers_TAG.txt: `pin loads` lines
    between comment lines, closed by `# end: N driver pins` with N the number of
    lines. A duplicate, a garbled line or a missing end fails."""
    loads = {}
    end = None
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        if end is not None:
            raise FlowBenchError("drivers: line after the end line: %r" % s)
        m = re.match(r"^# end: (\d+) driver pins$", s)
        if m:
            end = int(m.group(1))
            continue
        if s.startswith("#"):
            continue
        parts = s.rsplit(None, 1)
        if len(parts) != 2 or not parts[1].isdigit():
            raise FlowBenchError("drivers: garbled line %r" % s)
        if parts[0] in loads:
            raise FlowBenchError("drivers: %s given twice" % parts[0])
        loads[parts[0]] = int(parts[1])
    if end is None:
        raise FlowBenchError("drivers: no end line (the list is cut short)")
    if end != len(loads):
        raise FlowBenchError("drivers: end line says %d, %d listed" % (end, len(loads)))
    if not loads:
        raise FlowBenchError("drivers: no driver pin")
    return loads


def count_unannotated(annotation_text, drivers_text):
    """(counted, left out): the drivers the annotation report lists whose net has at
    least one load, and those whose net has none. A listed pin that the drivers'
    list lacks fails."""
    loads = parse_driver_loads(drivers_text)
    counted = left = 0
    for pin in parse_unannotated(annotation_text):
        if pin not in loads:
            raise FlowBenchError("annotation report names %s, which the drivers' list lacks" % pin)
        if loads[pin] > 0:
            counted += 1
        else:
            left += 1
    return counted, left


def worst(values, side):
    """The worst of values: side 'min' for slacks and a derate read back, 'max'
    for violation counts."""
    values = list(values)
    if not values:
        raise FlowBenchError("no value to pick the worst of")
    return min(values) if side == "min" else max(values)


TIMING_NAMES = ("signal_nets", "unrouted_nets", "setup_slack_ns", "hold_slack_ns",
                "derate_pins", "derate_late_pct", "derate_early_pct", "cell_count",
                "core_area_um2", "instances")


def judge(sessions, drc_counts, unannotated, power_w):
    """The bench's figures from the parsed sessions.

    sessions: {"slow": figures, "fast": figures} (parse_figures of TIMING_NAMES);
    drc_counts: {"slow": n, "fast": n} markers of each session's check_drc;
    unannotated: {"slow": n, "fast": n} unannotated drivers of nets with a load;
    power_w: the typical session's total power in W."""
    for tag in ("slow", "fast"):
        if tag not in sessions or tag not in drc_counts or tag not in unannotated:
            raise FlowBenchError("session %s missing" % tag)
        for name in ("setup_slack_ns", "hold_slack_ns"):
            check_slack("%s (%s)" % (name, tag), sessions[tag][name])
    s, f = sessions["slow"], sessions["fast"]
    if s["cell_count"] != f["cell_count"] or s["unrouted_nets"] != f["unrouted_nets"]:
        raise FlowBenchError("the two sessions read different layouts")
    if s["signal_nets"] < 1 or s["cell_count"] < 1:
        raise FlowBenchError("empty layout")
    violations = worst([drc_counts["slow"], drc_counts["fast"]], "max") \
        + worst([s["unrouted_nets"], f["unrouted_nets"]], "max")
    derate = worst([s["derate_late_pct"], s["derate_early_pct"],
                    f["derate_late_pct"], f["derate_early_pct"]], "min")
    if power_w <= 0:
        raise FlowBenchError("logic power not positive: %g W" % power_w)
    return {
        "route_violations": int(violations),
        "setup_slack_slow_ns": s["setup_slack_ns"],
        "hold_slack_slow_ns": s["hold_slack_ns"],
        "setup_slack_fast_ns": f["setup_slack_ns"],
        "hold_slack_fast_ns": f["hold_slack_ns"],
        "derate_pct": round(derate, 2),
        "unannotated_drivers": int(unannotated["slow"] + unannotated["fast"]),
        "cell_count": int(s["cell_count"]),
        "core_area_um2": s["core_area_um2"],
        "logic_power_mw": power_w * 1e3,
    }


def format_figures(fig):
    out = ["route_violations = %d" % fig["route_violations"]]
    for n in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
              "hold_slack_fast_ns"):
        out.append("%s = %.4f" % (n, fig[n]))
    out.append("derate_pct = %.2f" % fig["derate_pct"])
    out.append("unannotated_drivers = %d" % fig["unannotated_drivers"])
    out.append("cell_count = %d" % fig["cell_count"])
    out.append("core_area_um2 = %.1f" % fig["core_area_um2"])
    out.append("logic_power_mw = %.4f" % fig["logic_power_mw"])
    return "\n".join(out)


# ---- running ---------------------------------------------------------------------------
def _env(name):
    val = os.environ.get(name)
    if not val:
        raise FlowBenchError("$%s is not set" % name)
    return val


def final_report_target(work):
    """The flow's make target of its final report (the stock final_report.tcl,
    which writes 6_final.odb): the log file the flow names after the stage."""
    return os.path.join(work, "logs", PLATFORM, DESIGN, FLOW_VARIANT, "6_report.log")


def run_flow(work, log):
    flow_home = _env("FLOW_HOME")
    cmd = ["make", "-f", os.path.join(flow_home, "Makefile"),
           "DESIGN_CONFIG=" + CONFIG, "FLOW_DIR=" + FLOW_DIR, "WORK_HOME=" + work,
           final_report_target(work)]
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        try:
            rc = subprocess.call(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT)
        except OSError as exc:
            raise FlowBenchError("the flow cannot run: %s" % exc)
    if rc != 0:
        raise FlowBenchError("the flow failed (exit %d), see %s" % (rc, log))


def run_session(tag, odb, out):
    lib_corner, rules, mode = SESSIONS[tag]
    pdk = _env("PDK_ROOT")
    lib = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                       "sky130_fd_sc_hd__%s.lib" % lib_corner)
    rcx = os.path.join(pdk, "sky130A", "libs.tech", "openlane",
                       "rules.openrcx.sky130A.%s.calibre" % rules)
    for path in (lib, rcx, odb, SDC, JUDGE):
        if not os.path.isfile(path):
            raise FlowBenchError("missing: " + path)
    env = dict(os.environ, ADSTEER_LIB=lib, ADSTEER_ODB=odb, ADSTEER_RCX=rcx,
               ADSTEER_SDC=SDC, ADSTEER_OUT=out, ADSTEER_TAG=tag, ADSTEER_MODE=mode)
    log = os.path.join(out, "judge_%s.log" % tag)
    with open(log, "w") as fh:
        try:
            rc = subprocess.call(["openroad", "-no_init", "-no_splash", "-threads", "1",
                                  "-exit", JUDGE],
                                 stdout=fh, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
        except OSError as exc:
            raise FlowBenchError("judge session %s cannot run: %s" % (tag, exc))
    with open(log) as fh:
        text = fh.read()
    if rc != 0 or re.search(r"^\[ERROR|^Error:", text, re.M):
        raise FlowBenchError("judge session %s failed (exit %d), see %s" % (tag, rc, log))
    return text


def _read(path):
    if not os.path.isfile(path):
        raise FlowBenchError("missing report: " + path)
    with open(path) as fh:
        return fh.read()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", help="work folder (default $SIGNOFF_DIR/flow or build/flow/work)")
    ap.add_argument("--judge-only", action="store_true",
                    help="judge the flow result already in the work folder")
    args = ap.parse_args(argv)
    if args.work:
        work = os.path.abspath(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "flow")
    else:
        work = os.path.join(ROOT, "build", "flow", "work")
    t0 = time.time()
    c0 = os.times()
    if not args.judge_only:
        if os.path.isdir(work):
            shutil.rmtree(work)     # nothing of an older run is reused
        os.makedirs(work)
        run_flow(work, os.path.join(work, "flow.log"))
    t1 = time.time()
    odb = os.path.join(work, "results", PLATFORM, DESIGN, FLOW_VARIANT, "6_final.odb")
    if not os.path.isfile(odb):
        raise FlowBenchError("the flow left no 6_final.odb in " + work)
    out = os.path.join(work, "judge")
    os.makedirs(out, exist_ok=True)
    sessions, drc, unann, left, paths = {}, {}, {}, {}, {}
    for tag in ("slow", "fast"):
        text = run_session(tag, odb, out)
        sessions[tag] = parse_figures(text, TIMING_NAMES)
        drc[tag] = count_drc_markers(_read(os.path.join(out, "drc_%s.rpt" % tag)))
        for kind in ("setup_path", "hold_path"):
            check_path_report(_read(os.path.join(out, "%s_%s.rpt" % (kind, tag))),
                              "%s %s" % (tag, kind))
        n = count_unconstrained(_read(os.path.join(out, "unconstrained_%s.rpt" % tag)))
        if n:
            raise FlowBenchError("%s: %d unconstrained endpoints (%s)"
                                 % (tag, n, os.path.join(out, "unconstrained_%s.rpt" % tag)))
        unann[tag], left[tag] = count_unannotated(
            _read(os.path.join(out, "annotation_%s.rpt" % tag)),
            _read(os.path.join(out, "drivers_%s.txt" % tag)))
        paths[tag] = {}
        for kind in ("tx_setup", "tx_hold", "cross_setup", "cross_hold"):
            rpt = _read(os.path.join(out, "%s_%s.rpt" % (kind, tag)))
            check_path_report(rpt, "%s %s" % (tag, kind))
            paths[tag][kind] = report_slack(rpt)
    run_session(POWER_SESSION, odb, out)
    power_w = parse_power_total_w(_read(os.path.join(out, "power_%s.rpt" % POWER_SESSION)))
    fig = judge(sessions, drc, unann, power_w)
    with open(os.path.join(work, "logic_power.txt"), "w") as fh:
        fh.write("# the logic's power from bench flow: report_power of 6_final.odb at "
                 "sky130_fd_sc_hd__tt_025C_1v80, OpenRCX nominal rules, activity of "
                 "flow/judge.tcl (word random at 0.0625 transitions/ns a bit, bus quiet, "
                 "clocks at 125 and 250 MHz)\n")
        fh.write("logic_power_mw = %.6f\n" % fig["logic_power_mw"])
    c1 = os.times()
    cpu = (c1.children_user + c1.children_system) - (c0.children_user + c0.children_system)
    print("# work folder: %s" % work)
    print("# flow wall time %.0f s, judge %.0f s, CPU time of flow and judge %.0f s"
          % (t1 - t0, time.time() - t1, cpu))
    for tag in ("slow", "fast"):
        print("# %s: DRC markers %d, unrouted nets %d of %d signal nets, derate read "
              "back late %.4f %% early %.4f %% on %d clock pins"
              % (tag, drc[tag], sessions[tag]["unrouted_nets"], sessions[tag]["signal_nets"],
                 sessions[tag]["derate_late_pct"], sessions[tag]["derate_early_pct"],
                 sessions[tag]["derate_pins"]))
        print("# %s: worst slack to tx_data (falling edge of clk_load) setup %+.4f hold %+.4f "
              "ns; word-to-load crossing setup %+.4f hold %+.4f ns; %d unannotated drivers "
              "of nets with a load, %d more that drive no load"
              % (tag, paths[tag]["tx_setup"], paths[tag]["tx_hold"], paths[tag]["cross_setup"],
                 paths[tag]["cross_hold"], unann[tag], left[tag]))
    print(format_figures(fig))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowBenchError as exc:
        print("flow bench: %s" % exc, file=sys.stderr)
        sys.exit(1)
