"""Write docs/datasheet.md: the Adsteer lane's datasheet, generated from
signoff's own outputs of the last whole runs and from the model runs.

    python3 docs/datasheet.py          # make datasheet: rewrites docs/datasheet.md

Inputs (each must exist; a missing file, section or figure, or a line that
can't be read, stops the generator with an error and writes nothing):
- build/signoff/lane/spec/{table.md,values.csv} and each bench run's
  command.log and figures.txt there (`signoff run signoff/lane.toml`, whole);
- build/signoff/txout/spec/{table.md,values.csv} and report.json (`signoff run
  signoff/txout.toml`, whole);
- build/train_channels/table.md (`make train-channels`);
- build/ber/figures.txt (`make ber`);
- the locked limits signoff/lane.limits.toml, signoff/txout.toml, and the pin
  and register tables of docs/architecture.md and docs/registers.md.

It judges nothing: verdicts are signoff's words, figures are copied with the
run that made them, and the source of each row (model, schematic, extracted)
is what the bench's runs say they simulated (docs/results_table.py). The
sections that are prose (what the IP is, what is not verified) are this file's
own text.
"""
import argparse
import json
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import results_table  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import lane as lane_bench  # noqa: E402
from lanemeas import supply  # noqa: E402

# The lane's own decoupling, as spice/decap.sp's header sizes it (its finger
# figures from benches/decap_char.py at tt); tests/test_datasheet.py holds the
# two to the same numbers.
DECAP_C_PF = 300
DECAP_DAMPED_PF = 240
DECAP_R_OHM = 2.3
DECAP_AREA_MM2 = 0.055

CORNER_NAMES = ("tt_1v80_25C", "ss_1v71_85C", "ff_1v89_0C")


class DatasheetError(ValueError):
    """An input is missing or can't be read."""


def _read(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"missing input {os.path.relpath(path, ROOT)}")
    with open(path) as f:
        return f.read()


def md_section(path, heading):
    """The lines of a markdown file from `heading` (exact line) up to the next
    heading of the same or a higher level, heading excluded."""
    lines = _read(path).splitlines()
    try:
        i = lines.index(heading)
    except ValueError:
        raise DatasheetError(f"{os.path.relpath(path, ROOT)} has no section {heading!r}")
    level = len(heading) - len(heading.lstrip("#"))
    out = []
    for l in lines[i + 1:]:
        m = re.match(r"^(#+) ", l)
        if m and len(m.group(1)) <= level:
            break
        out.append(l)
    return "\n".join(out).strip()


def md_table(text, first_cell):
    """The markdown table in text whose header's first cell is first_cell."""
    lines = text.splitlines()
    for i, l in enumerate(lines):
        cells = [c.strip() for c in l.strip().strip("|").split("|")]
        if l.startswith("|") and cells and cells[0] == first_cell:
            j = i
            while j < len(lines) and lines[j].startswith("|"):
                j += 1
            return "\n".join(lines[i:j])
    raise DatasheetError(f"no table with first column {first_cell!r}")


def figures(path):
    """{name: value} of 'name = number' lines; '#' lines are comments."""
    out = {}
    for l in _read(path).splitlines():
        if not l.strip() or l.startswith("#"):
            continue
        m = re.match(r"^\s*([A-Za-z_][\w+\-]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", l)
        if not m:
            raise DatasheetError(f"{os.path.relpath(path, ROOT)}: unread line {l!r}")
        out[m.group(1)] = float(m.group(2))
    return out


def log_figures(path):
    """{name: value} of the 'name = number' lines of a bench's command.log (its
    other lines are the bench's progress and comments); DatasheetError when it
    holds none."""
    out = {}
    for l in _read(path).splitlines():
        m = re.match(r"^([A-Za-z_][\w]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", l.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    if not out:
        raise DatasheetError(f"{os.path.relpath(path, ROOT)}: no figure line")
    return out


def need(figs, name, where):
    if name not in figs:
        raise DatasheetError(f"{where}: no figure {name}")
    return figs[name]


def corners(limits_path):
    with open(limits_path, "rb") as f:
        d = tomllib.load(f)
    rows = ["| corner | process | supply | temperature | resistors, capacitors |",
            "|---|---|---|---|---|"]
    for c in d["corner"]:
        rows.append(f"| `{c['name']}` | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C | "
                    f"{c.get('res', 'typical')}, {c.get('cap', 'typical')} |")
    return "\n".join(rows)


# The points at which rows judge the duty correction of a bench-injected 45 / 55 %
# clock: (row, the file that holds it, the point in words)
DUTY_POINTS = (("duty", "signoff/lane.limits.toml", "the three corners above"),
               ("duty_hot_typical", "signoff/lane.toml",
                "typical devices, 85 C, at 1.80 V and at 1.89 V"),
               ("duty_hot_fast", "signoff/lane.limits.toml", "fast devices, 1.89 V, 85 C"))


def duty_judged(run):
    """The sentence that says where the rows judge the duty correction of a 45 /
    55 % clock, each point with signoff's verdict of that run; DatasheetError when
    a row named in DUTY_POINTS is in neither file."""
    ver = results_table.verdicts(os.path.join(run, "spec", "table.md"))
    parts = []
    for row, rel, where in DUTY_POINTS:
        with open(os.path.join(ROOT, rel), "rb") as f:
            about = {x["name"]: x["about"] for x in tomllib.load(f).get("spec", [])}
        if row not in about:
            raise DatasheetError(f"{rel} has no row {row}")
        parts.append(f"at {where} (row `{row}`: {ver.get(about[row], 'not in this run')})")
    return ("Duty correction of a bench-injected 45 / 55 % clock on the 1 GHz phases is "
            "judged " + "; ".join(parts) + ". No row judges it at the other crossings of "
            "process, supply and temperature: slow devices at 0 C are run outside the "
            "sign-off by `make duty-cross` only, the other crossings not at all.")


def txout_section(run):
    """The drawn output stage: signoff/txout.toml's verdict, its checks, area and
    its row."""
    rep = json.loads(_read(os.path.join(run, "report.json")))
    verdict = rep.get("verdict")
    checks = rep.get("checks", {})
    if not verdict or not isinstance(checks, dict):
        raise DatasheetError("build/signoff/txout/report.json has no verdict or checks")
    lines = [f"signoff/txout.toml (kind analog), last whole run: `SIGNOFF {verdict.upper()}`."]
    for name in ("drc", "lvs", "pex", "spec", "faults"):
        c = checks.get(name)
        if not isinstance(c, dict) or "status" not in c:
            raise DatasheetError(f"build/signoff/txout/report.json: no check {name}")
        lines.append(f"- {name}: {c['status']}" + (
            f", {len(c.get('items', []))} item(s)" if c.get("items") else ""))
    area = rep.get("figures", {}).get("txout.area_um2")
    if area is None:
        raise DatasheetError("build/signoff/txout/report.json: no figure txout.area_um2")
    lines.append(f"- area (signoff's `txout.area_um2`): {area:.0f} um2")
    vals = results_table.values(os.path.join(run, "spec", "values.csv"))
    rlm = vals.get("rlm")
    if not rlm:
        raise DatasheetError("build/signoff/txout/spec/values.csv: no row rlm")
    cells = " / ".join(f"{rlm[c][0][0]:.4f}" for c in CORNER_NAMES)
    lines.append(f"- row `rlm` (txout alone, extracted, bench rlm `benches/txout_rlm.sp`): "
                 f"at least 0.92; {cells} at tt / ss / ff")
    return "\n".join(lines)


def lane_figures_table(run):
    """Bench lane's own figures at each corner (figures.txt of each run)."""
    rows = [("PRBS7 bits / errors", lambda f: f"{need(f, 'prbs_bits', 'lane'):.0f} / "
                                              f"{need(f, 'prbs_errors', 'lane'):.0f}"),
            ("codes found on the model: DCC / post", lambda f: f"{need(f, 'dcc_code', 'lane'):.0f} / "
                                                               f"{need(f, 'post_code', 'lane'):.0f}"),
            ("training, word clocks", lambda f: f"{need(f, 'train_cycles', 'lane'):.0f}"),
            ("smallest eye height / width", lambda f: f"{need(f, 'eye_height_mv', 'lane'):.1f} mV / "
                                                      f"{need(f, 'eye_width_ui', 'lane'):.2f} UI"),
            ("model eye on the same bits, error", lambda f: f"{need(f, 'model_eye_height_mv', 'lane'):.1f} mV, "
                                                            f"{need(f, 'model_error_pct', 'lane'):.2f} %"),
            ("energy, lane supply and reference", lambda f: f"{need(f, 'energy_pj_per_bit', 'lane'):.2f} pJ/bit"),
            ("far-end termination supply's share (estimate)",
             lambda f: f"{need(f, 'energy_farend_pj_per_bit', 'lane'):.2f} pJ/bit"),
            ("retimer setup / hold", lambda f: f"{need(f, 'setup_margin_ps', 'lane'):.1f} / "
                                               f"{need(f, 'hold_margin_ps', 'lane'):.1f} ps"),
            ("main-mux setup / post-mux hold", lambda f: f"{need(f, 'mux_setup_ps', 'lane'):.1f} / "
                                                         f"{need(f, 'post_hold_ps', 'lane'):.1f} ps")]
    figs = {c: figures(os.path.join(run, "spec", "lane", c, "figures.txt")) for c in CORNER_NAMES}
    out = ["| bench lane | " + " | ".join(CORNER_NAMES) + " |", "|---|---|---|---|"]
    for label, fn in rows:
        out.append(f"| {label} | " + " | ".join(fn(figs[c]) for c in CORNER_NAMES) + " |")
    return "\n".join(out)


def supply_section(run):
    """The package the lane was signed off with, its decoupling, and the ripple
    each corner's bench lane run printed on the lane's vdd pin."""
    rip = {}
    for c in CORNER_NAMES:
        try:
            rip[c] = supply.read_ripple(os.path.join(run, "spec", "lane", c, "figures.txt"))
        except supply.SupplyError as e:
            raise DatasheetError(f"bench lane at {c}: {e}")
    lines = ["Every lane bench (lane, lane12, dutylane) feeds the lane's `vdd` from the",
             "corner's supply through the package it was signed off with: "
             f"{lane_bench.PACKAGE_L_H * 1e9:g} nH in",
             f"series with {lane_bench.PACKAGE_R_OHM:g} ohm (`benches/lane.py` PACKAGE_L_H, "
             "PACKAGE_R_OHM). On chip",
             f"the lane carries its own decoupling, `spice/decap.sp`: {DECAP_C_PF} pF of nfet "
             "gate oxide",
             f"from vdd to vss, {DECAP_DAMPED_PF} pF of it behind {DECAP_R_OHM} ohm of poly "
             f"that damps the package's",
             f"inductance, about {DECAP_AREA_MM2} mm2; the network's impedance peak at the "
             "vdd node is row",
             "pdn_impedance (bench pdn, small signal; it prints the same with the package at "
             "0.5 nH and 2 nH).",
             "In transient no board or package other than this one was simulated.",
             "",
             "| bench lane | " + " | ".join(CORNER_NAMES) + " |", "|---|---|---|---|",
             "| supply ripple on the lane's vdd pin, compared window: peak-to-peak / rms | "
             + " | ".join(f"{rip[c][0]:.1f} / {rip[c][1]:.1f} mV" for c in CORNER_NAMES) + " |"]
    return "\n".join(lines)


def flow_section(run):
    """Bench flow's figures and the logic's power (the figure lines of its run's
    command.log)."""
    import glob
    paths = sorted(glob.glob(os.path.join(run, "spec", "flow", "*", "command.log")))
    if not paths:
        raise DatasheetError("build/signoff/lane/spec/flow/*/command.log: bench flow did not run")
    f = log_figures(paths[0])
    names = [("route_violations", "route DRC violations and unrouted nets", "{:.0f}"),
             ("setup_slack_slow_ns", "setup slack, slow corner", "{:+.3f} ns"),
             ("hold_slack_slow_ns", "hold slack, slow corner", "{:+.3f} ns"),
             ("setup_slack_fast_ns", "setup slack, fast corner", "{:+.3f} ns"),
             ("hold_slack_fast_ns", "hold slack, fast corner", "{:+.3f} ns"),
             ("derate_pct", "on-chip-variation derate applied (read back)", "{:.2f} %"),
             ("logic_power_mw", "logic power (flow's power report, typical)", "{:.2f} mW")]
    out = ["| figure (bench flow) | value |", "|---|---|"]
    for key, label, fmt in names:
        out.append(f"| {label} | {fmt.format(need(f, key, 'flow'))} |")
    return "\n".join(out), need(f, "logic_power_mw", "flow")


def ber_table(path):
    f = figures(path)
    rows = [("sigma_n at the far end, worst level (.noise of the output stage)", "sigma_n_mv", "{:.4f} mV rms"),
            ("duty error of the corrected phases, as time", "dj_duty_ps", "{:.2f} ps"),
            ("pulse skew", "dj_skew_ps", "{:.2f} ps"),
            ("supply noise: bench lane's ripple on the lane's vdd pin, peak-to-peak",
             "supply_noise_pp_mv", "{:.2f} mV"),
            ("supply: delay per mV x that ripple", "dj_supply_ps", "{:.2f} ps"),
            ("deterministic jitter, dual-Dirac peak-to-peak", "dj_ps", "{:.2f} ps"),
            ("random jitter (assumed)", "rj_ps", "{:.2f} ps rms"),
            ("model symbols in the statistics", "model_symbols", "{:.0f}"),
            ("log10 BER estimate at the best phase", "ber_estimate_log10", "{:.1f}"),
            ("eye width at BER 1e-12 (estimate)", "eye_width_ber1e12_ui", "{:.3f} UI")]
    out = ["| ESTIMATE (`make ber`) | " + " | ".join(CORNER_NAMES) + " |", "|---|---|---|---|"]
    for label, key, fmt in rows:
        out.append(f"| {label} | " + " | ".join(
            fmt.format(need(f, f"{key}_{c}", "build/ber/figures.txt")) for c in CORNER_NAMES) + " |")
    return "\n".join(out)


PROSE_WHAT = """Adsteer is one PAM4 transmitter lane for SKY130 1.8 V chips: a 64-bit word at
125 MHz in, 4 GBd (8 Gb/s) on a differential pair out, for chip-to-chip links
across one board. Quarter-rate current-steering DAC transmission with 25 %
pulsed clocks: eight latch-less CMOS 4:1 serialisers, eight retimers on
quadrature 1 GHz phases, four direct 4:1 CML multiplexers, binary MSB / LSB
current cells of 12 mA and a post-cursor cell of up to 4 mA (15 thermometer
steps), 50 ohm on-chip terminations; a duty-cycle corrector (5-bit trim) on the
1 GHz phases fed by an untrimmed duty detector. The logic (SystemVerilog) maps
the word to Gray PAM4, serialises it 2:1 and trains the lane: the duty loop from
the detector, then the post-tap search against the error count that the far end
reports over the register bus. The output stage is drawn in Magic
(`layout/txout.tcl`); the other blocks are hand-written SPICE schematics."""

PROSE_DIAGRAM = """```
 word[63:0] @125 MHz -> RTL: Gray PAM4 map, 2:1 -> tx_data[31:0] @250 MHz (ld)
   -> 8 x ser4 (latch-less 4:1, 250 MHz quadrature) -> 8 x retime (1 GHz phase q)
   -> 4 x cmlmux4 (25 % pulses p0..p3) -> icell x2 (MSB 8 mA), icell x1 (LSB 4 mA),
                                          postcell (MSB+LSB sub-cells, 0..4 mA)
   -> term (50 ohm res_generic_po to vdd) -> padp/padn -> channel -> far end
 ck1g_0..270 -> ckbuf -> dcc (trim[4:0], shared dccbias) -> pulsegen -> p0..p3 ; retimer clocks
                                    '-> dutydet -> dd_up -> logic (duty loop)
 far end: error count at a slicer offset -> registers -> logic (post-tap search)
```"""

PROSE_INTEGRATION = """The output stage `txout` (`layout/txout.tcl`; coordinates in the cell's own um,
the cell -19 .. 222 x -3 .. 203.5) leaves to the level above:

- **vss**, one port in three metal 5 pieces: the left spine (x -19 .. -11,
  y -3 .. 156), the right spine under the pad lines (x 171 .. 177, y -3 ..
  113.4) and the right spine over them (x 171 .. 177, y 135.6 .. 155.5). Tie
  every piece to the chip's vss mesh along its whole length (metal 5 straps or
  a via4 / metal 5 array over each piece, not a single point). The stage's
  tail sources sit at most 2.05 mV above the pins so tied (bench pi: every
  layer from the licons up at the technology LEF's largest resistances, the
  schematic's operating point at tt, full scale, post tap at code 15; the
  mux sources 1.42 mV); the same solve with a piece's pin taken out: the
  upper right piece untied, still 2.05 mV (the mux sources 1.81 mV); the left
  piece alone, 3.15 mV, over the specification's 3 mV. The bias (`spice/bias.sp`) must take its reference on
  the same vss.
- **vdd**, one port in two metal 5 pieces: the vdd spine (x 218 .. 222, y 70 ..
  181.25) and the left end of the mux row's vdd strap (x -19 .. -11, y 176.4
  .. 181.9), each tied along its length.
- The supply straps of the level above carry the stage's whole current, about
  22 mA on each supply (16 mA of current cells at code 15, four muxes of
  1.46 mA), at their own density limit; inside the stage every via array and
  wire on a DC path is sized at half the technology LEF's limit (bench pi,
  row em_density, in the CI run of tree 5240f62: at most 49.1 % of it at ff, the
  mux output lines under a held level, the muxes' own lines, the LEF's rms
  limits and the tech file's high licon variant included).
- **padp, padn** (metal 5, x 213 .. 214 at the end of each pad line): each
  carries up to 16 mA DC (code 15, every unit on one pad); the route to the
  bond pad must carry that. The stage has no protection of its own: each pad
  goes straight to the drains of ten 0.15 um LVT switches (`nfet_01v8_lvt`) and
  to its 50 ohm termination (poly resistors to vdd); the switch row sits in a
  p+ tap ring on vss. The pad ring must give each pad a diode to vdd and one to
  vss with a clamp between vdd and vss, and the diodes' capacitance with the
  pad's own and its route must stay within the 200 fF a pad that the channel
  model and row `return_loss` count. No series resistor: it would sit in the
  50 ohm termination's path."""

PROSE_NOT_VERIFIED = """- The transistor runs are noiseless and short: 256 PRBS7 bits a corner prove
  that the lane carries data there, not an error rate. The error rates above
  are estimates from the model with the noise and jitter they state, one of
  them an assumption (random jitter); the supply noise is bench lane's ripple
  through the package at each corner.
- Only the output stage is drawn and extracted, capacitance only; the clock
  path, serialisers, retimers and bias are schematics with estimated wire
  loads. Not checked on the layout: antennas, density, electromigration by a
  tool (sized by hand against the kit's technology LEF), LVS above the stage.
- Mismatch is simulated at the typical corner only (five samples for RLM, ten
  for the corrected duty); the cross corners of devices and resistors only in
  block benches (`make sweep-cross`).
- Benches levels and taps drive the output stage with bench streams and pulses
  timed at the typical corner's figures, at every corner.
- The model does not model the serialisers' and retimers' delays beyond their
  latency, noise, jitter or mismatch outside the clock path. Its agreement with
  the transistor lane is judged on the nominal channel at every corner and on the
  12 dB ladder at the typical corner (rows model_agreement and
  model_agreement_12db above); on the 4 dB ladder, which no row judges, it read
  15.4 % high in one run at the typical corner (benches/lane.py lane --channel
  4db, DCC 13 / post 5, extracted output stage; an earlier tree with the lane's
  earlier DCC, not rerun).
- The logic's power comes from the flow's power report at the activity its
  script sets, not from a simulation of the gates."""


def missed_bullet(run, limits):
    """The bullet of "What is not verified" that names every row missed: those the
    run judged missed, and those it gave no value that signoff/pending lists as
    missed, with the figure on record (docs/results_table.py missed_rows())."""
    rows = results_table.missed_rows(run, limits)
    if not rows:
        return "- No row of the specification is missed in this run or on record."
    return "- Rows missed: " + "; ".join(f"`{name}`, {what}" for name, what in rows) + "."


def build(args):
    lane_run = args.lane_run
    txout_run = args.txout_run
    limits = os.path.join(ROOT, "signoff", "lane.limits.toml")
    rows = results_table.table(lane_run, limits)
    flow_tab, logic_mw = flow_section(lane_run)
    lane_tab = lane_figures_table(lane_run)
    supply_tab = supply_section(lane_run)
    tt = figures(os.path.join(lane_run, "spec", "lane", "tt_1v80_25C", "figures.txt"))
    e_lane = need(tt, "energy_pj_per_bit", "lane tt")
    e_fe = need(tt, "energy_farend_pj_per_bit", "lane tt")
    e_logic = logic_mw * 1e-3 / 8e9 * 1e12
    train = _read(args.train).strip()
    if not train.startswith("|"):
        raise DatasheetError(f"{args.train}: not a markdown table")
    ber = ber_table(args.ber)
    pins_lane = md_table(md_section(os.path.join(ROOT, "docs", "architecture.md"),
                                    "## Levels above: ports"), "level")
    clock_inputs = md_section(os.path.join(ROOT, "docs", "architecture.md"),
                              "### The clock inputs at the lane's pins")
    pins_logic = md_table(md_section(os.path.join(ROOT, "docs", "registers.md"),
                                     "## Pins of `adsteer_tx`"), "pin")
    regs = md_table(md_section(os.path.join(ROOT, "docs", "registers.md"),
                               "## Register map (16-bit registers, 6-bit addresses)"), "addr")
    parts = [
        "# Adsteer PAM4 transmitter lane: datasheet",
        "",
        "Generated by `docs/datasheet.py` (`make datasheet`) from signoff's outputs of the",
        "last whole `signoff run` of `signoff/lane.toml` and `signoff/txout.toml`",
        "(build/signoff/lane, build/signoff/txout), `make train-channels`",
        "(build/train_channels/table.md) and `make ber` (build/ber/figures.txt); do not",
        "edit. Verdicts are signoff's words, except that a row the run did not measure",
        "and `signoff/pending` gives as missed says so in the pending list's words; each",
        "figure names the bench that made it.",
        "",
        "## What the IP is",
        "",
        PROSE_WHAT,
        "",
        PROSE_DIAGRAM,
        "",
        "## Pins",
        "",
        "The lane (`spice/lane.sp`, transistors) and the levels below it:",
        "",
        pins_lane,
        "",
        "### The clock inputs: where the 250 MHz phases and `ld` sit against the 1 GHz phases",
        "",
        clock_inputs,
        "",
        "The logic `adsteer_tx` (`rtl/`):",
        "",
        pins_logic,
        "",
        "### Integrating the output stage: supply pins, strapping, pads",
        "",
        PROSE_INTEGRATION,
        "",
        "## Register map",
        "",
        regs,
        "",
        "## Operating conditions",
        "",
        "Supply 1.8 V +- 5 %, temperature 0 to 85 C. The rows below are judged at the",
        "corners of the specification (`signoff/lane.limits.toml`); a row that names",
        "other points is judged there only:",
        "",
        corners(limits),
        "",
        duty_judged(lane_run),
        "",
        "## Supply and package",
        "",
        supply_tab,
        "",
        "## Specification rows",
        "",
        "Every row of the specification with its limit, its value at each corner, signoff's",
        "verdict and the source of the figure:",
        "",
        rows,
        "",
        "The drawn output stage on its own:",
        "",
        txout_section(txout_run),
        "",
        "## Bench lane at every corner",
        "",
        "Bench lane (`benches/lane.py lane`) of that signoff run at each corner: the",
        "output stage extracted (capacitance only), the other blocks schematics with",
        "`spice/lane.sp`'s wire-load estimates, the nominal channel, the codes the logic",
        "found on the model; 256 bits a corner, noiseless: no error rate.",
        "",
        lane_tab,
        "",
        "## Energy",
        "",
        f"Lane supply and reference current {e_lane:.2f} pJ/bit at tt (the row); the far-end",
        f"termination supply's share {e_fe:.2f} pJ/bit more (an estimate); the logic",
        f"{e_logic:.2f} pJ/bit ({logic_mw:.2f} mW at 8 Gb/s, bench flow): {e_lane + e_logic:.2f} pJ/bit",
        f"with the logic, {e_lane + e_logic + e_fe:.2f} pJ/bit with both.",
        "",
        "## The logic's flow (bench flow, sky130hd, stock OpenROAD flow)",
        "",
        flow_tab,
        "",
        "## Training across a family of channels (model)",
        "",
        "The real RTL trains on the real-number model, its block simulations at each",
        "corner on the extracted output stage, on the project's own ladders",
        "(`benches/channel/channel_gen.py`); the model is noiseless:",
        "",
        train,
        "",
        "## Bit-error rate: an estimate from the model",
        "",
        "`make ber` (`benches/ber.py`) at each corner: the model with its block",
        "simulations on the extracted output stage, at the codes the logic found on",
        "the nominal channel; noise from a `.noise` run of the extracted stage with",
        "bias, channel and far end, jitter from the transistor clock path's edges and",
        "bench lane's supply ripple, one figure assumed (marked). An estimate, not a",
        "measured rate.",
        "",
        ber,
        "",
        "## Plots",
        "",
        "| plot | made by |",
        "|---|---|",
        "| ![](channel_loss.png) channel loss | `make channel` |",
        "| ![](eye_ss_1v71_85C.png) far-end eye, ss | `benches/lane.py lane --remeasure --plot` on bench lane's run |",
        "| ![](eye_tt_1v80_25C.png) far-end eye, tt | the same |",
        "| ![](bathtub.png) bathtub estimate | `make ber` |",
        "| ![](training_tt.png) training trace, nominal channel | `benches/plot_training.py` |",
        "| ![](training_channels_tt.png) training across the channel family | `make train-channels` |",
        "| ![](layout_txout.png) output stage layout | `make layout-png` |",
        "",
        "## What is not verified",
        "",
        PROSE_NOT_VERIFIED,
        missed_bullet(lane_run, limits),
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lane-run", default=os.path.join(ROOT, "build", "signoff", "lane"))
    ap.add_argument("--txout-run", default=os.path.join(ROOT, "build", "signoff", "txout"))
    ap.add_argument("--train", default=os.path.join(ROOT, "build", "train_channels", "table.md"))
    ap.add_argument("--ber", default=os.path.join(ROOT, "build", "ber", "figures.txt"))
    ap.add_argument("--out", default=os.path.join(HERE, "datasheet.md"))
    a = ap.parse_args(argv)
    try:
        text = build(a)
    except (DatasheetError, OSError, ValueError, KeyError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
