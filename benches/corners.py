"""Model headers for the three corners of the specification, for decks run
outside signoff (block benches, make targets). Inside signoff, the bench reads
$SIGNOFF_HEADER instead. The corners are read from signoff/lane.limits.toml (benches/config.py). The
include list is the kit's combined model set
($PDK_ROOT/sky130A/libs.tech/combined), loaded file by file, which is faster than
the kit's .lib call.

    python3 benches/corners.py tt_1v80_25C > header.spice
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import config  # noqa: E402

# name: (process, vdd_v, temp_c, res, cap), from signoff/lane.limits.toml
CORNERS = config.corners()

_NOM = {"typical": "nom", "high": "high", "low": "low"}


def header(corner, seed=1, mismatch=False):
    """Return the model header text of one corner; raise KeyError on an unknown
    one. mismatch=True switches the kit's device mismatch on (MC_MM_SWITCH), drawn
    from the fixed seed, as signoff's samples do."""
    if corner not in CORNERS:
        raise KeyError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    return header_of(corner, *CORNERS[corner], seed=seed, mismatch=mismatch)


def header_of(title, proc, vdd, temp, res, cap, seed=1, mismatch=False):
    """The model header of any combination of device process, supply,
    temperature and resistor / capacitor corner (a cross corner too)."""
    if res not in _NOM or cap not in _NOM:
        raise KeyError(f"unknown res / cap corner {res!r} / {cap!r}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    comb = f"{root}/sky130A/libs.tech/combined"
    if not os.path.isdir(comb):
        raise RuntimeError(f"kit models not found: {comb}")
    lines = [
        f"* {title}: devices {proc}, res {res}, cap {cap}, {vdd:g} V, {temp:g} C",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {comb}/continuous/parameters_fet_{proc}.spice",
        f".include {comb}/continuous/parameters_res_{_NOM[res]}.spice",
        f".include {comb}/continuous/parameters_cap_{_NOM[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {comb}/continuous/models_{part}.spice")
    lines += [
        f".include {comb}/corners/{proc}.spice",
        f".include {comb}/corners/{proc}/specialized_cells.spice",
        f".include {comb}/rescap/res_{res}__cap_{cap}.spice",
        f".include {comb}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: corners.py CORNER")
    sys.stdout.write(header(sys.argv[1]))
