"""Bench termr: each pad's termination resistance on the drawn output stage, from
one DC operating point.

    python3 benches/termr.py                                  # under signoff (signoff/txout.toml)
    python3 benches/termr.py --corner ss_1v71_85C --extracted build/extracted/txout.spice

The netlist is what the other benches of the output stage simulate
(benches/txout_bench.py setup()): under signoff $SIGNOFF_NETLIST, the
extraction with its fingers merged and each res_generic_po body given the two
heads measured on the drawn GDS (benches/config.py bench_netlist(),
benches/termheads.py), or with `signoff sim --schematic` spice/txout.sp with
spice/term.sp; outside signoff the same from --extracted, else the schematic.

The deck: txout with vdd at the corner's supply and every other port (vss,
biases, streams, pulses, code inputs) at 0 V, so that the current array and
the muxes' tails are off and a pad's only DC path is its termination; a bench
sink of I_PAD (8 mA, a pad's current at full scale with the far end's 50 ohm:
bench pi's operating point) from each pad to ground. R = drop / I_PAD, the
drop v(vdd) - v(pad) printed by the deck itself (resistance()). The switch halves' off drains leak pA into the pads,
under 1e-6 of I_PAD.

Prints padp_ohm and padn_ohm and '#' lines: the netlist, the supply and the two drops.
Exits non-zero when ngspice fails or a drop is missing, garbled or puts
the pad at or above vdd.
"""
import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import txout_bench  # noqa: E402
from spicerun import SpiceError, figures, run  # noqa: E402

I_PAD = 8e-3          # A from each pad into its sink
PADS = ("padp", "padn")
SUPPLY = "vdd"


class TermError(ValueError):
    """A figure of the run is missing, garbled or not a termination."""


def ports(netlist_text, name="txout"):
    """The port list of `.subckt NAME` in a netlist text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist_text)
    m = re.search(rf"(?im)^\s*\.subckt\s+{name}\s+([^\n]*)$", text)
    if not m:
        raise TermError(f"the netlist defines no .subckt {name}")
    p = [t for t in m.group(1).split() if "=" not in t]
    miss = [n for n in PADS + (SUPPLY,) if n not in p]
    if miss:
        raise TermError(f".subckt {name} has no port {', '.join(miss)}")
    return p


def deck(header, netlist, vdd, port_list):
    conn = " ".join(n if n in PADS + (SUPPLY,) else "0" for n in port_list)
    lines = [
        "* bench termr: DC resistance of each pad's termination (benches/termr.py)",
        f".include {header}",
        f".include {netlist}",
        f"vsup {SUPPLY} 0 {vdd:g}",
        f"xtx {conn} txout",
    ]
    for p in PADS:
        lines.append(f"i{p} {p} 0 {I_PAD:g}")
    lines += [".control", "op"]
    # the drops themselves (echo keeps 6 digits: of a node voltage, 1e-5 V)
    lines.append(f'echo "v_{SUPPLY} = $&v({SUPPLY})"')
    for n in PADS:
        lines.append(f"let drop_{n} = v({SUPPLY}) - v({n})")
        lines.append(f'echo "drop_{n} = $&drop_{n}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistance(figs, pad, i_pad=I_PAD):
    """drop_PAD (v(vdd) - v(pad), V) / i_pad from the run's figures; TermError
    when the drop is missing or the pad is not below vdd."""
    if f"drop_{pad}" not in figs:
        raise TermError(f"drop_{pad} missing from the run")
    drop = figs[f"drop_{pad}"]
    if not drop > 0:
        raise TermError(f"{pad} {drop:g} V below vdd: not a termination to vdd")
    return drop / i_pad


def report(log):
    """The printed lines of one run's log."""
    figs = figures(log)
    out = [f"{p}_ohm = {resistance(figs, p):.4f}" for p in PADS]
    out.append(f"# v(vdd) {figs.get('v_vdd', float('nan')):g} V; below it padp "
               f"{figs['drop_padp']:g} V, padn {figs['drop_padn']:g} V at {1e3 * I_PAD:g} mA a pad")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="run outside signoff at this corner")
    ap.add_argument("--dir", default=None)
    ap.add_argument("--extracted", default=None, metavar="PATH",
                    help="outside signoff: this extracted txout netlist in place of spice/txout.sp")
    a = ap.parse_args(argv)
    header, netlist, vdd, work, corner, txout = txout_bench.setup("termr", a.corner, None,
                                                                  a.dir, a.extracted)
    print(f"# txout netlist: {txout}")
    try:
        with open(netlist) as f:
            plist = ports(f.read())
        log = run(deck(header, netlist, vdd, plist), work, name="termr.sp", timeout_s=600)
        for line in report(log):
            print(line)
    except (SpiceError, TermError, OSError) as e:
        sys.exit(f"bench termr ({corner}): {e}")
    print(f"# bench termr, corner {corner}, txout {txout}; run in {work}")


if __name__ == "__main__":
    main()
