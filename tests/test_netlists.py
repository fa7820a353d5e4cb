"""The IP's netlists (spice/*.sp) hold kit devices and the project's own
subcircuits only: no source, switch, controlled source, behavioural element or
ideal passive inside or between the blocks; every MOSFET carries its junction
areas and perimeters; the only plain capacitors are the cw_* wire-load estimates
of the levels above the leaf blocks (txout.sp, lane.sp)."""
import glob
import os
import re

import pytest

import config

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEAVES = config.cells()        # the leaf cells signoff/lane.toml lists
LEVELS = ["txout", "lane"]
KIT = re.compile(r"^sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|"
                 r"pfet_01v8_hvt|res_high_po|res_xhigh_po|res_generic_po|cap_mim_m3_1|"
                 r"cap_mim_m3_2)$")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")


def cards(text):
    """Element cards of a netlist: comments dropped, '+' lines joined."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("continuation line before any card")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def problems(text, own, wire_caps):
    """Every rule the netlist text breaks, as short strings (empty when clean)."""
    bad = []
    for c in cards(text):
        if c.startswith("."):
            if c.split()[0].lower() not in (".subckt", ".ends", ".param"):
                bad.append(f"control card: {c}")
            continue
        kind = c[0].lower()
        words = c.split()
        if kind == "x":
            pos = [w for w in words[1:] if "=" not in w]
            model = pos[-1]
            if model in own:
                continue
            if not KIT.match(model):
                bad.append(f"not a kit device or own block: {c}")
            elif MOS.match(model):
                keys = {w.split("=")[0].lower() for w in words if "=" in w}
                missing = {"ad", "as", "pd", "ps"} - keys
                if missing:
                    bad.append(f"MOSFET without {sorted(missing)}: {c}")
            if KIT.match(model):
                # the kit's mismatch scales with 1/sqrt(w l mult): m= alone copies
                # one finger's draw to every copy, so m and mult must agree
                kv = {w.split("=")[0].lower(): w.split("=", 1)[1] for w in words if "=" in w}
                if kv.get("m", "1") != kv.get("mult", "1"):
                    bad.append(f"m and mult differ (the kit's mismatch reads mult): {c}")
        elif kind == "c" and wire_caps and words[0].lower().startswith("cw_"):
            continue
        else:
            bad.append(f"element not allowed in the IP: {c}")
    return bad


def own_subckts():
    names = set()
    for p in glob.glob(os.path.join(ROOT, "spice", "*.sp")):
        for c in cards(open(p).read()):
            if c.lower().startswith(".subckt"):
                names.add(c.split()[1])
    return names


@pytest.mark.parametrize("name", LEAVES + LEVELS)
def test_netlist_holds_kit_devices_and_own_blocks_only(name):
    text = open(os.path.join(ROOT, "spice", name + ".sp")).read()
    assert problems(text, own_subckts(), wire_caps=name in LEVELS) == []


@pytest.mark.parametrize("name", LEAVES + LEVELS)
def test_each_file_is_one_block_with_its_header(name):
    text = open(os.path.join(ROOT, "spice", name + ".sp")).read()
    subs = [c.split()[1] for c in cards(text) if c.lower().startswith(".subckt")]
    assert name in subs
    # the block's own helpers are private subcircuits named after it
    assert all(s == name or s.startswith(name + "_") for s in subs)
    head = text.split(".subckt")[0]
    assert head.count("\n*") >= 10, "the header comment gives topology and sizes"
    assert "placeholder" not in text.lower() and "after sizing" not in text.lower()


def test_the_rules_catch_what_they_forbid():
    own = {"ckbuf"}
    ok = "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    assert problems(ok, own, False) == []
    assert problems("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", own, False)
    assert problems("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29\n"
                    "+ pd=2.58 ps=2.58\n", own, False) == []
    assert problems("v1 a 0 1.8\n", own, False)
    assert problems("b1 a 0 v=v(x)\n", own, False)
    assert problems("e1 a 0 b 0 10\n", own, False)
    assert problems("r1 a b 50\n", own, False)
    assert problems("s1 a b c d sw\n", own, False)
    assert problems("a1 a b dly\n", own, False)
    assert problems(".model sw sw\n", own, False)
    assert problems("x1 a b c nokit_nfet w=1\n", own, False)
    assert problems("cw_net net vss 10f\n", own, True) == []
    assert problems("cw_net net vss 10f\n", own, False)
    assert problems("c1 net vss 10f\n", own, True)
    assert problems("x1 a b vdd vss ckbuf\n", own, False) == []
    assert problems(ok.replace("ps=2.58", "ps=2.58 m=4"), own, False)
    assert problems(ok.replace("ps=2.58", "ps=2.58 m=4 mult=4"), own, False) == []
    with pytest.raises(ValueError):
        cards("+ w=1\n")
