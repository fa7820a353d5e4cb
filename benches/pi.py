"""Bench pi: the drawn output stage's DC network solved from every layer, and
its current densities.

    python3 benches/pi.py                 # under signoff (no corner: see signoff/lane.toml)
    python3 benches/pi.py --dir build/pi/run [--network build/layout/txout_pi.txt]

1. The network: build/layout/txout_pi.txt, which layout/txout.tcl writes as
   it paints (make layout; CI's `make test` and `make signoff` run it before
   the sign-off): every li and metal rectangle, via and contact region and
   device terminal of the DC paths. It holds vss from each tail source (the
   legs', the post slices' and the muxes') to the vss pins; vdd from each mux
   load and termination to the vdd pins; the five common-source paths from
   the legs' cascodes to the switch halves; the pad paths from the switch
   drains to the terminations and pad pins; and each mux's own nets: its
   common-source line (mxcs_M: the tails' drains, their join and riser, the
   line, the pulse switches' sources and links), its four pairs' source links
   (mxs_Mk: a pulse switch's drain, the pair's sources and link) and its two
   output lines (mo_p .. pl_n: the data devices' drains and risers, the line,
   the load's lower contact and head). It leaves out what carries no DC
   current: the gate, bias and pulse lines, the mux outputs' gate lines, the
   substrate taps, the dummy legs and the dummy gate loads. A mux load's poly
   contacts are inside the kit's model of sky130_fd_pr__res_high_po: its path
   starts at the li over them. Missing, older than layout/txout.tcl, garbled
   or unfinished: the bench fails.
2. The currents: one ngspice run of the schematic spice/txout.sp (with bias.sp
   on a 100 uA reference, the pads into the lane's channel and far end, as
   bench levels loads them) at each of the specification's three corners
   (its own supply, temperature and resistor corner), nine operating points a
   run (alter between them): the full-scale level with the post tap at code
   15 (pulse p0 high, every MSB and LSB stream of slot 0 (1, 2) at 1 and of
   slot 3 at 0, so the post muxes, which take slot 3 swapped on p0, steer the
   post cell's current to the main DAC's pad: all 16 mA on one pad line), the
   DC state of every net but the muxes' own; then a held level of each sign
   (every stream at 1, or at 0) with each pulse high in turn, slot k's quarter
   of the period, for the muxes' own nets, whose currents move from slot to
   slot. Each device's current is read (@m[id], @r[i]) and put at its drawn
   device (mapping(): its share by fingers); a drawn terminal with no
   schematic current, or a current read as no number, fails the bench.
3. layout/pi_net.py solves each net at the technology LEF's largest
   resistances (sky130_fd_sc_hd__max.tlef: sheet, cut) and, for licon, which
   the LEF lacks, the Magic tech file's high-resistance variant (extract
   style ngspice(hrhc), whose mcon and via values are the LEF's): 280 ohm a
   cut on n diffusion (ndc: every source and drain stripe, the stage's
   devices being nfets) and 252 ohm on poly (pc: the terminations' heads);
   the pins held at 0 V along their drawn extent. Every net is solved at each
   corner's currents, a DC net once, a mux's net for each of its four slots
   (each sign of the held level apart); an element's average and rms current
   over the slots (a DC net: its current) are judged against the LEF's
   DCCURRENTDENSITY AVERAGE and ACCURRENTDENSITY RMS (metals; the LEF gives a
   cut no rms limit and li1 and licon no limit), the higher share its
   figure, the worst corner and sign each figure's. The LEF states those
   limits at Tj = 90 C (read from its comments and printed); a corner hotter
   than that fails the bench.
4. layout/pi_magic.py cuts two pieces out of the drawing (unit A's
   common-source spine; row 0's vss rail up to the left vss pin piece) and
   compares Magic's own extresist resistance of each with the solver's on
   the same window of the network: printed, and more than 5 % apart fails.

Prints `ground_drop_mv` (the largest tail-source node, the diffusion under
a source stripe's licons, above the vss pins, at the worst corner) and
`em_worst_pct` (the largest share of any wire's width or any via array's
cuts, as in 3), with '#' comment lines: the corners' currents, the worst
element, the five worst, the five worst of the muxes' own nets, every via
array and wire over 50 %, the largest via current while a slot is on (not a
figure: the limits are an average and an rms), the vdd drops, the Magic
cross-check, and notes. Exits 2 with one line on stderr when it cannot make
the figures.
"""
import argparse
import os
import re
import sys

# one thread: the machine is shared (numpy's BLAS would take every core)
for _v in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import config  # noqa: E402
import corners  # noqa: E402
import pi_magic  # noqa: E402
import pi_net  # noqa: E402
from spicerun import SpiceError, run  # noqa: E402

CORNER = "tt_1v80_25C"
# the corners whose currents are solved (the specification's three; each
# figure is the worst of them)
CORNERS = tuple(corners.CORNERS)
NETWORK = os.path.join(ROOT, "build", "layout", "txout_pi.txt")
SCRIPT = os.path.join(ROOT, "layout", "txout.tcl")
TLEF = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__max.tlef")
TECH = os.path.join("sky130A", "libs.tech", "magic", "sky130A.tech")
IREF = 100e-6             # A into bias's iref, as bench levels
VIA_REPORT_PCT = 50.0     # via arrays above this are listed

# the drawn units and their schematic cells (layout/txout.tcl: A and B the MSB
# icells, C the LSB icell, P the post cell's slices)
UNIT_CELL = {"A": "xcell_m0", "B": "xcell_m1", "C": "xcell_l"}
# switch halves: unit, side -> (cell, device, its fingers in the schematic)
SWITCH = {("A", "n"): ("xcell_m0", "xswn", 12), ("A", "p"): ("xcell_m0", "xswp", 12),
          ("B", "n"): ("xcell_m1", "xswn", 12), ("B", "p"): ("xcell_m1", "xswp", 12),
          ("C", "n"): ("xcell_l", "xswn", 12), ("C", "p"): ("xcell_l", "xswp", 12),
          ("M", "n"): ("xpost", "xmn", 8), ("M", "p"): ("xpost", "xmp", 8),
          ("L", "n"): ("xpost", "xln", 4), ("L", "p"): ("xpost", "xlp", 4)}
NF = "msky130_fd_pr__nfet_01v8"
NLVT = "msky130_fd_pr__nfet_01v8_lvt"


class BenchError(Exception):
    pass


def mapping(dev, term, nf):
    """(vector, fraction, sign) of a drawn device terminal: the ngspice vector
    of its schematic device's current, the drawn device's share of it, and the
    sign that turns it into the current flowing from the net into the drawn
    terminal. None when the name is not one of the stage's."""
    m = re.fullmatch(r"([ABC])_t(\d+)", dev)
    if m and term == "s":
        return f"@m.xtx.{UNIT_CELL[m[1]]}.xtail{m[2]}.{NF}[id]", 1.0, -1.0
    m = re.fullmatch(r"([ABC])_k(\d+)", dev)
    if m and term == "d":
        return f"@m.xtx.{UNIT_CELL[m[1]]}.xcas{m[2]}.{NF}[id]", 1.0, 1.0
    m = re.fullmatch(r"P_t([ml])(\d+)", dev)
    if m and term == "s":
        return f"@m.xtx.xpost.xt{m[1]}{m[2]}.{NF}[id]", 1.0, -1.0
    m = re.fullmatch(r"P_c([ml])(\d+)", dev)
    if m and term == "d":
        return f"@m.xtx.xpost.xc{m[1]}{m[2]}.{NF}[id]", 1.0, 1.0
    m = re.fullmatch(r"mx_(m|pm|l|pl)_t([12])([01])", dev)
    if m and term in ("s", "d"):
        return f"@m.xtx.xmux_{m[1]}.xcs.{NF}[id]", nf / 64.0, -1.0 if term == "s" else 1.0
    # a mux's pulse switch (s_k) and data devices (d_k, d_kb): one schematic
    # device of 8 um, drawn as 2 fingers of 4 um
    m = re.fullmatch(r"mx_(m|pm|l|pl)_(s\d|d\db?)", dev)
    if m and term in ("s", "d"):
        return f"@m.xtx.xmux_{m[1]}.x{m[2]}.{NLVT}[id]", 1.0, -1.0 if term == "s" else 1.0
    m = re.fullmatch(r"sw_([ABCML])([np])\d+", dev)
    if m and term in ("s", "d"):
        cell, d, tot = SWITCH[(m[1], m[2])]
        return f"@m.xtx.{cell}.{d}.{NLVT}[id]", nf / float(tot), -1.0 if term == "s" else 1.0
    m = re.fullmatch(r"mx_(m|pm|l|pl)_(rp|rn)", dev)
    if m and term == "r":
        # the load's current, vdd to its output (magnitude: into the load at vdd)
        return f"@r.xtx.xmux_{m[1]}.x{m[2]}.rbody[i]", 1.0, "abs"
    m = re.fullmatch(r"term([pn])", dev)
    if m and term == "r":
        return f"@r.xtx.xterm.xr{m[1]}.rsky130_fd_pr__res_generic_po[i]", 1.0, "abs"
    return None


def is_mux_net(net):
    """A mux's own nets, whose currents move from slot to slot: its
    common-source line, its four pairs' source links, its two outputs."""
    return bool(re.fullmatch(r"mxcs_(m|pm|l|pl)|mxs_(m|pm|l|pl)\d|(mo|lo|pm|pl)_[pn]", net))


# The states of one op run: 'dc' is the full-scale level with the post tap at
# code 15 (pulse p0 high, every MSB and LSB stream of slot 0 (and 1, 2) at 1,
# slot 3 at 0: the post muxes take slot 3 swapped on p0, so all 16 mA of the
# DAC reach one pad), the DC state of every net but the muxes' own; 'h+k' and
# 'h-k' are a held level (every stream at 1, or every stream at 0) with pulse
# p_k high alone: slot k's quarter of the period, each mux's current through
# its slot k devices to one output.
def states():
    out = [("dc", {f"p{q}": q == 0 for q in range(4)},
            {q: q != 3 for q in range(4)})]
    for pol in "+-":
        for k in range(4):
            out.append((f"h{pol}{k}", {f"p{q}": q == k for q in range(4)},
                        {q: pol == "+" for q in range(4)}))
    return out


def source_values(vdd, pulses, data):
    """{source: V} of one state: V{m,l}{q}(b) the streams, Vp{q} the pulses."""
    v = {}
    for q in range(4):
        for s in ("m", "l"):
            v[f"V{s}{q}"] = vdd if data[q] else 0.0
            v[f"V{s}{q}b"] = 0.0 if data[q] else vdd
        v[f"Vp{q}"] = vdd if pulses[f"p{q}"] else 0.0
    return v


def op_deck(header, cells, vdd):
    ms = " ".join(f"m{q} m{q}b" for q in range(4))
    ls = " ".join(f"l{q} l{q}b" for q in range(4))
    t = " ".join(f"t{i}" for i in range(15))
    name, pulses, data = states()[0]
    src = [f"{k} {k[1:].lower()} 0 {v:g}\n" for k, v in source_values(vdd, pulses, data).items()]
    src += [f"Vt{i} t{i} 0 {{vdd}}\n" for i in range(15)]
    return "".join([
        "* bench pi: the DC currents of the output stage, full-scale level, post tap at code 15,\n",
        "* then a held level with each pulse high in turn (alter, below)\n",
        "* ---- models and cells (txout from its schematic, spice/txout.sp); the header sets vdd\n",
        f".include {header}\n.include {cells}\n",
        f".include {os.path.join(HERE, 'channel', 'channel.sp')}\n",
        f".include {os.path.join(HERE, 'farend.sp')}\n",
        "* ---- sources: supplies, streams (slot 0 at +3, slot 3 at -3), p0 high, code 15\n",
        "Vdd vdd 0 {vdd}\nVtt vtt 0 {vdd}\n", "".join(src),
        f"Iref 0 iref {IREF}\nXbias iref vbn vbc vbm vdd 0 bias\n",
        "* ---- the output stage and its loads (bench levels' channel and far end)\n",
        f"Xtx {ms} {ls}\n+ p0 p1 p2 p3 {t}\n+ vbn vbc vbm padp padn vdd 0 txout\n",
        "Xch padp padn fp fn 0 channel\nXfe fp fn vtt farend\n",
        "* ---- analysis\n.option savecurrents\n"])


def control(vecs, vdd):
    """The deck's control block: one op a state, each state's sources set by
    alter, its currents printed after an '#state NAME' line."""
    lines = [".control", "set num_threads=1", "option numdgt=9"]
    prev = None
    for name, pulses, data in states():
        vals = source_values(vdd, pulses, data)
        for k, v in vals.items():
            if prev is not None and prev[k] != v:
                lines.append(f"alter {k.lower()} dc = {v:g}")
        prev = vals
        lines += ["op", f"echo \"#state {name}\""] + [f"print {v}" for v in vecs]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def parse_states(log, vecs):
    """{state: {vector: value}} from an op run's log; every state of states()
    with every vector, else BenchError."""
    got, cur = {}, None
    for line in log.splitlines():
        m = re.match(r"\s*#state (\S+)\s*$", line)
        if m:
            cur = got.setdefault(m[1], {})
            continue
        m = re.match(r"\s*(@\S+\[\w+\])\s*=\s*(\S+)\s*$", line)
        if m:
            if cur is None:
                raise BenchError(f"op run: a value before any state: {line.strip()}")
            try:
                cur[m[1]] = float(m[2])
            except ValueError:
                raise BenchError(f"op run: garbled value: {line.strip()}")
    for name, _, _ in states():
        if name not in got:
            raise BenchError(f"op run printed no state {name}")
        miss = [v for v in vecs if v not in got[name]]
        if miss:
            raise BenchError(f"op run printed no {miss[0]} in state {name}")
    return got


def needs(recs):
    need = {}
    for t in recs["term"]:
        key = (t["dev"], t["t"])
        if key in need:
            continue
        nf = t["nf"] if t["t"] != "r" else 1
        mp = mapping(t["dev"], t["t"], nf)
        if mp is None:
            raise BenchError(f"drawn device {t['dev']} ({t['t']}, net {t['net']}) maps to no schematic device")
        need[key] = mp
    return need


def currents_from_run(recs, work, corner=CORNER):
    """({state: {(device, T): A from the net into the drawn terminal}}, {state:
    {vector: value}}) for every drawn terminal of the network, from one run of
    ops at the corner."""
    need = needs(recs)
    vecs = sorted({v for v, _, _ in need.values()})
    if corner not in corners.CORNERS:
        raise BenchError(f"unknown corner {corner}")
    vdd = corners.CORNERS[corner][1]
    hdr = os.path.join(work, "header.spice")
    with open(hdr, "w") as f:
        f.write(corners.header(corner))
    cells = os.path.join(work, "cells.spice")
    label = config.write_netlist(cells)
    if label != "schematic":
        raise BenchError(f"the cell netlist is {label}, not the schematic")
    deck = op_deck(hdr, cells, vdd) + control(vecs, vdd)
    log = run(deck, work, "op.sp")
    got = parse_states(log, vecs)
    out = {}
    for st, vals in got.items():
        out[st] = {}
        for key, (v, frac, sign) in need.items():
            i = vals[v] * frac
            out[st][key] = abs(i) if sign == "abs" else sign * i
    return out, got


def main(argv=None):
    ap = argparse.ArgumentParser(description="bench pi: the drawn output stage's DC network")
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR/pi, else build/pi/run)")
    ap.add_argument("--network", default=NETWORK)
    ap.add_argument("--lef", default=os.path.join(os.environ.get("PDK_ROOT", ""), TLEF))
    ap.add_argument("--tech", default=os.path.join(os.environ.get("PDK_ROOT", ""), TECH))
    a = ap.parse_args(argv)
    if a.dir:
        work = os.path.abspath(a.dir)
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.environ["SIGNOFF_DIR"], "pi")
    else:
        work = os.path.join(ROOT, "build", "pi", "run")
    try:
        os.makedirs(work, exist_ok=True)
        if not os.path.isfile(a.network):
            raise BenchError(f"no network at {a.network}: run make layout")
        if os.path.abspath(a.network) == NETWORK and os.path.getmtime(a.network) < os.path.getmtime(SCRIPT):
            raise BenchError(f"{a.network} is older than layout/txout.tcl: run make layout")
        tech = pi_net.read_lef_tech(a.lef)
        contact = pi_net.read_tech_contacts(a.tech)
        recs = pi_net.read(a.network)
        hot = [c for c in CORNERS if corners.CORNERS[c][2] > tech["tj"]]
        if hot:
            raise BenchError(f"corner {hot[0]} is hotter than the Tj = {tech['tj']:g} C that the LEF's "
                             "current limits are stated at: they would not hold there")
        runs = {}
        for c in CORNERS:
            d = os.path.join(work, c)
            os.makedirs(d, exist_ok=True)
            runs[c] = currents_from_run(recs, d, c)
        res = report(recs, runs, tech, contact, a)
        if os.path.abspath(a.network) == NETWORK:
            res[-2:-2] = pi_magic.describe(pi_magic.check(os.path.join(work, "magic"), a.network,
                                                          tech=a.tech))
        else:
            res.insert(-2, "# Magic cross-check: not run (a network other than the drawing's: "
                       f"{a.network})")
    except (BenchError, pi_net.NetError, pi_magic.MagicError, SpiceError, OSError, KeyError,
            RuntimeError) as e:
        print(f"pi: {e}", file=sys.stderr)
        return 2
    for line in res:
        print(line)
    return 0


def signed_currents(recs, cur):
    """The terminal currents with the resistor ends' directions: into a
    termination or load at its vdd end, out of it at its other end."""
    out = {}
    for t in recs["term"]:
        key = (t["dev"], t["t"])
        i = cur[key]
        if t["t"] == "r":
            i = abs(i) if t["net"] == "vdd" else -abs(i)
        out[(t["dev"], t["t"], t["net"])] = i
    return out


def net_cases(net, runs):
    """[(case label, [current states])] of one net: each corner's DC state
    for a DC net; for a mux's own net each corner's held level of each sign,
    its four slots."""
    out = []
    for c, (cur, _) in runs.items():
        if is_mux_net(net):
            for pol in "+-":
                out.append((f"{c}, held {pol}3, slots 0..3", [cur[f"h{pol}{k}"] for k in range(4)]))
        else:
            out.append((f"{c}, full scale", [cur["dc"]]))
    return out


def corner_summary(runs):
    """{corner: (mux current A, DAC current A)} from each corner's DC state:
    the main MSB mux's tail and the unit legs' and post slices' tails."""
    out = {}
    for c, (_, got) in runs.items():
        g = got["dc"]
        mux = g.get(f"@m.xtx.xmux_m.xcs.{NF}[id]")
        dac = sum(v for k, v in g.items() if re.search(r"\.(xtail\d+|xt[ml]\d+)\.", k))
        if mux is None or dac == 0:
            raise BenchError(f"{c}: no mux or DAC tail current in the op run")
        out[c] = (mux, dac)
    return out


def report(recs, runs, tech, contact, a):
    sheet, cut, limit, rms = tech["sheet"], tech["cut"], tech["dc"], tech["rms"]
    summ = corner_summary(runs)
    big = max(summ, key=lambda c: (summ[c][0] + summ[c][1], c))
    lines = [f"# pi: {os.path.basename(a.lef)} (sheet " +
             " ".join(f"{k} {v:g}" for k, v in sorted(sheet.items()) if k in pi_net.LEF_LAYER.values()) +
             " ohm/sq; cut " + " ".join(f"{k} {cut[k]:g}" for k in pi_net.LEF_CUT.values()) +
             f" ohm); licon {contact['licon']:g} ohm a contact on n diffusion (the nfets' source and drain "
             f"stripes) and {contact['pcon']:g} on poly (the terminations' heads): the high-resistance "
             f"variant ({pi_net.HIGH}) of {os.path.basename(a.tech)}'s extract section, whose via and mcon "
             "values are the LEF's"]
    lines.append(f"# current limits: the LEF's DCCURRENTDENSITY AVERAGE (the average current) and "
                 f"ACCURRENTDENSITY RMS (the rms current), stated at Tj = {tech['tj']:g} C; "
                 "rms " + " ".join(f"{k} {v:g}" for k, v in sorted(rms.items())) + " mA/um; the LEF gives "
                 "no rms limit for a cut, no limit at all for li1 or licon (listed, not counted)")
    lines.append("# currents: ngspice ops of the schematic at " + ", ".join(CORNERS) +
                 "; every net solved at each corner, each figure the worst corner's. DC nets: the full-scale "
                 "level, post tap at code 15 (all 16 mA on padn); each mux's own nets (common-source line, "
                 "pair links, outputs): a held level of each sign, each pulse high in turn, the average and "
                 "rms over the four slots")
    lines.append("# corners' currents (full-scale op): " + "; ".join(
        f"{c} mux {m * 1e3:.4f} mA, DAC tails {d * 1e3:.3f} mA" for c, (m, d) in summ.items()) +
        f"; the largest in sum: {big}")
    lines.append("# note: a mux load's head (its poly contact) is inside the kit's model of "
                 "sky130_fd_pr__res_high_po; the path starts at the li over it")
    nets = sorted({t["net"] for t in recs["term"]})
    built = {net: pi_net.Network(recs, net, sheet, cut, contact) for net in nets}
    all_els, drops, vdd_drops, pads = [], [], {}, {}
    for net, nw in built.items():
        lists = []
        for label, sts in net_cases(net, runs):
            sc = [{(d, t): i for (d, t, n), i in signed_currents(recs, cur).items() if n == net}
                  for cur in sts]
            pi_net.switched(nw, sc)
            if net == "vss":
                for t in nw.terms:
                    drops.append((nw.term_voltage(t), t["dev"], t["stripe"], t["r"], label))
            elif net == "vdd":
                for t in nw.terms:
                    v = nw.term_voltage(t)
                    k = "mux load" if t["dev"].startswith("mx_") else "termination"
                    if k not in vdd_drops or -v > vdd_drops[k][0]:
                        vdd_drops[k] = (-v, t["dev"], label)
            elif net.startswith("pad"):
                pads.setdefault(net, []).append((label, sum(t["i"] for t in nw.terms if t["t"] == "d"),
                                                 -sum(t["i"] for t in nw.terms if t["t"] == "r"),
                                                 sum(t["i"] for t in nw.terms)))
            lists.append(pi_net.elements({net: nw}, limit, rms, label))
        all_els += pi_net.merge(*lists)
    drops.sort(key=lambda x: (-x[0], x[1], x[4]))
    v0, d0, s0, r0, c0 = drops[0]
    if v0 < 0:
        raise BenchError("a vss source sits below the vss pins: the currents' signs are wrong")
    by = {}
    for v, dev, _, _, lab in drops:
        k = re.sub(r"\d+$", "", dev).rstrip("_")
        by.setdefault(k, (v, dev, lab))
    lines.append(f"# worst tail source: {d0} stripe {s0} at ({r0[0]:g}, {r0[1]:g}), {v0 * 1e3:.3f} mV above "
                 f"the vss pins ({c0}); worst of each kind: " +
                 "; ".join(f"{k} {v * 1e3:.3f} mV ({dev}, {lab.split(',')[0]})" for k, (v, dev, lab) in sorted(by.items())))
    percorner = {}
    for v, dev, _, _, lab in drops:
        percorner.setdefault(lab.split(",")[0], (v, dev))
    lines.append("# worst tail source at each corner: " +
                 "; ".join(f"{c} {v * 1e3:.3f} mV ({dev})" for c, (v, dev) in sorted(percorner.items())))
    lines.append("# vdd (not gated): the terminal furthest below the vdd pins, of each kind: " +
                 "; ".join(f"{k} {dev} {v * 1e3:.3f} mV ({lab.split(',')[0]})"
                           for k, (v, dev, lab) in sorted(vdd_drops.items())))
    for n, rows in sorted(pads.items()):
        lab, sd, tr, inj = max(rows, key=lambda r: (r[1], r[0]))
        lines.append(f"# {n} ({lab.split(',')[0]}, its largest): switch drains {sd * 1e3:.3f} mA, termination "
                     f"{tr * 1e3:.3f} mA, out of the pad pin to the far end {inj * 1e3:.3f} mA")
    wl = pi_net.worst(all_els)
    w = wl[0]

    def share(e):
        dc = f"{e.pct_dc:.1f} % of DC" if e.pct_dc is not None else "no DC limit"
        rm = f"{e.pct_rms:.1f} % of rms" if e.pct_rms is not None else "no rms limit"
        return (f"avg {e.avg * 1e3:.3f} mA ({dc}), rms {e.rms * 1e3:.3f} mA ({rm}), "
                f"peak {e.peak * 1e3:.3f} mA" + (f" over {e[6]} cuts" if e[6] else "") + f"; {e.case}")

    lines.append(f"# worst element: {w[1]}, {w[0]:.1f} %: {share(w)}")
    lines.append("# five worst:")
    for e in wl[:5]:
        lines.append(f"#   {e[0]:6.1f} %  {e[1]}: {share(e)}")
    mux = [e for e in wl if is_mux_net(e[1].split()[0])]
    lines.append("# five worst of the muxes' own nets:")
    for e in mux[:5]:
        lines.append(f"#   {e[0]:6.1f} %  {e[1]}: {share(e)}")
    vias = [e for e in wl if e[6] and e[2] in pi_net.CUTS and e[0] > VIA_REPORT_PCT]
    lines.append(f"# via arrays over {VIA_REPORT_PCT:g} % of the LEF's limit: {len(vias)}")
    for e in vias:
        lines.append(f"#   {e[0]:6.1f} %  {e[1]}: {share(e)}")
    over = [e for e in wl if e[0] > VIA_REPORT_PCT and not (e[6] and e[2] in pi_net.CUTS)]
    lines.append(f"# wires over {VIA_REPORT_PCT:g} %: {len(over)}")
    for e in over[:10]:
        lines.append(f"#   {e[0]:6.1f} %  {e[1]}: {share(e)}")
    pk = max((e for e in all_els if e[6] and e[2] in pi_net.CUTS and e[0] is not None),
             key=lambda e: (e.peak / e[6] / limit[pi_net.LEF_CUT[e[2]]], e[1]))
    lines.append(f"# not a figure (the LEF's limits are an average and an rms): the largest via array "
                 f"current while a slot is on, {pk[1]}, {pk.peak * 1e3:.3f} mA over {pk[6]} cuts, "
                 f"{100 * pk.peak * 1e3 / pk[6] / limit[pi_net.LEF_CUT[pk[2]]]:.1f} % of the DC limit a cut")
    for kind in ("licon", "locali"):
        nolim = sorted([e for e in all_els if e[0] is None and e[2] == kind], key=lambda e: (-e[4], e[1]))
        if nolim:
            e = nolim[0]
            lines.append(f"# no LEF limit (not counted): the largest {'li1' if kind == 'locali' else kind} "
                         f"element {e[1]}, {e[3] * 1e3:.4f} mA, {e[4]:.4f} {e[5]}"
                         + (f" ({e[6]} cuts)" if e[6] else "") + f"; {e.case}")
    lines.append(f"ground_drop_mv = {v0 * 1e3:.4f}")
    lines.append(f"em_worst_pct = {w[0]:.3f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
