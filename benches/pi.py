"""Bench pi: the drawn output stage's DC network solved from every layer, and
its current densities.

    python3 benches/pi.py                 # under signoff (no corner: see signoff/lane.toml)
    python3 benches/pi.py --dir build/pi/run [--network build/layout/txout_pi.txt]

1. The network: build/layout/txout_pi.txt, which layout/txout.tcl writes as
   it paints (make layout; CI's `make test` and `make signoff` run it before
   the sign-off): every li and metal rectangle, via and contact region and
   device terminal of the DC paths (vss from each tail source to the vss
   pins, vdd from each mux load and termination to the vdd pins, the five
   common-source paths from the legs' cascodes to the switch halves, the pad
   paths from the switch drains to the terminations and pad pins). Missing,
   older than layout/txout.tcl, garbled or unfinished: the bench fails.
2. The currents: one ngspice operating point of the schematic spice/txout.sp
   (with bias.sp on a 100 uA reference, the pads into the lane's channel and
   far end, as bench levels loads them) at tt_1v80_25C, the full-scale level
   with the post tap at code 15: pulse p0 high, every MSB and LSB stream of
   slot 0 at 1 (level +3) and slot 3 at 0 (-3), so the post muxes, which take
   slot 3 swapped on p0, steer the post cell's current to the same pad as the
   main DAC: all 16 mA of the DAC on one pad line, the largest DC current any
   path of the pads carries. Each device's current is read from that run
   (@m[id] of each MOSFET, @r[i] of each resistor) and put at its drawn
   device (mapping(): a drawn device's share of its schematic device by
   fingers); the vss sources take their drain currents (gate and bulk
   currents are pA). A drawn terminal with no schematic current, or a
   schematic current read as no number, fails the bench.
3. layout/pi_net.py solves each net at the technology LEF's largest
   resistances (sky130_fd_sc_hd__max.tlef: sheet, cut) and the licon contact
   resistance of the kit's Magic tech file (extract section: the LEF gives
   none), the pins held at 0 V along their drawn extent.

Prints `ground_drop_mv` (the largest tail-source node, the diffusion under
a source stripe's licons, above the vss pins) and `em_worst_pct` (the largest
DC current through any wire's width or any via array's cuts of the networks,
% of the LEF's DCCURRENTDENSITY AVERAGE for that layer), with '#' comment
lines: the worst element, the five worst, every via array over 50 %, the vdd
drops, and notes. Exits 2 with one line on stderr when it cannot make the
figures.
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
import pi_net  # noqa: E402
from spicerun import SpiceError, run  # noqa: E402

CORNER = "tt_1v80_25C"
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
    if m and term == "s":
        return f"@m.xtx.xmux_{m[1]}.xcs.{NF}[id]", nf / 64.0, -1.0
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


def op_deck(header, cells):
    ms = " ".join(f"m{q} m{q}b" for q in range(4))
    ls = " ".join(f"l{q} l{q}b" for q in range(4))
    t = " ".join(f"t{i}" for i in range(15))
    src = []
    for q in range(4):
        b = 0 if q == 3 else 1        # slot 0 (and 1, 2) at +3, slot 3 at -3
        for s in ("m", "l"):
            src.append(f"V{s}{q} {s}{q} 0 {{vdd*{b}}}\nV{s}{q}b {s}{q}b 0 {{vdd*{1 - b}}}\n")
        src.append(f"Vp{q} p{q} 0 {{vdd*{1 if q == 0 else 0}}}\n")
    src += [f"Vt{i} t{i} 0 {{vdd}}\n" for i in range(15)]
    return "".join([
        "* bench pi: the DC currents of the output stage, full-scale level, post tap at code 15\n",
        "* ---- models and cells (txout from its schematic, spice/txout.sp)\n",
        f".include {header}\n.include {cells}\n",
        f".include {os.path.join(HERE, 'channel', 'channel.sp')}\n",
        f".include {os.path.join(HERE, 'farend.sp')}\n",
        "* ---- parameters\n.param vdd = 1.8\n",
        "* ---- sources: supplies, streams (slot 0 at +3, slot 3 at -3), p0 high, code 15\n",
        "Vdd vdd 0 {vdd}\nVtt vtt 0 {vdd}\n", "".join(src),
        f"Iref 0 iref {IREF}\nXbias iref vbn vbc vbm vdd 0 bias\n",
        "* ---- the output stage and its loads (bench levels' channel and far end)\n",
        f"Xtx {ms} {ls}\n+ p0 p1 p2 p3 {t}\n+ vbn vbc vbm padp padn vdd 0 txout\n",
        "Xch padp padn fp fn 0 channel\nXfe fp fn vtt farend\n",
        "* ---- analysis\n.option savecurrents\n"])


def currents_from_run(recs, work):
    """{(device, T): A from the net into the drawn terminal} for every drawn
    terminal of the network, from one op run."""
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
    vecs = sorted({v for v, _, _ in need.values()})
    hdr = os.path.join(work, "header.spice")
    with open(hdr, "w") as f:
        f.write(corners.header(CORNER))
    cells = os.path.join(work, "cells.spice")
    label = config.write_netlist(cells)
    if label != "schematic":
        raise BenchError(f"the cell netlist is {label}, not the schematic")
    prints = "".join(f"print {v}\n" for v in vecs)
    deck = op_deck(hdr, cells) + ".control\nset num_threads=1\noption numdgt=9\nop\n" + prints + \
        "quit\n.endc\n.end\n"
    log = run(deck, work, "op.sp")
    got = {}
    for line in log.splitlines():
        m = re.match(r"\s*(@\S+\[\w+\])\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                got[m[1]] = float(m[2])
            except ValueError:
                raise BenchError(f"op run: garbled value: {line.strip()}")
    out = {}
    for key, (v, frac, sign) in need.items():
        if v not in got:
            raise BenchError(f"op run printed no {v} (for {key[0]}); log {work}/run.log")
        i = got[v] * frac
        out[key] = abs(i) if sign == "abs" else sign * i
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
        sheet, cut, limit = pi_net.read_lef(a.lef)
        contact = pi_net.read_tech_contacts(a.tech)
        recs = pi_net.read(a.network)
        cur, _ = currents_from_run(recs, work)
        res = report(recs, cur, sheet, cut, contact, limit, a)
    except (BenchError, pi_net.NetError, SpiceError, OSError, KeyError, RuntimeError) as e:
        print(f"pi: {e}", file=sys.stderr)
        return 2
    for line in res:
        print(line)
    return 0


def signed_currents(recs, cur):
    """The terminal currents with the resistor ends' directions: into a
    termination or load at its vdd end, out of a termination at its pad end."""
    out = {}
    for t in recs["term"]:
        key = (t["dev"], t["t"])
        i = cur[key]
        if t["t"] == "r":
            i = abs(i) if t["net"] == "vdd" else -abs(i)
        out[(t["dev"], t["t"], t["net"])] = i
    return out


def report(recs, cur, sheet, cut, contact, limit, a):
    nets = {}
    sc = signed_currents(recs, cur)
    for net in sorted({t["net"] for t in recs["term"]}):
        nw = pi_net.Network(recs, net, sheet, cut, contact)
        nw.solve({(d, t): i for (d, t, n), i in sc.items() if n == net})
        nw.flows()
        nets[net] = nw
    lines = [f"# pi: {os.path.basename(a.lef)} (sheet " +
             " ".join(f"{k} {v:g}" for k, v in sorted(sheet.items()) if k in pi_net.LEF_LAYER.values()) +
             " ohm/sq; cut " + " ".join(f"{k} {cut[k]:g}" for k in pi_net.LEF_CUT.values()) +
             f" ohm); licon {contact['licon']:g} ohm a contact on diffusion, {contact['pcon']:g} on poly "
             f"({os.path.basename(a.tech)}, extract section); currents: ngspice op of the schematic at {CORNER}, "
             "full-scale level, post tap at code 15"]
    lines.append("# note: the technology LEF gives no resistance for licon (taken from the Magic tech file) "
                 "and no DC current limit for li1 or licon: they are solved, and listed below, but not "
                 "counted in em_worst_pct")
    lines.append("# note: a mux load's head (its poly contact) is inside the kit's model of "
                 "sky130_fd_pr__res_high_po; the path starts at the li over it")
    # vss drop
    vss = nets["vss"]
    drops = sorted(((vss.term_voltage(t), t) for t in vss.terms), key=lambda x: (-x[0], x[1]["dev"]))
    v0, t0 = drops[0]
    if v0 < 0:
        raise BenchError("a vss source sits below the vss pins: the currents' signs are wrong")
    by = {}
    for v, t in drops:
        k = re.sub(r"\d+$", "", t["dev"]).rstrip("_")
        by.setdefault(k, (v, t))
    lines.append(f"# worst tail source: {t0['dev']} stripe {t0['stripe']} at ({t0['r'][0]:g}, {t0['r'][1]:g}), "
                 f"{v0 * 1e3:.3f} mV above the vss pins; worst of each kind: " +
                 "; ".join(f"{k} {v * 1e3:.3f} mV ({t['dev']})" for k, (v, t) in sorted(by.items())))
    vdd = nets["vdd"]
    vd = sorted(((vdd.term_voltage(t), t) for t in vdd.terms), key=lambda x: (x[0], x[1]["dev"]))
    kinds = {}
    for v, t in vd:
        kinds.setdefault("mux load" if t["dev"].startswith("mx_") else "termination", (v, t))
    lines.append("# vdd (not gated): the terminal furthest below the vdd pins, of each kind: " +
                 "; ".join(f"{k} {t['dev']} {-v * 1e3:.3f} mV" for k, (v, t) in sorted(kinds.items())))
    pad = {n: nets[n] for n in nets if n.startswith("pad")}
    for n, nw in sorted(pad.items()):
        inj = sum(t["i"] for t in nw.terms)
        lines.append(f"# {n}: switch drains {sum(t['i'] for t in nw.terms if t['t'] == 'd') * 1e3:.3f} mA, "
                     f"termination {-sum(t['i'] for t in nw.terms if t['t'] == 'r') * 1e3:.3f} mA, "
                     f"out of the pad pin to the far end {inj * 1e3:.3f} mA")
    els = pi_net.elements(nets, limit)
    wl = pi_net.worst(els)
    w = wl[0]
    lines.append(f"# worst element: {w[1]}, {w[3] * 1e3:.3f} mA, {w[4]:.3f} {w[5]}"
                 + (f" over {w[6]} cuts" if w[6] else "") + f", {w[0]:.1f} % of the LEF's limit")
    lines.append("# five worst:")
    for e in wl[:5]:
        lines.append(f"#   {e[0]:6.1f} %  {e[1]}: {e[3] * 1e3:.3f} mA, {e[4]:.3f} {e[5]}"
                     + (f" ({e[6]} cuts)" if e[6] else ""))
    vias = [e for e in wl if e[6] and e[2] in pi_net.CUTS and e[0] > VIA_REPORT_PCT]
    lines.append(f"# via arrays over {VIA_REPORT_PCT:g} % of the LEF's limit: {len(vias)}")
    for e in vias:
        lines.append(f"#   {e[0]:6.1f} %  {e[1]}: {e[3] * 1e3:.3f} mA over {e[6]} cuts")
    for kind in ("licon", "locali"):
        nolim = sorted([e for e in els if e[0] is None and e[2] == kind], key=lambda e: (-e[4], e[1]))
        if nolim:
            e = nolim[0]
            lines.append(f"# no LEF limit (not counted): the largest {'li1' if kind == 'locali' else kind} "
                         f"element {e[1]}, {e[3] * 1e3:.4f} mA, {e[4]:.4f} {e[5]}"
                         + (f" ({e[6]} cuts)" if e[6] else ""))
    lines.append(f"ground_drop_mv = {v0 * 1e3:.4f}")
    lines.append(f"em_worst_pct = {w[0]:.3f}")
    return lines


if __name__ == "__main__":
    sys.exit(main())
