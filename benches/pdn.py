"""Bench pdn: the lane's supply network, small signal ("What each locked figure
measures", pdn).

    python3 benches/pdn.py                       # under signoff (cell decap)
    python3 benches/pdn.py --corner ff_1v89_0C   # outside it, build/pdn/CORNER

One ngspice deck, three copies of the network side by side (no node shared but
vss): the board's supply, an ideal source at the corner's vdd (an ac short),
behind the package (benches/lane.py's PACKAGE_R_OHM in series with an
inductance: PACKAGE_L_H, and 0.5 nH and 2 nH beside it) into a node that stands
for the lane's vdd node (where bench lane's blocks take their supply), the
lane's own decoupling on that node as spice/lane.sp instantiates it (each
instance of subcircuit decap there, its vss on the ideal ground), and a 1 A ac
current source from that node to vss. An op first: the decap is biased at the
corner's vdd (the node is checked there: the decoupling draws no DC current);
then an ac run, POINTS_PER_DECADE points a decade from F_LO to F_HI, |v| of each
node written with wrdata (lanemeas/pdn.py reads the peak).

Inputs. Under signoff: $SIGNOFF_HEADER (models at the corner), $SIGNOFF_NETLIST
(the decap's netlist, from the cell list of the bench), $SIGNOFF_VDD, and it
works in $SIGNOFF_DIR. Outside signoff: benches/corners.py's header and
spice/decap.sp, in build/pdn/CORNER.

Prints
    peak_impedance_ohm = Z       the largest |Z| from F_LO to F_HI, package 1 nH
and as comments its frequency, the same figure with the package at 0.5 nH and
at 2 nH, the bias and the grid. Exits non-zero with one line when ngspice fails,
the netlist holds no decap, or a figure can't be read.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import config  # noqa: E402
import corners  # noqa: E402
import spicerun  # noqa: E402
from lane import PACKAGE_L_H, PACKAGE_R_OHM  # noqa: E402
from lanemeas import pdn  # noqa: E402

F_LO = 10e6               # Hz, the band of the figure
F_HI = 4e9
POINTS_PER_DECADE = 100   # the figure needs at least 20
PACKAGE_L_ALT_H = (0.5e-9, 2e-9)   # the other packages printed beside it
LANE_SP = os.path.join(ROOT, "spice", "lane.sp")
BIAS_TOL_V = 1e-3         # the node's op against the corner's vdd


def decap_instances(path=LANE_SP):
    """The instances of subcircuit decap in spice/lane.sp, as [(name, vdd node,
    vss node)]. Raises ValueError when the file can't be read, holds none, or one
    is not on the lane's ports vdd and vss (the bench places each on its own
    network's vdd node and on vss)."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise ValueError(f"cannot read {path}: {e}") from e
    out = []
    for ln in lines:
        t = ln.split()
        if len(t) >= 2 and t[0][0] in "xX" and t[-1] == "decap":
            if len(t) != 4:
                raise ValueError(f"{path}: instance {t[0]} of decap has {len(t) - 2} nodes, not 2")
            out.append((t[0], t[1], t[2]))
    if not out:
        raise ValueError(f"{path} holds no instance of subcircuit decap")
    for name, a, b in out:
        if (a, b) != ("vdd", "vss"):
            raise ValueError(f"{path}: {name} sits on {a} / {b}, not on the lane's vdd / vss")
    return out


def packages():
    """[(tag, L in H)]: the specification's package first, then the others."""
    return [("pkg", PACKAGE_L_H)] + [(f"alt{k}", L) for k, L in enumerate(PACKAGE_L_ALT_H)]


def deck(header, netlist, vdd, instances):
    s = [f"* bench pdn: the lane's supply network, 1 A ac into its vdd node\n"
         f".include {header}\n.include {netlist}\n"]
    names = []
    for tag, L in packages():
        n = f"n_{tag}"
        s.append(f"* board supply (ideal, an ac short) behind the package: "
                 f"{PACKAGE_R_OHM:g} ohm, {L * 1e9:g} nH\n"
                 f"Vb_{tag} vs_{tag} 0 {vdd}\nRp_{tag} vs_{tag} vp_{tag} {PACKAGE_R_OHM:g}\n"
                 f"Lp_{tag} vp_{tag} {n} {L:.4e}\nI_{tag} {n} 0 dc 0 ac 1\n")
        for name, _, _ in instances:
            s.append(f"{name}_{tag} {n} 0 decap\n")
        names.append(n)
    zs = " ".join(f"z_{n}" for n in names)
    lets = "\n".join(f"let z_{n} = mag(v({n}))" for n in names)
    s.append(f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
print v({names[0]})
ac dec {POINTS_PER_DECADE} {F_LO:.6e} {F_HI:.6e}
{lets}
wrdata pdn.txt {zs}
quit
.endc
.end
""")
    return "".join(s), [f"z_{n}" for n in names]


OP_LINE = re.compile(r"^v\(n_pkg\)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--dir", default=None)
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_DIR") and not a.corner:
        work = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner, kind = os.environ.get("SIGNOFF_CORNER", "?"), "from $SIGNOFF_NETLIST"
    else:
        corner = a.corner or "tt_1v80_25C"
        if corner not in corners.CORNERS:
            sys.exit(f"pdn bench: unknown corner {corner}")
        work = os.path.abspath(a.dir or os.path.join(ROOT, "build", "pdn", corner))
        os.makedirs(work, exist_ok=True)
        header = os.path.join(work, "header.spice")
        with open(header, "w") as f:
            f.write(corners.header(corner))
        netlist, kind = os.path.join(ROOT, "spice", "decap.sp"), "spice/decap.sp"
        vdd = corners.CORNERS[corner][1]
    try:
        with open(netlist) as f:
            if "decap" not in config.subckts(f.read()):
                sys.exit(f"pdn bench: {netlist} defines no subcircuit decap")
        inst = decap_instances()
    except (OSError, ValueError) as e:
        sys.exit(f"pdn bench: {e}")
    text, names = deck(header, netlist, vdd, inst)
    table = os.path.join(work, "pdn.txt")
    if os.path.exists(table):
        os.remove(table)
    try:
        log = spicerun.run(text, work, name="pdn.sp", timeout_s=600)
    except spicerun.SpiceError as e:
        sys.exit(f"pdn bench: {e}")
    m = OP_LINE.search(log)
    if not m:
        sys.exit("pdn bench: the op printed no v(n_pkg)")
    vop = float(m.group(1))
    if abs(vop - vdd) > BIAS_TOL_V:
        sys.exit(f"pdn bench: the decap's op is {vop:.4f} V, not the corner's {vdd:g} V")
    try:
        w = pdn.read_table(table, names)
        res = [pdn.peak(w["frequency"], w[n], F_LO, F_HI, 20) for n in names]
    except pdn.PdnError as e:
        sys.exit(f"pdn bench: {e}")
    (z, fz), alts = res[0], res[1:]
    out = [f"peak_impedance_ohm = {z:.4f}",
           f"# peak at {fz / 1e6:.1f} MHz: package {PACKAGE_L_H * 1e9:g} nH + "
           f"{PACKAGE_R_OHM:g} ohm, {corner}, the lane's decoupling "
           f"({', '.join(i[0] for i in inst)} of spice/lane.sp, netlist {kind}) biased at "
           f"{vop:.4f} V; 1 A ac into the node, {F_LO / 1e6:g} MHz .. {F_HI / 1e9:g} GHz, "
           f"{POINTS_PER_DECADE} points a decade"]
    for (tag, L), (za, fa) in zip(packages()[1:], alts):
        out.append(f"# package {L * 1e9:g} nH + {PACKAGE_R_OHM:g} ohm: peak {za:.4f} ohm "
                   f"at {fa / 1e6:.1f} MHz")
    for ln in out:
        print(ln)
    with open(os.path.join(work, "figures.txt"), "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
