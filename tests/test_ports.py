"""Every leaf block's .subckt port list equals the one place that lists the pins:
the block table of docs/architecture.md (and the levels above, txout and lane)."""
import os
import re

import config

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def expand(ports):
    """'t0 ... t14' -> t0 t1 ... t14; other words as they are."""
    words = ports.split()
    out = []
    i = 0
    while i < len(words):
        if i + 2 < len(words) and words[i + 1] in ("...", "..") :
            a = re.fullmatch(r"([A-Za-z_]+)(\d+)", words[i])
            b = re.fullmatch(r"([A-Za-z_]+)(\d+)", words[i + 2])
            assert a and b and a.group(1) == b.group(1), f"bad range {words[i:i + 3]}"
            out += [f"{a.group(1)}{k}" for k in range(int(a.group(2)), int(b.group(2)) + 1)]
            i += 3
        else:
            out.append(words[i])
            i += 1
    return out


def table():
    """block -> port list from the architecture page's tables."""
    rows = {}
    with open(os.path.join(ROOT, "docs", "architecture.md")) as f:
        for line in f:
            m = re.match(r"^\|\s*(\w+)\s*\|\s*`([^`]+)`\s*\|", line)
            if m:
                rows[m.group(1)] = expand(m.group(2))
    return rows


def subckt_ports(path, name):
    with open(path) as f:
        text = f.read()
    # join continuation lines, then find the .subckt line of that name
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    assert m, f"{path} has no .subckt {name}"
    return m.group(1).split()


def test_expand():
    assert expand("a t0 ... t3 b") == ["a", "t0", "t1", "t2", "t3", "b"]


def test_every_cell_and_level_matches_the_table():
    rows = table()
    names = config.cells() + ["txout", "lane"]
    missing = [n for n in names if n not in rows]
    assert not missing, f"docs/architecture.md lists no ports for {missing}"
    for n in names:
        got = subckt_ports(os.path.join(ROOT, "spice", n + ".sp"), n)
        assert got == rows[n], f"{n}: spice/{n}.sp has {got}, docs/architecture.md {rows[n]}"
