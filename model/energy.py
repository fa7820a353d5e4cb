"""Energy budget of the Adsteer lane, block by block, from short ngspice runs.

    python3 model/energy.py --corner tt_1v80_25C [--lane-pj 3.98] [--post 12] [--dcc 16]
                            [--flow-power FILE | --logic-power-mw X]

prints the budget table and writes build/energy/CORNER/budget.csv.

What it adds up. Bench lane's figure energy_pj_per_bit is the mean power drawn
from the lane's supply and its reference current (every IP block, clock buffers,
DCC, detector, bias; not the bench's sources, the far end or the logic) over the
compared window, divided by 8 Gb/s. This budget splits that power by block. One
line a quantity:

    I_k      = mean supply current of one block of kind k, A (ngspice, below)
    P_k      = n_k x V_k x I_k                 W   (n_k = count in spice/lane.sp)
    E_k      = P_k / R_b                       J/bit, R_b = 8 Gb/s
    P_lane   = sum_k P_k                       W   (what bench lane measures)
    I_dac    = I_icell + I_postcell            A   (drawn by the DAC cells from the pads)
    V_pad    = (mean v(padp) + mean v(padn))/2 V
    I_fe     = I_dac - I_term                  A   (estimate: the DAC current that
                                                    the far end supplies)
    P_fe     = I_fe x V_pad                    W   (estimate of the power the far
                                                    end's termination supply
                                                    delivers into the pads)
    P_logic  = the logic's power from the flow, W (when given)
    E_lane   = P_lane / R_b;  with the far end (P_lane + P_fe) / R_b;
               with the logic (P_lane + P_logic) / R_b and
               (P_lane + P_logic + P_fe) / R_b

V_k is the supply (the corner's vdd) for every block with a vdd pin; the bias
block's reference line takes V = mean v(iref) and I = the reference current.
The DAC cells (icell, postcell) have no supply pin: their current comes from the
pads, partly through the on-chip terminations (term's line, from vdd) and partly
from the far end through the channel (P_fe). They are printed with their current
but add no line of their own to P_lane, which would count term's current twice.
The lane's decoupling (decap, PASSIVE_KINDS) is gate oxide on vdd with no DC
current: it is counted, stands in no slice and adds no line. So are txout's
dummy gate loads (kind gate_dummy: kit devices placed in txout itself, not
subcircuits, their drain, source and bulk on vss).

Where the currents come from. Five short ngspice transients at the corner, run
one after another, each a slice of the lane built at run time from the instance
lines of spice/lane.sp and spice/txout.sp (so the counts, port lists and loads
are the lane's; txout's schematic holds no wire load, since the extraction of
the drawn stage replaces its estimates under signoff, so the output slice
carries lane.sp's cw_* loads alone and reads txout as its schematic), with
every counted block kind on its own supply source so its mean current is read
apart. Instances that a slice holds only as the load of a
counted block stand on a load supply that is not read there.

  clock    counted: ckbuf on the four 1 GHz phases, dccbias, the four dcc at the
           DCC code, pulsegen. Loads: the duty detector and its dummy, the eight
           retimers (data held), the four cmlmux4 (on the pulses), bias (it
           feeds dccbias). Bench 1 GHz phases as bench lane's.
  dutydet  counted: ckbuf on the word clock, the detector and its dummy; the
           corrected phases are bench sources; dd_up drives one kit inverter.
  ser4     counted: two ser4 (MSB and LSB stream 0) on the lane's PRBS7 bus bits,
           each loaded by its retimer. The buffered 250 MHz phases and ld are
           bench sources placed where the ckbuf outputs are; the charge each
           draws on a rising edge is read too (Q_pin, per ser4).
  ck250    counted: ckbuf on the four 250 MHz phases and on ld. Their load is the
           lane's cw_* wire and, for the eight ser4 pins on each net, one
           capacitor C = n_pins x Q_pin / vdd that draws the same charge a
           cycle (measured in slice ser4 at the same corner: eight ser4
           instances as a load cost ten times the CPU of the rest of the budget,
           and gave a ckbuf current within 3 % of this one at tt).
  output   counted: the eight retimers on the lane's PRBS7 streams at 1 Gb/s
           (bench sources through 50 ohm with 50 ps edges stand in for the
           serialiser outputs), the four cmlmux4 on bench 25 % pulses, three
           icell, postcell at the post-tap code, term, bias with the reference
           current; the pads drive the lane's channel (benches/channel/channel.sp) and
           far end (benches/farend.sp).

Bench sources follow bench lane (benches/lane.py: 50 ohm, 50 ps edges, its clock
placement, PRBS7 in Gray PAM4); where a slice's source stands for a lane net
(corrected phases, pulses, serialiser outputs, buffered clocks) it is placed by
the block delays named below. Every mean is over whole periods of every clock in
its slice, after a settling time. A slice's current of n instances is divided by
n for the one-block figure I_k. The slices are not the whole lane run: the figure
is a budget beside bench lane's, not a replacement for it.

The logic's power is not simulated here: it comes from the stock OpenROAD flow.
--flow-power names a file: bench flow's report (benches/flow.py writes
<work>/logic_power.txt, one line `logic_power_mw = X`: report_power of the final
netlist at the typical Liberty with the activity that bench states), an
OpenSTA report_power text with a 'Total' line, or a flow metrics JSON with a
power total; --logic-power-mw X gives the figure itself. The logic's power is
then one more line beside the blocks, and the totals with and without the far
end's share are printed with it. Without either the budget says plainly that
the logic is not included.

Failures: a run that ngspice fails, a figure missing or not a finite number, a
current of the wrong sign, or a flow report that cannot be read raise
BudgetError (the CLI exits non-zero).
"""
import argparse
import csv
import json
import math
import os
import re
import sys
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches")
SPICE = os.path.join(ROOT, "spice")
if BENCHES not in sys.path:
    sys.path.insert(0, BENCHES)

import corners  # noqa: E402
import spicerun  # noqa: E402
from lanemeas import pam4, prbs  # noqa: E402
import lane as lanebench  # noqa: E402  (bench lane: its sources and clock placement)

BITRATE_BPS = 8e9           # bit/s, 4 GBd PAM4
TSTEP_MAX_S = 5e-12         # s, largest transient step (bench lane takes 8 ps since notes/sim-lane-cost.md; these short block decks keep 5 ps)
STREAM_T0_S = lanebench.T250_0 + 0.3e-9   # s, stand-in stream edges: about where
#   the serialiser outputs change in the lane (250 MHz phase edge, ckbuf, selector)
RTCK_DELAY_S = 0.45e-9      # s, where a slice's bench sources stand in for the corrected
#   1 GHz phases, they are this late after bench lane's 1 GHz phases: about the
#   ckbuf and dcc delay of the lane

# block kinds, the lane supply draw of each, in table order
LABELS = {
    "ckbuf_1g": "ckbuf, 1 GHz phases (to dcc)",
    "ckbuf_250": "ckbuf, 250 MHz phases (to 8 ser4)",
    "ckbuf_ld": "ckbuf, ld 250 MHz (to 8 ser4)",
    "ckbuf_word": "ckbuf, word clock 125 MHz (to dutydet)",
    "dccbias": "dccbias, shared dcc bias",
    "dcc": "dcc, at the DCC code",
    "dutydet": "dutydet, on phases 0 and 180",
    "dutydet_dummy": "dutydet dummy, on 90 and 270, clock low",
    "pulsegen": "pulsegen, 25 % pulses to 4 muxes",
    "ser4": "ser4, PRBS7 bus, 1 Gb/s out",
    "retime": "retime, 1 Gb/s PRBS7 streams",
    "cmlmux4": "cmlmux4, 4:1 CML mux",
    "term": "term, DAC current from vdd (near-end share)",
    "bias": "bias, supply",
    "bias_iref": "bias, reference current into iref",
}
DAC_KINDS = ("icell", "postcell")     # draw from the pads, no supply pin
# blocks that draw no DC current: the lane's decoupling on vdd and txout's
# dummy gate loads on vss (gate oxide, the kit's model has no gate current);
# counted, in no slice, no line in the sum
PASSIVE_KINDS = ("decap", "gate_dummy")
# a kit device placed directly in a netlist (txout's dummy gate loads)
KIT_PREFIX = "sky130_fd_pr__"
KIT_PORTS = ["d", "g", "s", "b"]


class BudgetError(RuntimeError):
    """A figure the budget needs is missing, garbled or of the wrong sign, or a
    simulation or the flow's power report failed."""


# ---- the arithmetic of the budget --------------------------------------------

@dataclass
class Line:
    """One budget line: n blocks of one kind, each drawing I_mean at V."""
    key: str
    label: str
    count: int
    v_v: float          # V, supply (or pin) voltage
    i_a: float          # A, mean current of one block
    source: str = ""    # the run that gave I (slice, corner)

    def __post_init__(self):
        block_power_w(self.count, self.v_v, self.i_a)   # raises on a bad line

    @property
    def p_w(self):
        return block_power_w(self.count, self.v_v, self.i_a)

    @property
    def e_pj(self):
        return energy_pj_per_bit(self.p_w)


def _finite(x, what):
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise BudgetError(f"{what}: not a number: {x!r}")
    if not math.isfinite(x):
        raise BudgetError(f"{what}: not a finite number: {x!r}")
    return x


def block_power_w(count, v_v, i_a):
    """P = count x V x I_mean, in W. The count is a whole number >= 0, V > 0, and
    I >= 0 (a block that delivers power to the supply means a sign error)."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BudgetError(f"block count must be a whole number >= 0, not {count!r}")
    v = _finite(v_v, "voltage")
    i = _finite(i_a, "current")
    if v <= 0:
        raise BudgetError(f"voltage must be positive, not {v}")
    if i < 0:
        raise BudgetError(f"mean current {i} A is negative: a probe or sign is wrong")
    return count * v * i


def energy_pj_per_bit(p_w, bitrate_bps=BITRATE_BPS):
    """E = P / R_b, in pJ/bit."""
    p = _finite(p_w, "power")
    if bitrate_bps <= 0:
        raise BudgetError("bit rate must be positive")
    return p / bitrate_bps * 1e12


def shares_pct(lines):
    """Each line's share of the sum of the lines, in %."""
    total = sum(l.p_w for l in lines)
    if total <= 0:
        raise BudgetError("the budget sums to no power")
    return [100.0 * l.p_w / total for l in lines]


def farend_estimate_w(i_dac_a, i_term_a, v_padp_v, v_padn_v):
    """P_fe = (I_dac - I_term) x (V_padp + V_padn) / 2, in W: the DAC current that
    the on-chip terminations do not carry comes from the far end, and enters the
    lane at the mean pad voltage. An estimate (the product of means, not the mean
    of the product; both pads taken at their mean)."""
    i_dac = _finite(i_dac_a, "DAC current")
    i_term = _finite(i_term_a, "termination current")
    vp = _finite(v_padp_v, "padp voltage")
    vn = _finite(v_padn_v, "padn voltage")
    if i_dac <= 0 or i_term < 0:
        raise BudgetError(f"DAC current {i_dac} A, termination current {i_term} A: a sign is wrong")
    i_fe = i_dac - i_term
    if i_fe < 0:
        raise BudgetError(f"the terminations carry more ({i_term} A) than the DAC draws "
                          f"({i_dac} A): the far end would take power, a probe is wrong")
    return i_fe * (vp + vn) / 2


def figure(figs, name):
    """A named figure of a run as a finite float; BudgetError if missing or garbled."""
    if name not in figs:
        raise BudgetError(f"figure {name!r} missing from the run")
    return _finite(figs[name], f"figure {name!r}")


def read_figures(log):
    """The 'name = value' figures of an ngspice log. A line that names a budget
    figure (i_..., v_...) but does not carry a number is garbled: it raises."""
    figs = spicerun.figures(log)
    for l in log.splitlines():
        m = re.match(r"^\s*((?:i|v)_[A-Za-z0-9_]+)\s*=\s*(\S*)", l)
        if m and m.group(1) not in figs:
            raise BudgetError(f"garbled figure in the run: {l.strip()!r}")
    return figs


def read_flow_power_w(path):
    """Total power, in W, from the stock OpenROAD flow's power report of the logic:
    either OpenSTA's report_power text (the line 'Total  internal switching
    leakage total  percent', total the fourth number, in W) or a flow metrics
    JSON with a key ending in 'power__total', or bench flow's report file with one
    line 'logic_power_mw = X' (mW). BudgetError when none reads."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise BudgetError(f"flow power report {path} cannot be read: {e}")
    mw = re.findall(r"^\s*logic_power_mw\s*=\s*(.*?)\s*$", text, re.M)
    if mw:
        if len(mw) != 1:
            raise BudgetError(f"flow power report {path}: {len(mw)} 'logic_power_mw' lines, expected 1")
        try:
            p = float(mw[0]) * 1e-3
        except ValueError:
            raise BudgetError(f"flow power report {path}: garbled 'logic_power_mw = {mw[0]}'")
        p = _finite(p, f"logic_power_mw of {path}")
    elif path.endswith(".json"):
        try:
            data = json.loads(text)
        except ValueError as e:
            raise BudgetError(f"flow power report {path} is not JSON: {e}")
        found = []

        def walk(d):
            if isinstance(d, dict):
                for k, v in d.items():
                    if isinstance(k, str) and k.endswith("power__total") and not isinstance(v, (dict, list)):
                        found.append(v)
                    walk(v)
            elif isinstance(d, list):
                for v in d:
                    walk(v)
        walk(data)
        if not found:
            raise BudgetError(f"flow power report {path} holds no '...power__total' value")
        p = _finite(found[-1], f"power total of {path}")
    else:
        tot = [l for l in text.splitlines() if re.match(r"^\s*Total\s", l)]
        if len(tot) != 1:
            raise BudgetError(f"flow power report {path}: expected one 'Total' line, found {len(tot)}")
        nums = re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", tot[0])
        if len(nums) < 4:
            raise BudgetError(f"flow power report {path}: garbled 'Total' line: {tot[0].strip()!r}")
        p = _finite(nums[3], f"power total of {path}")
    if p <= 0:
        raise BudgetError(f"flow power report {path}: total power {p} W is not positive")
    return p


# ---- the lane's netlist, read at run time -------------------------------------

def _logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        l = raw.strip()
        if not l or l.startswith("*"):
            continue
        if l.startswith("+"):
            if not out:
                raise BudgetError("a continuation line opens the file")
            out[-1] += " " + l[1:].strip()
        else:
            out.append(l)
    return out


def subckt(path, name):
    """(ports, body lines) of subcircuit name in a SPICE file."""
    with open(path) as f:
        lines = _logical_lines(f.read())
    for i, l in enumerate(lines):
        t = l.split()
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == name:
            ports = [p for p in t[2:] if "=" not in p]
            body = []
            for b in lines[i + 1:]:
                if b.split()[0].lower() == ".ends":
                    return ports, body
                body.append(b)
            raise BudgetError(f"{path}: subckt {name} has no .ends")
    raise BudgetError(f"{path}: no subckt {name}")


@dataclass
class Inst:
    name: str
    nodes: list
    cell: str
    params: list

    def port(self, ports, pname):
        if pname not in ports:
            raise BudgetError(f"{self.cell} has no port {pname!r} (ports: {' '.join(ports)})")
        return self.nodes[ports.index(pname)]


def instances(body):
    """X lines of a body as Inst; C lines named cw_* as (name, node_a, node_b, value)."""
    xs, cws = [], []
    for l in body:
        t = l.split()
        if t[0][0] in "xX":
            k = len(t)
            while k > 1 and "=" in t[k - 1]:
                k -= 1
            xs.append(Inst(t[0], t[1:k - 1], t[k - 1], t[k:]))
        elif t[0].lower().startswith("cw_"):
            if len(t) != 4:
                raise BudgetError(f"wire load line not understood: {l!r}")
            cws.append(tuple(t))
    return xs, cws


def cell_ports(cell):
    if cell.startswith(KIT_PREFIX):
        return KIT_PORTS
    return subckt(os.path.join(SPICE, cell + ".sp"), cell)[0]


def lane_netlist():
    """The lane's leaf instances with txout flattened, and its wire loads, in
    lane-level net names (txout's inner nets prefixed 'tx_')."""
    _, body = subckt(os.path.join(SPICE, "lane.sp"), "lane")
    xs, cws = instances(body)
    out_x, out_c = [], list(cws)
    for x in xs:
        if x.cell != "txout":
            out_x.append(x)
            continue
        tports, tbody = subckt(os.path.join(SPICE, "txout.sp"), "txout")
        if len(tports) != len(x.nodes):
            raise BudgetError(f"{x.name}: {len(x.nodes)} nodes for txout's {len(tports)} ports")
        m = dict(zip(tports, x.nodes))
        mp = lambda n: m.get(n, "tx_" + n)  # noqa: E731
        txs, tcws = instances(tbody)
        for y in txs:
            out_x.append(Inst("Xtx_" + y.name, [mp(n) for n in y.nodes], y.cell, y.params))
        for c in tcws:
            out_c.append(("cw_tx_" + c[0][3:], mp(c[1]), mp(c[2]), c[3]))
    return out_x, out_c


def kind_of(x, ports):
    """The budget kind of a lane instance (ckbuf by the clock it buffers, the
    detector's dummy by its clock held to ground)."""
    if x.cell == "ckbuf":
        src = x.port(ports, "in")
        for pre, k in (("ck1g", "ckbuf_1g"), ("ck250", "ckbuf_250"), ("ld", "ckbuf_ld"),
                       ("clkw", "ckbuf_word")):
            if src.startswith(pre):
                return k
        raise BudgetError(f"{x.name}: ckbuf on an unknown clock {src!r}")
    if x.cell == "dutydet":
        return "dutydet_dummy" if x.port(ports, "clk") in ("vss", "0") else "dutydet"
    if x.cell.startswith(KIT_PREFIX):
        return "gate_dummy"
    return x.cell


def counts():
    """{kind: number of instances in the lane}, from spice/lane.sp and txout.sp."""
    xs, _ = lane_netlist()
    c = {}
    for x in xs:
        k = kind_of(x, cell_ports(x.cell))
        c[k] = c.get(k, 0) + 1
    return c


# ---- the slices ---------------------------------------------------------------

@dataclass
class Slice:
    """One short ngspice run: the lane's instances of the counted kinds, each kind
    on its own supply, with the instances of the load kinds (their next stage) on
    the load supply; only[kind] keeps those instance names alone."""
    name: str
    counted: tuple
    loads: tuple
    t_from: float          # s, the mean is taken over [t_from, t_to]
    t_to: float
    sources: object        # function (vdd, post, dcc, prior) -> bench source text;
    #                        prior holds the figures of the slices run before
    only: dict = None
    extra: tuple = ()      # (figure, ngspice vector, sign[, 'integ', from, to]):
    #                        means (or integrals) also printed
    channel: bool = False  # the pads go into the lane's channel and far end
    no_wire: tuple = ()    # nets whose cw_* wire load is left out (a pin charge is read there)


def _render(xs, cws, kinds_counted, load_supply="vdd_load", no_wire=()):
    """Instance lines with each counted kind on supply vdd_<kind> (the DAC cells on
    ground return vss_<kind>), every other instance on the load supply, lane
    'vss' on ground; and the wire loads of the nets those instances touch."""
    lines, nets, used = [], set(), set()
    for x in xs:
        ports = cell_ports(x.cell)
        if len(ports) != len(x.nodes):
            raise BudgetError(f"{x.name}: {len(x.nodes)} nodes for {x.cell}'s {len(ports)} ports")
        k = kind_of(x, ports)
        nodes = []
        for p, n in zip(ports, x.nodes):
            if p == "vdd":
                n = f"vdd_{k}" if k in kinds_counted else load_supply
            elif p == "vss" and k in DAC_KINDS and k in kinds_counted:
                n = f"vss_{k}"
            elif n == "vss":
                n = "0"
            nodes.append(n)
        nets.update(nodes)
        used.add(x.cell)
        lines.append(" ".join([x.name] + nodes + [x.cell] + x.params))
    for c in cws:
        a, b = c[1], "0" if c[2] == "vss" else c[2]
        if a in nets and a not in no_wire:
            lines.append(f"{c[0]} {a} {b} {c[3]}")
    return "\n".join(lines) + "\n", used


def _cells_text(used):
    parts = []
    for cell in sorted(used):
        with open(os.path.join(SPICE, cell + ".sp")) as f:
            parts.append(f.read() + "\n")
    return "".join(parts)


def _symbols(nsym):
    bits = prbs.prbs7(2 * nsym)
    return pam4.bits_to_symbols(bits)


def _measures(kinds, t1, t2, extra=()):
    """ngspice control lines: mean current of each supply over [t1, t2], printed
    as i_<kind>_a (positive = drawn from the supply), and the extra means."""
    s = []
    for k in kinds:
        src = f"vss_{k}" if k in DAC_KINDS else f"vdd_{k}"
        sign = "" if k in DAC_KINDS else "-"
        s.append(f"meas tran m_{k} avg i(v{src}) from={t1:.6e} to={t2:.6e}")
        s.append(f"let o_{k} = {sign}m_{k}")
        s.append(f'echo "i_{k}_a = $&o_{k}"')
    for e in extra:
        name, expr, sign = e[:3]
        how, a, b = (e[3], e[4], e[5]) if len(e) > 3 else ("avg", t1, t2)
        s.append(f"meas tran m_{name} {how} {expr} from={a:.6e} to={b:.6e}")
        s.append(f"let o_{name} = {sign}m_{name}")
        s.append(f'echo "{name} = $&o_{name}"')
    return "\n".join(s) + "\n"


def _saves(kinds, extra=()):
    """The vectors the measures read (ngspice keeps only these)."""
    v = [f"i(v{'vss' if k in DAC_KINDS else 'vdd'}_{k})" for k in kinds]
    return "save " + " ".join(v + [e[1] for e in extra]) + "\n"


def _supplies(kinds, vdd):
    s = []
    for k in kinds:
        if k in DAC_KINDS:
            s.append(f"Vvss_{k} vss_{k} 0 0")
        else:
            s.append(f"Vvdd_{k} vdd_{k} 0 {vdd}")
    s.append(f"Vload vdd_load 0 {vdd}")
    s.append(f"Vbench vbench 0 {vdd}")
    return "\n".join(s) + "\n"


LB = lanebench
CKBUF_DELAY_S = 0.19e-9     # s, ckbuf delay at tt (spice/ckbuf.sp): the ser4 slice's
#   bench clocks stand where the ckbuf outputs are in the lane
PG_DELAY_S = 0.1e-9         # s, output slice: bench pulses this late after the phase
#   edge that opens them (about the pulse generator's delay)


def _static(nodes, v=0.0):
    return "".join(f"Vs_{n} s_{n} 0 {v}\nRs_{n} s_{n} {n} {LB.RCTL}\n" for n in nodes)


def _phases(nodes, vdd, t0):
    """Four 1 GHz quadrature bench phases on nodes, phase k rising at t0 + k x 250 ps."""
    return "".join(LB.pulse(n, n, vdd, t0 + k * LB.T1G / 4, LB.T1G) for k, n in enumerate(nodes))


def _iref():
    return f"* reference current into iref\nIref 0 iref {LB.IREF}\n"


def _dd_reader():
    return ("* the logic's input that reads dd_up: one kit inverter on the bench supply\n"
            "XLn ddl dd_up 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
            "XLp ddl dd_up vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26\n")


K_NETS = ("k0", "k90", "k180", "k270")
SER_NETS = ("sm0", "sl0", "sm1", "sl1", "sm2", "sl2", "sm3", "sl3")


def _src_clock(vdd, post, dcc, prior):
    s = ["* bench 1 GHz phases through 50 ohm with 50 ps edges, as bench lane\n",
         _phases(("ck1g_0", "ck1g_90", "ck1g_180", "ck1g_270"), vdd, LB.T1G_0),
         "* DCC code through 1 kohm\n"]
    for i, v in enumerate(LB.trim_bits(dcc)):
        s.append(f"Vtrim{i} trim{i}_s 0 {vdd * v}\nRtrim{i} trim{i}_s trim{i} {LB.RCTL}\n")
    s += [_iref(), "* the loads' other inputs held: retimer data, detector clock\n",
          _static(SER_NETS + ("cwk",))]
    return "".join(s)


def _src_dutydet(vdd, post, dcc, prior):
    return "".join(["* corrected phases and word clock: bench sources through 50 ohm, 50 ps edges\n",
                    _phases(K_NETS, vdd, LB.T1G_0 + RTCK_DELAY_S),
                    LB.pulse("clkw", "clkw", vdd, LB.TW_0, 2 * LB.T250), _dd_reader()])


def _src_ck250(vdd, post, dcc, prior):
    s = ["* bench 250 MHz phases and ld through 50 ohm with 50 ps edges, as bench lane\n"]
    for k, p in enumerate(("0", "90", "180", "270")):
        s.append(LB.pulse(f"ck250_{p}", f"ck250_{p}", vdd, LB.T250_0 + k * LB.T250 / 4, LB.T250))
    s.append(LB.pulse("ld", "ld", vdd, LB.TLD, LB.T250))
    s.append("* the serialisers' clock pins on each buffered clock: n_pins x Q_pin / vdd, Q_pin\n"
             "* the charge one ser4 pin drew on a rising edge in slice ser4 (same corner)\n")
    pins = ser4_pins()
    for net in CK250_NETS:
        q = figure(prior.get("ser4", {}), f"q_{net}_c") / figure(prior.get("ser4", {}), "n_ser4")
        if q <= 0:
            raise BudgetError(f"slice ser4: pin charge on {net} is {q} C, not positive")
        s.append(f"Cser_{net} {net} 0 {pins[net] * q / vdd:.6e}\n")
    return "".join(s)


CK250_NETS = ("c250_0", "c250_90", "c250_180", "c250_270", "cld")


def ser4_pins():
    """{buffered clock net: number of ser4 pins on it in the lane}."""
    xs, _ = lane_netlist()
    n = {net: 0 for net in CK250_NETS}
    for x in xs:
        if x.cell == "ser4":
            for node in x.nodes:
                if node in n:
                    n[node] += 1
    if min(n.values()) == 0:
        raise BudgetError(f"no ser4 pin found on a buffered 250 MHz clock: {n}")
    return n


def _src_ser4(vdd, post, dcc, prior):
    s = ["* buffered 250 MHz phases and ld: bench sources through 50 ohm, 50 ps edges,\n"
         "* placed as the lane's ckbuf outputs (bench clocks plus the ckbuf delay)\n"]
    for k, n in enumerate(("c250_0", "c250_90", "c250_180", "c250_270")):
        s.append(LB.pulse(n, n, vdd, LB.T250_0 + CKBUF_DELAY_S + k * LB.T250 / 4, LB.T250))
    s.append(LB.pulse("cld", "cld", vdd, LB.TLD + CKBUF_DELAY_S, LB.T250))
    s.append("* the load retimers' clock\n" + LB.pulse("k0", "k0", vdd, LB.T1G_0 + RTCK_DELAY_S, LB.T1G))
    s.append("* the bus bits of these serialisers, PRBS7 in Gray PAM4, as bench lane\n")
    nsym = 16 * (int(math.ceil(SER_TO_S / LB.T250)) + 1)
    words = pam4.bus_words(_symbols(nsym))
    for b in (0, 4, 8, 12, 16, 20, 24, 28):
        s.append(LB.pwl_bits(f"d{b}", f"d{b}", vdd, [w[b] for w in words], LB.TLD + LB.TDATA, LB.T250))
    return "".join(s)


def _src_output(vdd, post, dcc, prior):
    t0 = LB.T1G_0 + RTCK_DELAY_S
    s = ["* corrected 1 GHz phases: bench sources through 50 ohm with 50 ps edges\n",
         _phases(K_NETS, vdd, t0),
         "* 25 % pulses: pk high for 250 ps from phase k+1 (plus the pulse generator's delay)\n"]
    for k in range(4):
        s.append(LB.pulse(f"p{k}", f"p{k}", vdd, t0 + PG_DELAY_S + (k + 1) * LB.T1G / 4,
                          LB.T1G, duty=0.25))
    s.append("* the eight serialiser outputs: PRBS7 streams at 1 Gb/s, bench sources\n")
    nsym = 16 * int(math.ceil((OUT_TO_S + 2e-9) / LB.T250))
    sym = _symbols(nsym)
    for q in range(4):
        msb = [pam4.drives(sym[4 * n + q])[0] for n in range(nsym // 4)]
        lsb = [pam4.drives(sym[4 * n + q])[1] for n in range(nsym // 4)]
        s.append(LB.pwl_bits(f"sm{q}", f"sm{q}", vdd, msb, STREAM_T0_S, LB.T1G))
        s.append(LB.pwl_bits(f"sl{q}", f"sl{q}", vdd, lsb, STREAM_T0_S, LB.T1G))
    s.append("* post-tap code through 1 kohm\n")
    for i, v in enumerate(LB.therm(post)):
        s.append(f"Vt{i} t{i}_s 0 {vdd * v}\nRt{i} t{i}_s t{i} {LB.RCTL}\n")
    s.append(_iref())
    return "".join(s)


CLOCK_FROM_S, CLOCK_TO_S = 4e-9, 8e-9     # 4 periods of the 1 GHz phases
DD_FROM_S, DD_TO_S = 8e-9, 16e-9          # one 125 MHz word-clock period
CK250_FROM_S, CK250_TO_S = 4e-9, 12e-9    # two 250 MHz periods
SER_FROM_S, SER_TO_S = 8e-9, 16e-9        # two words, after the first ld edges
OUT_FROM_S, OUT_TO_S = 3e-9, 11e-9        # 32 UI, 8 periods of the 1 GHz phases

SLICES = (
    Slice("clock", ("ckbuf_1g", "dccbias", "dcc", "pulsegen"),
          ("dutydet", "dutydet_dummy", "retime", "cmlmux4", "bias"),
          CLOCK_FROM_S, CLOCK_TO_S, _src_clock),
    Slice("dutydet", ("ckbuf_word", "dutydet", "dutydet_dummy"), (),
          DD_FROM_S, DD_TO_S, _src_dutydet),
    Slice("ser4", ("ser4",), ("retime",), SER_FROM_S, SER_TO_S, _src_ser4,
          only={"ser4": ("Xsm0", "Xsl0"), "retime": ("Xrm0", "Xrl0")}, no_wire=CK250_NETS,
          extra=tuple((f"q_{net}_c", f"i(v{net})", "-", "integ", t - 20e-12, t + LB.T250 / 2 - 20e-12)
                      for net, t in (("c250_0", LB.T250_0 + CKBUF_DELAY_S + 2 * LB.T250),
                                     ("c250_90", LB.T250_0 + CKBUF_DELAY_S + 2.25 * LB.T250),
                                     ("c250_180", LB.T250_0 + CKBUF_DELAY_S + 2.5 * LB.T250),
                                     ("c250_270", LB.T250_0 + CKBUF_DELAY_S + 2.75 * LB.T250),
                                     ("cld", LB.TLD + CKBUF_DELAY_S + 2 * LB.T250)))),
    Slice("ck250", ("ckbuf_250", "ckbuf_ld"), (), CK250_FROM_S, CK250_TO_S, _src_ck250),
    Slice("output", ("retime", "cmlmux4", "icell", "postcell", "term", "bias"), (),
          OUT_FROM_S, OUT_TO_S, _src_output, channel=True,
          extra=(("v_iref_v", "v(iref)", ""), ("v_padp_v", "v(padp)", ""),
                 ("v_padn_v", "v(padn)", ""), ("i_vtt_check_a", "i(vtt)", "-"))),
)
WHERE = {k: sl.name for sl in SLICES for k in sl.counted}


def slice_instances(sl):
    """The lane instances a slice holds, and the number of each counted kind."""
    xs, cws = lane_netlist()
    keep, n = [], {}
    for x in xs:
        k = kind_of(x, cell_ports(x.cell))
        if k not in sl.counted and k not in sl.loads:
            continue
        if sl.only and k in sl.only and x.name not in sl.only[k]:
            continue
        keep.append(x)
        if k in sl.counted:
            n[k] = n.get(k, 0) + 1
    return keep, cws, n


def slice_deck(sl, corner, post, dcc, prior=None):
    """The deck of one slice at a corner; and the number of each counted kind in it."""
    vdd = corners.CORNERS[corner][1]
    keep, cws, n = slice_instances(sl)
    body, used = _render(keep, cws, sl.counted, no_wire=sl.no_wire)
    s = [f"* Adsteer energy budget: slice {sl.name} at {corner}\n", corners.header(corner),
         _cells_text(used)]
    if sl.channel:
        s += [f".include {os.path.join(BENCHES, 'channel', 'channel.sp')}\n",
              f".include {os.path.join(BENCHES, 'farend.sp')}\n"]
    s += [f".param vsup={vdd}\n", "* supplies: one a counted block kind, the loads', the bench's\n",
          _supplies(sl.counted, vdd)]
    if sl.channel:
        s.append(f"Vtt vtt 0 {vdd}\n")
    s.append(sl.sources(vdd, post, dcc, prior or {}))
    s.append("* the lane's instances of this slice, each counted kind on its own supply, "
             "and their wire loads\n")
    s.append(body)
    if sl.channel:
        s.append("* channel and far end\nXch padp padn fp fn 0 channel\nXfe fp fn vtt farend\n")
    s.append(f""".control
set num_threads=1
{_saves(sl.counted, sl.extra)}tran 1p {sl.t_to:.6e} 0 {TSTEP_MAX_S:.3e}
{_measures(sl.counted, sl.t_from, sl.t_to, sl.extra)}quit
.endc
.end
""")
    return "".join(s), n


def simulate(corner, post, dcc, workroot, slices=SLICES):
    """Run every slice, one after another; return {slice: {figure: value}} with the
    number of each counted kind in its deck as n_<kind>."""
    out = {}
    for sl in slices:
        text, n = slice_deck(sl, corner, post, dcc, out)
        wd = os.path.join(workroot, sl.name)
        try:
            log = spicerun.run(text, wd, name="deck.sp", timeout_s=900, progress_s=60)
        except spicerun.SpiceError as e:
            raise BudgetError(f"slice {sl.name}: {e}")
        figs = read_figures(log)
        figs.update({f"n_{k}": v for k, v in n.items()})
        out[sl.name] = figs
    return out


# ---- the budget from the figures ----------------------------------------------

def budget(figs, vdd, n, corner, iref_a=lanebench.IREF):
    """Lines of the lane's supply draw, the DAC currents and the far-end
    estimate, from the slices' figures (figs[slice][name]) and the counts n."""
    lines = []
    out = figs.get("output")
    if out is None:
        raise BudgetError("the output slice's figures are missing")
    for k in LABELS:
        if k == "bias_iref":
            v = figure(out, "v_iref_v")
            lines.append(Line(k, LABELS[k], 1, v, iref_a, f"slice output, {corner}"))
            continue
        if k not in n:
            raise BudgetError(f"the lane holds no {k}")
        sl = figs.get(WHERE[k])
        if sl is None:
            raise BudgetError(f"the figures of slice {WHERE[k]} are missing")
        i_one = figure(sl, f"i_{k}_a") / figure(sl, f"n_{k}")
        lines.append(Line(k, LABELS[k], n[k], vdd, i_one, f"slice {WHERE[k]}, {corner}"))
    missing = [k for k in n if k not in LABELS and k not in DAC_KINDS and k not in PASSIVE_KINDS]
    if missing:
        raise BudgetError("the lane holds blocks the budget does not know: " + ", ".join(missing))
    dac = {k: figure(out, f"i_{k}_a") for k in DAC_KINDS}
    vp = figure(out, "v_padp_v")
    vn = figure(out, "v_padn_v")
    i_dac = sum(dac.values())
    i_term = figure(out, "i_term_a")
    p_fe = farend_estimate_w(i_dac, i_term, vp, vn)
    return dict(lines=lines, dac=dac, i_dac=i_dac, i_term=i_term, v_padp=vp, v_padn=vn,
                p_fe=p_fe, i_vtt_check=figure(out, "i_vtt_check_a"))


def report(b, n, corner, post, dcc, lane_pj=None, lane_corner=None, flow_power=None,
           logic_power_mw=None):
    """The printed table and the CSV rows. The logic's power comes from the file
    flow_power names (read_flow_power_w) or from logic_power_mw, not both."""
    lines = b["lines"]
    sh = shares_pct(lines)
    p_lane = sum(l.p_w for l in lines)
    e_lane = energy_pj_per_bit(p_lane)
    e_fe = energy_pj_per_bit(b["p_fe"])
    out = [f"Adsteer energy budget at {corner} (schematic, lane.sp's wire-load estimates, "
           f"none inside txout; post-tap "
           f"code {post}, DCC code {dcc}; E = P / 8 Gb/s)",
           "Currents: model/energy.py's ngspice slices of spice/lane.sp at this corner "
           "(build/energy/" + corner + "/SLICE/deck.sp; slice of each line in budget.csv).",
           "",
           f"{'block':44s} {'n':>3s} {'V':>6s} {'I one':>10s} {'P':>8s} {'E':>8s} {'share':>6s}",
           f"{'':44s} {'':>3s} {'(V)':>6s} {'(mA)':>10s} {'(mW)':>8s} {'(pJ/b)':>8s} {'(%)':>6s}"]
    rows = []
    for l, s in zip(lines, sh):
        out.append(f"{l.label:44s} {l.count:3d} {l.v_v:6.3f} {l.i_a * 1e3:10.4f} "
                   f"{l.p_w * 1e3:8.3f} {l.e_pj:8.4f} {s:6.1f}")
        rows.append(dict(block=l.key, count=l.count, v_v=f"{l.v_v:.4f}", i_one_ma=f"{l.i_a * 1e3:.5f}",
                         p_mw=f"{l.p_w * 1e3:.4f}", e_pj_per_bit=f"{l.e_pj:.5f}",
                         share_pct=f"{s:.2f}", source=l.source))
    out.append("-" * 90)
    out.append(f"{'lane supply and reference (sum)':44s} {'':3s} {'':6s} {'':10s} "
               f"{p_lane * 1e3:8.3f} {e_lane:8.4f} {100.0:6.1f}")
    rows.append(dict(block="lane_total", count="", v_v="", i_one_ma="", p_mw=f"{p_lane * 1e3:.4f}",
                     e_pj_per_bit=f"{e_lane:.5f}", share_pct="100.00", source=f"sum, {corner}"))
    out += ["",
            "DAC cells (their current comes from the pads: term's line above is its near-end",
            "share from vdd, the far end supplies the rest; no line of their own in the sum):"]
    for k in DAC_KINDS:
        i = b["dac"][k]
        out.append(f"  {k:10s} n = {n[k]}: {i * 1e3:7.3f} mA in all, {i / n[k] * 1e3:7.3f} mA each")
        rows.append(dict(block=f"{k}_current", count=n[k], v_v="", i_one_ma=f"{i / n[k] * 1e3:.5f}",
                         p_mw="", e_pj_per_bit="", share_pct="", source=f"slice output, {corner}"))
    i_fe = b["i_dac"] - b["i_term"]
    out += [f"  I_dac = {b['i_dac'] * 1e3:.3f} mA, I_term = {b['i_term'] * 1e3:.3f} mA (from vdd), "
            f"I_fe = I_dac - I_term = {i_fe * 1e3:.3f} mA (far-end supply current in the same run: "
            f"{b['i_vtt_check'] * 1e3:.3f} mA)",
            f"  mean pad voltages: padp {b['v_padp']:.4f} V, padn {b['v_padn']:.4f} V",
            "",
            f"far end's share (an estimate, P_fe = I_fe x mean pad voltage): "
            f"{b['p_fe'] * 1e3:.3f} mW, {e_fe:.4f} pJ/bit",
            f"lane without the far end's share: {e_lane:.4f} pJ/bit",
            f"lane with the far end's share:    {e_lane + e_fe:.4f} pJ/bit"]
    rows.append(dict(block="farend_estimate", count="", v_v="", i_one_ma=f"{i_fe * 1e3:.5f}",
                     p_mw=f"{b['p_fe'] * 1e3:.4f}", e_pj_per_bit=f"{e_fe:.5f}", share_pct="",
                     source=f"estimate from I_dac, I_term, pad voltages, {corner}"))
    if flow_power is not None and logic_power_mw is not None:
        raise BudgetError("give the logic's power once: a report file or --logic-power-mw")
    if flow_power is None and logic_power_mw is None:
        out.append("logic: not included, the flow's power report is not there yet")
        e_logic = None
    else:
        if flow_power is not None:
            p_logic = read_flow_power_w(flow_power)
            source = f"the flow's power report {flow_power}"
        else:
            p_logic = _finite(logic_power_mw, "--logic-power-mw") * 1e-3
            if p_logic <= 0:
                raise BudgetError("--logic-power-mw must be positive")
            source = "--logic-power-mw (bench flow's logic_power_mw)"
        e_logic = energy_pj_per_bit(p_logic)
        out.append(f"logic: {p_logic * 1e3:.3f} mW, {e_logic:.4f} pJ/bit, from {source}")
        out.append(f"lane and logic, without the far end's share: {e_lane + e_logic:.4f} pJ/bit")
        out.append(f"lane and logic, with the far end's share:    {e_lane + e_logic + e_fe:.4f} pJ/bit")
        rows.append(dict(block="logic", count="", v_v="", i_one_ma="", p_mw=f"{p_logic * 1e3:.4f}",
                         e_pj_per_bit=f"{e_logic:.5f}", share_pct="", source=source))
        rows.append(dict(block="lane_logic_total", count="", v_v="", i_one_ma="",
                         p_mw=f"{(p_lane + p_logic) * 1e3:.4f}",
                         e_pj_per_bit=f"{e_lane + e_logic:.5f}", share_pct="",
                         source=f"lane sum and logic, {corner}"))
        rows.append(dict(block="lane_logic_farend_total", count="", v_v="", i_one_ma="",
                         p_mw=f"{(p_lane + p_logic + b['p_fe']) * 1e3:.4f}",
                         e_pj_per_bit=f"{e_lane + e_logic + e_fe:.5f}", share_pct="",
                         source=f"lane sum, logic and the far end's estimate, {corner}"))
    if lane_pj is not None:
        lp = _finite(lane_pj, "--lane-pj")
        if lp <= 0:
            raise BudgetError("--lane-pj must be positive")
        out.append(f"bench lane's figure: {lp:.3f} pJ/bit (energy_pj_per_bit of bench lane at "
                   f"{lane_corner or corner}, the whole transistor lane, as given on the command line; "
                   f"not rerun here)")
        out.append(f"budget / lane = {e_lane / lp:.3f} ({e_lane - lp:+.3f} pJ/bit)")
    return "\n".join(out) + "\n", rows


def write_csv(rows, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    keys = ["block", "count", "v_v", "i_one_ma", "p_mw", "e_pj_per_bit", "share_pct", "source"]
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=keys)
        w.writeheader()
        for r in rows:
            w.writerow(r)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Energy budget of the lane, block by block")
    ap.add_argument("--corner", required=True, choices=sorted(corners.CORNERS))
    ap.add_argument("--lane-pj", type=float, default=None,
                    help="bench lane's energy_pj_per_bit to compare with")
    ap.add_argument("--lane-corner", default=None,
                    help="corner of the --lane-pj figure (default: --corner)")
    ap.add_argument("--post", type=int, default=lanebench.POST_CODE, help="post-tap code 0..15")
    ap.add_argument("--dcc", type=int, default=lanebench.DCC_CODE, help="DCC code 0..31")
    ap.add_argument("--flow-power", default=None,
                    help="the flow's power of the logic: bench flow's logic_power.txt, "
                         "a report_power text or a metrics JSON")
    ap.add_argument("--logic-power-mw", type=float, default=None,
                    help="the logic's power in mW (bench flow's logic_power_mw)")
    ap.add_argument("--dir", default=None, help="run folder (default build/energy/CORNER)")
    a = ap.parse_args(argv)
    work = a.dir or os.path.join(ROOT, "build", "energy", a.corner)
    try:
        if a.flow_power is not None and not os.path.exists(a.flow_power):
            raise BudgetError(f"--flow-power {a.flow_power}: no such file")
        n = counts()
        figs = simulate(a.corner, a.post, a.dcc, work)
        b = budget(figs, corners.CORNERS[a.corner][1], n, a.corner)
        if a.flow_power is not None and a.logic_power_mw is not None:
            raise BudgetError("give --flow-power or --logic-power-mw, not both")
        text, rows = report(b, n, a.corner, a.post, a.dcc, a.lane_pj, a.lane_corner, a.flow_power,
                            a.logic_power_mw)
    except (BudgetError, ValueError) as e:
        print(f"energy budget FAILED: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    write_csv(rows, os.path.join(work, "budget.csv"))
    with open(os.path.join(work, "budget.txt"), "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
