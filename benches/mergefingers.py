"""Merge the parallel fingers of the extracted output stage into m-multiplied
instances, so that a bench simulates the extraction at the schematic's cost.

    python3 benches/mergefingers.py IN.spice OUT.spice [--subckt txout]
    from mergefingers import merge_text
    text, stats = merge_text(open(path).read(), subckt="txout")

Magic writes a MOSFET drawn with nf fingers as nf instances, one a finger
(build/extracted/txout.spice: 1481 instances for the 60 legs, 20 switch halves
and 4 muxes). For the kit's BSIM4 models, N instances of one model with the
same w, l, gate, bulk and the same two source/drain nets are one instance with
m = N: the channel current, charge and noise of identical parallel devices add,
and the junction diodes are linear in area and perimeter, so an instance whose
ad/as/pd/ps are the per-net means over the fingers (each finger's drain area
counted on its drain's net, its source area on its source's net) carries the
same junction charge and leakage as the fingers together. A finger whose drain
and source are the other way round joins its group (the device is symmetric).
mult = N goes with m = N, as in the schematics, so that the kit's mismatch terms
see the group's whole area: a mismatch sample then draws once for the group, as
the schematic's instance does, where the fingers would each draw their own;
the two are alike in distribution, not draw for draw.

Only MOSFET lines (X name, four nets, a model named *fet*, then key=value
parameters) inside the named subcircuit are merged; every other line (the
extraction's capacitors, resistors, other subcircuits) is copied unchanged.
A line of that subcircuit that looks like a MOSFET but has no w, l, ad, as, pd
or ps, or a value that isn't a number, raises ValueError: the bench fails.
"""
import re
import sys

NUM = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NEEDED = ("w", "l", "ad", "as", "pd", "ps")


def number(text):
    """A SPICE number (1.5, 2e-3, 5.0403k, 3.3u); ValueError otherwise."""
    t = text.strip().lower()
    if NUM.match(t):
        return float(t)
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])[a-z]*$", t)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE[m.group(2)]


def is_mos(tokens):
    return (len(tokens) >= 6 and tokens[0][:1] in "xX"
            and "fet" in tokens[5].lower() and "=" not in tokens[5])


def parse_mos(line):
    t = line.split()
    nets = t[1:5]
    model = t[5]
    params = {}
    for p in t[6:]:
        if "=" not in p:
            raise ValueError(f"MOSFET line with a bare word {p!r}: {line.strip()}")
        k, v = p.split("=", 1)
        params[k.lower()] = v
    missing = [k for k in NEEDED if k not in params]
    if missing:
        raise ValueError(f"MOSFET line without {', '.join(missing)}: {line.strip()}")
    if "m" in params or "mult" in params or "nf" in params:
        raise ValueError(f"MOSFET line already multiplied: {line.strip()}")
    return nets, model, {k: number(v) for k, v in params.items()}


def merge_lines(lines):
    """Merge the MOSFET lines of one subcircuit body; returns (lines, stats)."""
    groups = {}
    order = []
    out = []
    for line in lines:
        t = line.split()
        if not is_mos(t):
            out.append(line)
            continue
        (d, g, s, b), model, p = parse_mos(line)
        key = (model, g, b, tuple(sorted((d, s))), p["w"], p["l"])
        if key not in groups:
            groups[key] = {"n": 0, "area": {}, "perim": {}}
            order.append(key)
            out.append(key)          # placeholder where the group's first finger stood
        grp = groups[key]
        grp["n"] += 1
        for net, a, pr in ((d, p["ad"], p["pd"]), (s, p["as"], p["ps"])):
            grp["area"][net] = grp["area"].get(net, 0.0) + a
            grp["perim"][net] = grp["perim"].get(net, 0.0) + pr
    result = []
    k = 0
    nin = sum(groups[key]["n"] for key in order)
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, g, b, (n1, n2), w, l = item
        grp = groups[item]
        n = grp["n"]
        if n1 == n2:
            ad = as_ = grp["area"][n1] / (2 * n)
            pd = ps = grp["perim"][n1] / (2 * n)
        else:
            ad, pd = grp["area"][n1] / n, grp["perim"][n1] / n
            as_, ps = grp["area"][n2] / n, grp["perim"][n2] / n
        result.append(f"Xmf{k} {n1} {g} {n2} {b} {model} m={n} mult={n} "
                      f"ad={ad:.6g} pd={pd:.6g} as={as_:.6g} ps={ps:.6g} w={w:.6g} l={l:.6g}\n")
        k += 1
    return result, {"fingers": nin, "instances": len(order)}


def subckt_span(lines, subckt):
    """(index of the `.subckt SUBCKT` line, index of its `.ends`) in a netlist's lines.
    Raises ValueError when the subcircuit is missing, appears twice or has no .ends."""
    starts = [i for i, l in enumerate(lines)
              if l.split()[:2] and l.split()[0].lower() == ".subckt" and l.split()[1] == subckt]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subcircuit {subckt}")
    i0 = starts[0]
    i1 = next((i for i in range(i0 + 1, len(lines)) if lines[i].split()[:1]
               and lines[i].split()[0].lower() == ".ends"), None)
    if i1 is None:
        raise ValueError(f"subcircuit {subckt} has no .ends")
    return i0, i1


def merge_text(text, subckt="txout"):
    """Merge the MOSFET fingers of `.subckt SUBCKT ... .ends` in a netlist text
    (a subcircuit with none comes back as it was). Raises ValueError when the
    subcircuit is missing or appears twice, or a MOSFET line can't be read."""
    lines = text.splitlines(keepends=True)
    i0, i1 = subckt_span(lines, subckt)
    body, stats = merge_lines(lines[i0 + 1:i1])
    return "".join(lines[:i0 + 1] + body + lines[i1:]), stats


def main(argv):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("--subckt", default="txout")
    a = ap.parse_args(argv)
    with open(a.src) as f:
        text, stats = merge_text(f.read(), a.subckt)
    with open(a.dst, "w") as f:
        f.write(text)
    print(f"# {a.subckt}: {stats['fingers']} MOSFET fingers merged into "
          f"{stats['instances']} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
