"""The drawn output stage as a listed cell: the configuration (benches/config.py,
signoff/lane.toml, signoff/txout.toml), which txout netlist each bench script's
decks hold under and outside signoff, the plain RLM deck benches/txout_rlm.sp
(generated, fixed windows) and the runner's rule on two definitions of one
subcircuit."""
import math
import os
import re
import tomllib
import types

import numpy as np
import pytest

import config
import lane
import model
import spicerun
import txout_bench as tb
from lanemeas import levels as lv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIDS = ["cmlmux4", "icell", "postcell", "term"]
TXOUT_FILES = ["spice/txout.sp", "spice/cmlmux4.sp", "spice/icell.sp", "spice/postcell.sp",
               "spice/term.sp"]
STAGE_BENCHES = ["lane", "model", "duty", "levels", "taps"]
# a flat stand-in for an extracted txout: the schematic's ports, kit devices only
FLAT = (".subckt txout " + " ".join(
    [f"m{q} m{q}b" for q in range(4)] + [f"l{q} l{q}b" for q in range(4)]
    + [f"p{k}" for k in range(4)] + [f"t{i}" for i in range(15)]
    + ["vbn vbc vbm padp padn vdd vss"]) + "\n"
    "xr1 padp vdd vss sky130_fd_pr__res_generic_po w=4 l=4.1 m=8 mult=8\n"
    "c1 padp vss 1.5f\n"
    ".ends txout\n")


# the heads of FLAT's resistor, as benches/termheads.py measures a drawn one
# (11 licons 1.9 um from the body, 66 mcons over 1.97 um of 3.84 um li)
HEAD = (11, 1.9, 66, 1.97, 3.84)


FOLD = "1 res_generic_po segments given their drawn heads (benches/termheads.py)"


@pytest.fixture(autouse=True)
def drawn_heads(monkeypatch):
    """FLAT's res_generic_po body as if drawn: no test reads build/layout."""
    monkeypatch.setattr(config, "drawn_heads", lambda name="txout", path=None:
                        {(4.0, 4.1): (HEAD, HEAD)})


def load(path):
    with open(os.path.join(ROOT, path), "rb") as f:
        return tomllib.load(f)


def includes(text):
    return re.findall(r"(?im)^\s*\.include\s+(\S+)", text)


# ---- configuration ----------------------------------------------------------

def test_txout_is_a_listed_drawn_cell_and_no_leaf():
    assert config.drawn() == ["txout"]
    assert "txout" not in config.cells()
    assert set(KIDS) <= set(config.cells())        # the children stay listed
    assert config.schematic("txout") == TXOUT_FILES
    assert config.schematic("bias") == ["spice/bias.sp"]
    lib = load("signoff/lane.toml")["library"]["cells"]
    assert lib.count("txout") == 1 and set(KIDS) <= set(lib)
    entry = [c for c in load("signoff/lane.toml")["cell"] if c["name"] == "txout"]
    assert entry == [{"name": "txout", "layout": "build/layout/txout.mag",
                      "schematic": TXOUT_FILES}]


@pytest.mark.parametrize("bench", STAGE_BENCHES)
def test_every_bench_of_the_output_stage_names_txout_and_not_its_children(bench):
    cells = config.bench_cells(bench)
    assert "txout" in cells and "bias" in cells
    # txout's schematic list brings the children: naming them again would
    # define them twice in $SIGNOFF_NETLIST on the schematic
    assert not set(cells) & set(KIDS)


def test_config_refuses_what_it_does_not_know(tmp_path):
    with pytest.raises(config.ConfigError):
        config.bench_cells("no_such_bench")
    with pytest.raises(config.ConfigError):
        config.schematic("no_such_cell")
    bad = tmp_path / "x.toml"
    bad.write_text('[library]\nschematic = "spice/{cell}.sp"\n')
    with pytest.raises(config.ConfigError):
        config.cells(str(bad))


def test_drawn_needs_a_layout_key(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text('[library]\ncells = ["bias", "txout"]\nschematic = "spice/{cell}.sp"\n'
                 '[[cell]]\nname = "txout"\nschematic = ["spice/txout.sp"]\n')
    assert config.drawn(str(p)) == [] and config.cells(str(p)) == ["bias", "txout"]
    p.write_text(p.read_text() + 'layout = "build/layout/txout.mag"\n')
    assert config.drawn(str(p)) == ["txout"] and config.cells(str(p)) == ["bias"]


def test_txout_toml_corners_are_the_locked_ones():
    mine = load("signoff/txout.toml")
    assert mine["corner"] == load("signoff/lane.limits.toml")["corner"]
    assert mine["kind"] == "analog" and mine["kit"] == "sky130"
    assert mine["library"] == {"cells": ["txout"], "layout": "build/layout/{cell}.mag",
                               "schematic": TXOUT_FILES}
    bench, termr = mine["bench"]
    assert bench["command"] == "python3 benches/txout_bench.py rlm" and bench["cell"] == ["txout"]
    assert termr["command"] == "python3 benches/termr.py" and termr["cell"] == ["txout"]
    row, tp, tn = mine["spec"]
    assert row["figure"] == f"{bench['name']}.rlm" and row["min"] == 0.92
    assert row["cell"] == "txout" and row["unit"] and row["about"]
    for r, pad in ((tp, "padp"), (tn, "padn")):
        assert r["figure"] == f"termr.{pad}_ohm" and (r["min"], r["max"]) == (49.0, 51.0)
        assert r["corners"] == ["tt_1v80_25C"] and r["reason"] and r["cell"] == "txout"


# ---- the netlist outside signoff ---------------------------------------------

def test_schematic_netlist_holds_txout_once_after_its_children():
    text, label = config.netlist_text()
    names = config.subckts(text)
    assert label == "schematic" and names.count("txout") == 1
    assert len(names) == len(set(names))
    assert all(names.index(k) < names.index("txout") for k in KIDS)
    assert config.netlist_kind(text) == "schematic"
    assert "* ---- txout: schematic (spice/txout.sp)" in text


def test_extracted_netlist_replaces_the_schematic(tmp_path):
    ext = tmp_path / "txout.spice"
    ext.write_text(FLAT)
    text, label = config.netlist_text(str(ext))
    assert label.startswith("extracted ") and label.split(";")[0].endswith("txout.spice")
    assert config.subckts(text).count("txout") == 1
    assert "xmux_m" not in text                 # no line of spice/txout.sp
    # the body keeps its size and gets its two drawn heads (benches/termheads.py)
    assert "sky130_fd_pr__res_generic_po w=4 l=4.1 m=8 mult=8 r={sw_rp1*1.9/" in text
    assert "1 res_generic_po segments given their drawn heads" in label
    assert config.netlist_kind(text) == "extracted"
    out = tmp_path / "cells.spice"
    assert config.write_netlist(str(out), str(ext)) == label
    assert out.read_text() == text


def test_extracted_netlist_missing_or_garbled_fails(tmp_path):
    with pytest.raises(config.ConfigError, match="not found"):
        config.netlist_text(str(tmp_path / "none.spice"))
    bad = tmp_path / "other.spice"
    bad.write_text(".subckt txoutx a b\n.ends\n")
    with pytest.raises(config.ConfigError, match="no .subckt txout"):
        config.netlist_text(str(bad))
    # an extraction that brings a second copy of a leaf cell is refused
    dup = tmp_path / "dup.spice"
    dup.write_text(FLAT + ".subckt bias a b\n.ends bias\n")
    with pytest.raises(config.ConfigError, match="bias twice"):
        config.netlist_text(str(dup))
    with pytest.raises(config.ConfigError):
        config.netlist_kind("* nothing here\n")


def test_netlist_kind_reads_signoffs_schematic_form():
    # the form signoff writes with --schematic: the children before .subckt txout
    text = "".join(open(os.path.join(ROOT, f)).read() for f in TXOUT_FILES[1:] + TXOUT_FILES[:1])
    assert config.netlist_kind(text) == "schematic"
    assert config.netlist_kind(FLAT) == "extracted"


# ---- the decks: no spice/txout.sp of their own --------------------------------

def deck_texts(netlist):
    runs, codes, times, tend = tb.plan("levels")
    out = {"levels": tb.deck("h.spice", netlist, 1.8, runs, codes, times, tend)}
    _, syms = lane.sent_symbols(64)
    out["lane"] = lane.deck("h.spice", netlist, 1.8, 20e-9, syms)
    out["lane_frontend"] = lane.deck("h.spice", netlist, 1.8, 20e-9, syms, frontend=True)
    out["model_tran"] = "".join(model.tran_deck("h.spice", netlist, 1.8)[0])
    out["model_ac"] = model.ac_deck("h.spice", netlist, 1.8)
    return out


@pytest.mark.parametrize("name", ["levels", "lane", "lane_frontend", "model_tran", "model_ac"])
def test_decks_take_txout_from_the_cell_netlist_alone(name):
    text = deck_texts("/run/cells.spice")[name]
    inc = includes(text)
    assert "/run/cells.spice" in inc
    assert not [p for p in inc if p.endswith("txout.sp")], inc
    assert not [p for p in inc if os.path.basename(p) in {k + ".sp" for k in KIDS}]
    if name == "lane":
        # the whole lane: spice/lane.sp instantiates txout, and the deck the lane
        assert [p for p in inc if p.endswith("spice/lane.sp")]
        assert re.search(r"(?m)\blane$", text)
    else:
        assert re.search(r"(?m)\btxout$", text)     # the stage is instantiated


def test_model_ac_deck_measures_the_termination_through_txout():
    text = model.ac_deck("h.spice", "c.spice", 1.8)
    assert not re.search(r"(?m)^X\S*( \S+)+ term$", text)   # term is no cell of its own there
    x2 = re.search(r"(?m)^Xtx2 (.*)\n\+ (.*)$", text)
    nodes = (x2.group(1) + " " + x2.group(2)).split()
    assert nodes[-1] == "txout" and nodes[-5:-1] == ["tp", "tn", "vdd", "0"]
    assert nodes[:-5] == ["0"] * 38                # every input, bias and tail off


def test_txout_bench_setup_under_signoff_uses_the_netlist(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(FLAT)
    for k, v in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", str(tmp_path / "h.spice")),
                 ("SIGNOFF_NETLIST", str(cells)), ("SIGNOFF_VDD", "1.71"),
                 ("SIGNOFF_CORNER", "ss_1v71_85C")):
        monkeypatch.setenv(k, v)
    header, netlist, vdd, work, corner, kind = tb.setup("levels", None, None, None)
    # the copy in the run folder, its resistor given the drawn heads
    assert netlist == str(tmp_path / "cells_merged.spice") and vdd == 1.71
    assert corner == "ss_1v71_85C" and " r={sw_rp1*1.9/" in open(netlist).read()
    assert kind == ("extracted; 1 res_generic_po segments given their drawn heads "
                    "(benches/termheads.py), from $SIGNOFF_NETLIST")
    with pytest.raises(SystemExit):
        tb.setup("levels", None, None, None, extracted=str(cells))
    a = types.SimpleNamespace(corner=None, extracted=None, standin=False,
                              frontend_standin=False, dir=None, remeasure=False)
    run = lane.inputs(a)
    assert run.signoff and run.netlist == netlist and run.txout.startswith("extracted")
    a.extracted = str(cells)
    with pytest.raises(SystemExit):
        lane.inputs(a)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="the corner header needs $PDK_ROOT")
def test_scripts_outside_signoff_write_schematic_or_extracted_never_both(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    ext = tmp_path / "txout.spice"
    ext.write_text(FLAT)
    for sub, extracted in (("s", None), ("e", str(ext))):
        work = tmp_path / sub
        _, netlist, _, _, _, kind = tb.setup("levels", "tt_1v80_25C", None, str(work), extracted)
        text = open(netlist).read()
        assert config.subckts(text).count("txout") == 1
        assert ("xmux_m" in text) == (extracted is None)
        assert kind == ("schematic" if extracted is None else "extracted " + os.path.relpath(ext, ROOT)
                        + "; " + FOLD)
        a = types.SimpleNamespace(corner="tt_1v80_25C", extracted=extracted, standin=False,
                                  frontend_standin=False, dir=str(work / "lane"), remeasure=False)
        run = lane.inputs(a)
        assert open(run.netlist).read() == text and run.txout == kind
        _, mnet, _, mkind = model.corner_setup("tt_1v80_25C", str(work / "model"), extracted)
        assert open(mnet).read() == text and mkind == kind
    with pytest.raises(SystemExit):
        tb.setup("levels", "tt_1v80_25C", None, str(tmp_path / "x"), str(tmp_path / "none"))
    with pytest.raises(model.ModelError):
        model.corner_setup("tt_1v80_25C", str(tmp_path / "y"), str(tmp_path / "none"))


# ---- the plain RLM deck --------------------------------------------------------

def test_rlm_deck_is_the_generators_output():
    with open(tb.RLM_DECK) as f:
        committed = f.read()
    assert committed == tb.rlm_deck(), \
        "benches/txout_rlm.sp differs from `python3 benches/txout_bench.py rlm-deck`"
    assert tb.RLM_GENERATOR in committed.splitlines()[1]


def test_rlm_windows_arithmetic():
    w = tb.rlm_windows()
    assert [x[0] for x in w] == [-3, -1, 1, 3]
    # by hand: -3 is held over symbols 30..41, so its window ends at symbol 42's
    # pulse source edge: 1 ns + 43 x 250 ps + 174.2 ps - 20 ps = 11.9042 ns
    assert w[0][2] == pytest.approx(11.9042e-9, abs=1e-15)
    assert w[1][2] == pytest.approx(w[0][2] + 10 * tb.UI)      # -1 x 10 UI
    assert w[3][2] == pytest.approx(19.4042e-9, abs=1e-15)
    starts = np.cumsum([0] + [n for _, n in tb.LEVEL_RUNS])
    for (lvl, a, b), r in zip(w, tb.LEVEL_READ):
        assert b - a == pytest.approx(2 * tb.UI)
        assert b == pytest.approx(tb.t_pad(starts[r + 1]) - tb.EDGE / 2)
        # the window lies in the run's last 2 UI plus the pulse lead, far from its own edge
        assert a > tb.t_pad(starts[r]) + (tb.LEVEL_RUNS[r][1] - 3) * tb.UI
        assert tb.LEVEL_RUNS[r][1] >= lv.MIN_HOLD_UI


def test_rlm_deck_measures_those_windows_and_stops_after_them():
    text = tb.rlm_deck()
    meas = re.findall(r"(?m)^meas tran (v[0-3]) avg vpad from=(\S+) to=(\S+)$", text)
    assert [m[0] for m in meas] == ["v0", "v1", "v2", "v3"]
    for (nm, a, b), (_, wa, wb) in zip(meas, tb.rlm_windows()):
        assert float(a) == pytest.approx(wa, abs=1e-15) and float(b) == pytest.approx(wb, abs=1e-15)
    tstop = float(re.search(r"(?m)^tran 1p (\S+) ", text).group(1))
    assert float(meas[-1][2]) < tstop <= float(meas[-1][2]) + 100e-12
    assert re.search(r'(?m)^echo "rlm = \$&rlm"$', text)
    inc = includes(text)
    assert inc == ["$ROOT/spice/bias.sp", "$ROOT/benches/channel/channel.sp", "$ROOT/benches/farend.sp"]
    assert re.search(r"(?m)^Vdd vdd 0 \{vdd\}$", text) and re.search(r"(?m)^Vtt vtt 0 \{vdd\}$", text)
    assert re.search(r"(?m)^Xbias iref vbn vbc vbm vdd 0 bias$", text)
    assert re.search(r"(?m)^\+ vbn vbc vbm padp padn vdd 0 txout$", text)
    assert not re.search(r"(?im)^\s*\.subckt", text)     # no cell of its own
    # post tap off: every thermometer source stays at 0 V
    for i in range(15):
        assert re.search(rf"(?m)^Vt{i} t{i}_s 0 pwl\(0\.000000e\+00 0\)$", text)
    # every source level is 0 or the corner's {vdd}, never a number of one corner
    for body in re.findall(r"pwl\(([^)]*)\)", text):
        assert set(body.split()[1::2]) <= {"0", "{vdd}"}
    for p in re.findall(r"pulse\(([^)]*)\)", text):
        assert p.split()[:2] == ["0", "{vdd}"]


def test_rlm_run_deck_puts_the_runs_models_and_cells_ahead_of_the_committed_deck(tmp_path):
    header, net = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    with open(tb.RLM_DECK) as f:
        committed = f.read()
    # under signoff/txout.toml: txout alone in the netlist, bias from spice/bias.sp
    net.write_text(".subckt txout a b\n.ends txout\n")
    text = tb.rlm_run_deck(str(header), str(net))
    lines = text.splitlines()
    assert lines[0] == committed.splitlines()[0]
    assert includes(text)[:2] == [str(header), str(net)]
    assert includes(text)[2:] == [os.path.join(tb.ROOT, "spice", "bias.sp"),
                                  os.path.join(tb.ROOT, "benches", "channel", "channel.sp"),
                                  os.path.join(tb.ROOT, "benches", "farend.sp")]
    assert "$ROOT" not in text
    # the deck's figures and analysis are the committed deck's, unchanged
    assert text.split(".control\n", 1)[1] == committed.split(".control\n", 1)[1]
    # outside signoff the netlist holds bias: the deck's own include goes
    net.write_text(".subckt bias a b\n.ends bias\n.subckt txout a b\n.ends txout\n")
    text = tb.rlm_run_deck(str(header), str(net))
    assert os.path.join(tb.ROOT, "spice", "bias.sp") not in includes(text)
    assert len(includes(text)) == 4
    # a deck without its title line or without the bias include is refused
    with pytest.raises(ValueError):
        tb.rlm_run_deck(str(header), str(net), deck_text=".include $ROOT/spice/bias.sp\n")
    with pytest.raises(ValueError):
        tb.rlm_run_deck(str(header), str(net), deck_text="* title\n.end\n")


def read_windows(t, v):
    """What the deck's meas lines compute: each window's time average."""
    return [lv.window_mean(t, v, a, b) for _, a, b in tb.rlm_windows()]


def rlm_of_deck(vals):
    """The deck's control-block arithmetic, in Python."""
    v0, v1, v2, v3 = vals
    g = min(v1 - v0, v2 - v1, v3 - v2)
    return 3 * g / (v3 - v0) if v3 - v0 > 0 else -1


def synth_levels(values, latency, edge=60e-12):
    """Pad voltage of the levels pattern: run r at values[level] from its
    symbol's pulse time plus latency, raised-cosine edges."""
    runs = tb.LEVEL_RUNS
    t = np.arange(0, 25e-9, 2e-12)
    v = np.full_like(t, values[runs[0][0]])
    n = 0
    for r in range(1, len(runs)):
        n += runs[r - 1][1]
        start = tb.t_pad(n) + latency
        x = np.clip((t - start) / edge, 0.0, 1.0)
        v += (values[runs[r][0]] - values[runs[r - 1][0]]) * 0.5 * (1 - np.cos(math.pi * x))
    return t, v


@pytest.mark.parametrize("latency", [0.0, 30e-12, 150e-12])
def test_fixed_windows_read_known_levels(latency):
    vals = {-3: -0.318, -1: -0.100, 1: 0.112, 3: 0.320}
    t, v = synth_levels(vals, latency)
    got = read_windows(t, v)
    assert got == pytest.approx([vals[-3], vals[-1], vals[1], vals[3]], abs=1e-6)
    assert rlm_of_deck(got) == pytest.approx(3 * 0.208 / 0.638, rel=1e-5)


def test_fixed_windows_see_an_early_edge_and_a_swapped_sign():
    vals = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}
    # an edge that came a UI early would reach into every window: the reading moves
    t, v = synth_levels(vals, -1.2 * tb.UI)
    assert read_windows(t, v)[0] != pytest.approx(-0.3, abs=1e-3)
    # an inverted stage reads -1, not a high ratio
    inv = {k: -x for k, x in vals.items()}
    t, v = synth_levels(inv, 50e-12)
    assert rlm_of_deck(read_windows(t, v)) == -1
    # the smallest gap counts wherever it is, in both orders
    assert rlm_of_deck([-0.3, -0.05, 0.1, 0.3]) == pytest.approx(3 * 0.15 / 0.6)
    assert rlm_of_deck([-0.3, -0.15, 0.05, 0.3]) == pytest.approx(3 * 0.15 / 0.6)


def test_rlm_windows_refuse_a_short_or_misordered_pattern(monkeypatch):
    runs = list(tb.LEVEL_RUNS)
    runs[4] = (-1, 6)
    monkeypatch.setattr(tb, "LEVEL_RUNS", runs)
    with pytest.raises(ValueError, match="8 UI"):
        tb.rlm_windows()
    runs = list(tb.LEVEL_RUNS)
    runs[4], runs[5] = (1, 10), (-1, 10)
    monkeypatch.setattr(tb, "LEVEL_RUNS", runs)
    with pytest.raises(ValueError, match="not -3, -1, \\+1, \\+3"):
        tb.rlm_windows()


# ---- the runner's rule on a subcircuit defined twice -----------------------------

TWICE = """* two definitions of one subcircuit
.subckt rr a b
R1 a b 1k
.ends rr
.subckt rr a b
R1 a b 2k
.ends rr
V1 a 0 1
X1 a 0 rr
.control
op
print i(V1)
.endc
.end
"""


def test_redefinition_line_is_a_bad_line():
    assert spicerun.bad_lines("Warning: redefinition of .subckt rr, ignored\n")
    assert not spicerun.bad_lines("Circuit: * fine\n")


def test_a_deck_defining_a_subcircuit_twice_fails(tmp_path):
    with pytest.raises(spicerun.SpiceError, match="redefinition"):
        spicerun.run(TWICE, str(tmp_path / "twice"), timeout_s=60)
    once = TWICE.replace(".subckt rr a b\nR1 a b 2k\n.ends rr\n", "")
    assert once.count(".subckt") == 1
    log = spicerun.run(once, str(tmp_path / "once"), timeout_s=60)
    assert "redefinition" not in log and "i(v1) = -1.00000e-03" in log.lower()
