"""layout/pi_net.py and benches/pi.py: the drawn output stage's DC network.

- one drawn piece of the network (unit leg A_t0's path from its source
  stripes' licons to the row's metal 5 strap, tests/cases/pi_leg.txt, cut out
  of the drawing's own network) solved here and by ngspice on the same
  resistors and current sources: every node within 0.1 %;
- a plate fed across its width reads its across-width resistance;
- two via arrays in parallel split the current as computed by hand;
- em_worst picks the worst element whichever order the file lists them in;
- a garbled, unfinished or missing network fails, and so do a current with no
  path to a pin, unbalanced currents on a net with no pin, and a drawn device
  the bench can't map to the schematic;
- the kit's LEF and tech file values the bench reads.
"""
import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pi_net as pn  # noqa: E402
import pi  # noqa: E402

LEG = os.path.join(HERE, "cases", "pi_leg.txt")
# the piece: a window of the drawn vss network around unit leg A_t0 (row 0,
# column 1), wires clipped to it, vias and terminals wholly inside it kept,
# pins on the metal 5 strap's two clipped ends
WINDOW = (6.5, -1.0, 22.0, 11.0)

LEF = """VERSION 5.7 ;
PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS
LAYER li1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 17.0 ;
END li1
LAYER mcon
  TYPE CUT ;
  RESISTANCE 23.0 ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via Iavg_max at Tj = 90oC
END mcon
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um Iavg_max at Tj = 90oC
  ACCURRENTDENSITY RMS 6.1 ; # mA/um Irms_max at Tj = 90oC
  RESISTANCE RPERSQ 0.145 ;
END met1
LAYER via
  TYPE CUT ;
  RESISTANCE 15.0 ;
  DCCURRENTDENSITY AVERAGE 0.29 ; # Tj = 90oC
END via
LAYER met2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.145 ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # Tj = 90oC
  ACCURRENTDENSITY RMS 6.1 ; # Tj = 90oC
END met2
LAYER via2
  TYPE CUT ;
  RESISTANCE 8.0 ;   # a comment
  DCCURRENTDENSITY AVERAGE 0.48 ; # Tj = 90oC
END via2
LAYER met3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.056 ;
  DCCURRENTDENSITY AVERAGE 6.8 ; # Tj = 90oC
  ACCURRENTDENSITY RMS 14.9 ; # Tj = 90oC
END met3
LAYER via3
  TYPE CUT ;
  RESISTANCE 8.0 ;
  DCCURRENTDENSITY AVERAGE 0.48 ; # Tj = 90oC
END via3
LAYER met4
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.056 ;
  DCCURRENTDENSITY AVERAGE 6.8 ; # Tj = 90oC
  ACCURRENTDENSITY RMS 14.9 ; # Tj = 90oC
END met4
LAYER via4
  TYPE CUT ;
  RESISTANCE 0.891 ;
  DCCURRENTDENSITY AVERAGE 2.49 ; # Tj = 90oC
END via4
LAYER met5
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.0358 ;
  DCCURRENTDENSITY AVERAGE 10.17 ; # Tj = 90oC
  ACCURRENTDENSITY RMS 22.34 ; # Tj = 90oC
END met5
"""
CONTACT = {"licon": 185.0, "pcon": 152.0}
# a tech file's extract section with three variant blocks (milliohm)
TECH = """tech
  format 35
end
extract
 style ngspice variants (),(hrhc),(lrhc)
 variants ()
 resist (allli)/locali 12800
 resist (allm1)/metal1 125
 resist (allm2)/metal2 125
 resist (allm3)/metal3 47
 resist (allm4)/metal4 47
 resist (allm5)/metal5 29
 contact ndc,nsc 185000
 contact pc,xpc 152000
 contact mcon 9300
 contact m2c 4500
 contact m3c 3410
 contact via3 3410
 contact via4 380
 variants (hrhc)
 resist (allli)/locali 17000
 resist (allm1)/metal1 145
 resist (allm2)/metal2 145
 resist (allm3)/metal3 56
 resist (allm4)/metal4 56
 resist (allm5)/metal5 36
 contact ndc,nsc 280000
 contact pc,xpc 252000
 contact mcon 23000
 contact m2c 15000
 contact m3c 8000
 contact via3 8000
 contact via4 891
 variants (lrhc)
 contact ndc,nsc 95000
 contact pc,xpc 52000
 variants *
 resist comment None
end
"""


@pytest.fixture
def tech(tmp_path):
    p = tmp_path / "t.lef"
    p.write_text(LEF)
    return pn.read_lef(str(p))


def _net(text, tech, net="vss"):
    sheet, cut, _ = tech
    return pn.Network(pn.parse(text), net, sheet, cut, CONTACT)


# ---------------------------------------------------------------- the drawn piece
def cut_piece(src, dst):
    """Write the leg's piece of the drawn network (src: build/layout/txout_pi.txt)."""
    x1, y1, x2, y2 = WINDOW
    out = [f"# unit leg A_t0's vss path, cut out of build/layout/txout_pi.txt (make layout)",
           f"# by `python3 tests/test_pi.py cut`: wires clipped to x {x1:g}..{x2:g}, y {y1:g}..{y2:g} um,",
           "# vias and terminals wholly inside kept, pins on the metal 5 strap's two ends"]
    for line in open(src):
        t = line.split()
        if not t or t[0] not in ("wire", "via", "term") or t[1] != "vss":
            continue
        r = [float(v) for v in (t[3:7] if t[0] != "term" else t[7:11])]
        if t[0] == "wire":
            c = (max(r[0], x1), max(r[1], y1), min(r[2], x2), min(r[3], y2))
            if c[2] > c[0] and c[3] > c[1]:
                out.append(" ".join(t[:3] + [f"{v:g}" for v in c] + t[7:]))
        elif r[0] >= x1 and r[1] >= y1 and r[2] <= x2 and r[3] <= y2 and \
                (t[0] == "via" or t[2] == "A_t0"):
            out.append(line.strip())
    out += ["pin vss metal5 6.5 3.2 7.5 10.4", "pin vss metal5 21 3.2 22 10.4", "end"]
    with open(dst, "w") as f:
        f.write("\n".join(out) + "\n")


I_LEG = 266.7e-6


def test_drawn_leg_piece_matches_ngspice(tech, tmp_path):
    text = open(LEG).read()
    nw = _net(text, tech)
    assert {t["dev"] for t in nw.terms} == {"A_t0"} and len(nw.terms) == 5
    V = nw.solve({("A_t0", "s"): -I_LEG})
    # the source stripes' shares: 1, 2, 2, 2, 2 fingers of 9
    assert sorted(round(t["i"] / -I_LEG * 9, 9) for t in nw.terms) == [1, 2, 2, 2, 2]
    probe = sorted(set(range(0, nw.n, max(1, nw.n // 300))) |
                   {c[0] for t in nw.terms for c in t["cells"]})
    probe = [k for k in probe if not nw.fixed[k]]
    deck = "* the leg's piece\n" + pn.spice_text(nw) + \
        ".control\nset num_threads=1\noption numdgt=12\nop\n" + \
        "".join(f"print v(n{k})\n" for k in probe) + "quit\n.endc\n.end\n"
    (tmp_path / "leg.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "leg.sp"], cwd=tmp_path, capture_output=True, text=True)
    sp = {int(m[1]): float(m[2]) for m in re.finditer(r"v\(n(\d+)\) = (\S+)", r.stdout)}
    assert len(sp) == len(probe), r.stdout[-2000:]
    vmax = max(abs(v) for v in sp.values())
    assert vmax > 1e-4            # the piece's source sits some 0.1 mV and more up
    for k, v in sp.items():
        assert V[k] == pytest.approx(v, rel=1e-3, abs=1e-3 * vmax), k
    # the licon rows are most of the drop: 11 cuts of 185 ohm a stripe
    worst = max(nw.term_voltage(t) for t in nw.terms)
    assert worst > 2 / 9 * I_LEG * 185.0 / 11


# ---------------------------------------------------------------- known answers
def test_plate_fed_across_its_width(tech):
    # a 10 x 2 um li plate held at 0 V along its lower edge (a 0.1 um pin
    # strip) and fed along its upper edge (a 0.1 um terminal): the current
    # crosses the width, 1.9 um between the strips' centre lines over 10 um:
    # 0.19 squares of 17 ohm (a bar along its length would read 0 ohm)
    text = """wire vss locali 0 0 10 2 plate
term vss D s 0 1 li 0 1.9 10 2
pin vss locali 0 0 10 0.1
end
"""
    nw = _net(text, tech)
    V = nw.solve({("D", "s"): -1e-3})
    assert nw.term_voltage(nw.terms[0]) == pytest.approx(1e-3 * 17.0 * 1.9 / 10, rel=1e-6)
    nw.flows()
    w = nw.wires[0]
    # 1 mA across the 10 um width: 0.1 mA/um
    assert w["j"] == pytest.approx(1e-3 / 10, rel=1e-6)


def test_two_via_arrays_split_as_computed(tech):
    # li and metal 1 bars, 21 x 1 um, one over the other; the current enters
    # the li at its right-hand cell (x 20..21), the metal 1 is held at its
    # left-hand cell (x 0..1); two 1 x 1 um mcon arrays (9 cuts of 23 ohm each)
    # at x 19..20 (A) and 10..11 (B). Cells of 1 um: one square between
    # neighbouring centres. Paths from li(19.5) to m1(10.5):
    #   A: via A, then 9 squares of metal 1;  B: 9 squares of li, then via B
    text = """wire vss locali 0 0 21 1 li
wire vss metal1 0 0 21 1 m1
via vss mcon 19 0 20 1 A
via vss mcon 10 0 11 1 B
term vss D s 0 1 li 20 0 21 1
pin vss metal1 0 0 1 1
end
"""
    nw = _net(text, tech)
    nw.solve({("D", "s"): -1e-3})
    nw.flows()
    rv = 23.0 / 9
    ra, rb = rv + 9 * 0.145, 9 * 17.0 + rv
    ia = {v["label"]: v["i"] for v in nw.vias}
    assert ia["A"] == pytest.approx(1e-3 * rb / (ra + rb), rel=1e-6)
    assert ia["B"] == pytest.approx(1e-3 * ra / (ra + rb), rel=1e-6)
    # and the source: li 20.5 -> 19.5, the two paths, metal 1 10.5 -> 0.5
    r = 17.0 + ra * rb / (ra + rb) + 10 * 0.145
    assert nw.term_voltage(nw.terms[0]) == pytest.approx(1e-3 * r, rel=1e-6)


def test_cut_counts_follow_magic():
    # squares-grid: floor((L - 2 border + spacing) / (size + spacing)) an axis
    assert pn.ncuts("licon", 0, 0, 0.17, 3.88) == 11
    assert pn.ncuts("mcon", 0, 0, 1, 1) == 9
    assert pn.ncuts("via1", 0, 0, 0.26, 1.5) == 4
    assert pn.ncuts("via2", 0, 0, 0.8, 1.2) == 2 * 3
    assert pn.ncuts("via4", 0, 0, 1.18, 1.18) == 1
    with pytest.raises(pn.NetError):
        pn.ncuts("via4", 0, 0, 1.0, 1.18)


@pytest.mark.parametrize("order", [0, 1])
def test_em_worst_either_order(tech, order):
    # two metal 2 wires from one pin strip: 1 mA through a 1 um wire (1 of
    # 2.8 mA/um) and 0.5 mA through a 0.2 um one (2.5 mA/um, 89 %), each fed
    # at its far end: the narrow one is the worst whichever the file lists first
    parts = ["wire vss metal2 0 0 10 1 wide\nwire vss locali 9 0 10 1 a\nvia vss mcon 9 0 10 1 a\n"
             "wire vss metal1 9 0 10 1 a\nvia vss via1 9 0 10 1 a\nterm vss Da s 0 1 li 9 0 10 1\n",
             "wire vss metal2 0 2 10 2.2 narrow\nwire vss metal2 9 2 10 3 b\nwire vss locali 9 2 10 3 b\n"
             "via vss mcon 9 2 10 3 b\nwire vss metal1 9 2 10 3 b\nvia vss via1 9 2 10 3 b\n"
             "term vss Db s 0 1 li 9 2 10 3\n"]
    if order:
        parts.reverse()
    text = "".join(parts) + "wire vss metal2 0 0 0.5 2.2 strip\npin vss metal2 0 0 0.5 2.2\nend\n"
    sheet, cut, limit = tech
    nw = _net(text, tech)
    nw.solve({("Da", "s"): -1e-3, ("Db", "s"): -0.5e-3})
    nw.flows()
    wl = pn.worst(pn.elements({"vss": nw}, limit))
    assert "narrow metal2" in wl[0][1]
    assert wl[0][0] == pytest.approx(100 * 0.5 / 0.2 / 2.8, rel=1e-3)
    # li1 and licon have no LEF limit: never counted
    assert all(e[2] not in ("locali", "licon") for e in wl)
    # and worst() itself: either order of its input, one answer
    e = pn.elements({"vss": nw}, limit)
    assert pn.worst(e) == pn.worst(list(reversed(e)))


# ---------------------------------------------------------------- failures
GOOD = "wire vss locali 0 0 10 1 a\nterm vss D s 0 1 li 9 0 10 1\npin vss locali 0 0 1 1\nend\n"
BAD = {
    "garbled number": GOOD.replace("10 1 a", "1x 1 a"),
    "unknown kind": GOOD.replace("wire", "rail", 1),
    "unknown layer": GOOD.replace("locali 0 0 10", "metal9 0 0 10"),
    "unknown cut": "via vss via7 0 0 1 1 a\n" + GOOD,
    "short line": GOOD.replace(" a\n", "\n", 1),
    "not finite": GOOD.replace("10 1 a", "nan 1 a"),
    "empty rectangle": GOOD.replace("0 0 10 1 a", "5 0 5 1 a"),
    "no end": GOOD.replace("end\n", ""),
    "after end": GOOD + "pin vss locali 0 0 1 1\n",
    "terminal kind": GOOD.replace(" li 9", " ndiff 9"),
    "stripe over fingers": GOOD.replace("s 0 1 li", "s 3 1 li"),
    "no terminals": "wire vss locali 0 0 10 1 a\npin vss locali 0 0 1 1\nend\n",
    "empty": "",
}


@pytest.mark.parametrize("what", sorted(BAD))
def test_garbled_network_fails(what):
    with pytest.raises(pn.NetError):
        pn.parse(BAD[what])


def test_missing_files_fail(tmp_path):
    with pytest.raises(pn.NetError, match="make layout"):
        pn.read(str(tmp_path / "none.txt"))
    with pytest.raises(pn.NetError):
        pn.read_lef(str(tmp_path / "none.lef"))
    with pytest.raises(pn.NetError):
        pn.read_tech_contacts(str(tmp_path / "none.tech"))


def test_no_path_and_unbalanced_fail(tech):
    lost = ("wire vss locali 0 0 10 1 a\nwire vss locali 20 0 30 1 b\nterm vss D s 0 1 li 29 0 30 1\n"
            "pin vss locali 0 0 1 1\nend\n")
    with pytest.raises(pn.NetError, match="no path"):
        _net(lost, tech).solve({("D", "s"): -1e-3})
    with pytest.raises(pn.NetError, match="unmapped"):
        _net(GOOD, tech).solve({})
    pinless = ("wire cs0 locali 0 0 10 1 a\nterm cs0 D s 0 1 li 0 0 1 1\nterm cs0 E d 0 1 li 9 0 10 1\nend\n")
    nw = _net(pinless, tech, "cs0")
    nw.solve({("D", "s"): -1e-3, ("E", "d"): 1e-3})      # balanced: solved
    with pytest.raises(pn.NetError, match="balance"):
        _net(pinless, tech, "cs0").solve({("D", "s"): -1e-3, ("E", "d"): 0.5e-3})
    with pytest.raises(pn.NetError, match="on no"):
        _net("via vss mcon 5 0 6 1 v\n" + GOOD, tech)
    with pytest.raises(pn.NetError, match="overlap"):
        _net(GOOD.replace("end\n", "wire vdd locali 5 0 6 1 x\nend\n"), tech)


def test_bench_maps_every_drawn_kind():
    m = pi.mapping
    assert m("A_t3", "s", 9) == ("@m.xtx.xcell_m0.xtail3.msky130_fd_pr__nfet_01v8[id]", 1.0, -1.0)
    assert m("C_k14", "d", 6)[0] == "@m.xtx.xcell_l.xcas14.msky130_fd_pr__nfet_01v8[id]"
    assert m("P_tl7", "s", 3)[0] == "@m.xtx.xpost.xtl7.msky130_fd_pr__nfet_01v8[id]"
    assert m("P_cm2", "d", 4)[0] == "@m.xtx.xpost.xcm2.msky130_fd_pr__nfet_01v8[id]"
    v, f, s = m("mx_pl_t21", "s", 16)
    assert v == "@m.xtx.xmux_pl.xcs.msky130_fd_pr__nfet_01v8[id]" and f == 0.25 and s == -1.0
    v, f, s = m("sw_Mp9", "d", 4)
    assert v == "@m.xtx.xpost.xmp.msky130_fd_pr__nfet_01v8_lvt[id]" and f == 0.5 and s == 1.0
    v, f, s = m("sw_An0", "s", 6)
    assert v == "@m.xtx.xcell_m0.xswn.msky130_fd_pr__nfet_01v8_lvt[id]" and f == 0.5 and s == -1.0
    assert m("termn", "r", 1)[0] == "@r.xtx.xterm.xrn.rsky130_fd_pr__res_generic_po[i]"
    assert m("mx_m_rp", "r", 1)[0] == "@r.xtx.xmux_m.xrp.rbody[i]"
    # a device the bench does not know, or a known one on the wrong terminal
    assert m("Q_t0", "s", 9) is None
    assert m("A_t0", "d", 9) is None


def test_bench_fails_on_an_unmapped_device(tmp_path):
    recs = pn.parse("wire vss locali 0 0 10 1 a\nterm vss X_t0 s 0 1 li 9 0 10 1\n"
                    "pin vss locali 0 0 1 1\nend\n")
    with pytest.raises(pi.BenchError, match="maps to no schematic device"):
        pi.currents_from_run(recs, str(tmp_path))


def test_bench_command_line_fails_in_one_line(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "pi.py"), "--dir", str(tmp_path),
                        "--network", str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert r.returncode == 2
    assert r.stderr.strip().count("\n") == 0 and "no network" in r.stderr
    assert "ground_drop_mv" not in r.stdout


# ---------------------------------------------------------------- the kit
KIT = os.environ.get("PDK_ROOT", "")


@pytest.mark.skipif(not os.path.isdir(os.path.join(KIT, "sky130A")), reason="no sky130A kit")
def test_kit_values():
    sheet, cut, limit = pn.read_lef(os.path.join(KIT, pi.TLEF))
    assert sheet["li1"] == 17.0 and sheet["met1"] == 0.145 and sheet["met5"] == 0.0358
    assert cut["mcon"] == 23.0 and cut["via"] == 15.0 and cut["via4"] == 0.891
    assert limit["met3"] == 6.8 and limit["via2"] == 0.48 and "li1" not in limit
    t = pn.read_lef_tech(os.path.join(KIT, pi.TLEF))
    assert t["rms"] == {"met1": 6.1, "met2": 6.1, "met3": 14.9, "met4": 14.9, "met5": 22.34}
    assert t["tj"] == 90.0 and "via" not in t["rms"]
    # licon at the tech file's high-resistance variant: ndc 280, pc 252
    c = pn.read_tech_contacts(os.path.join(KIT, pi.TECH))
    assert c == {"licon": 280.0, "pcon": 252.0}
    assert pn.read_tech_contacts(os.path.join(KIT, pi.TECH), "orig") == {"licon": 185.0, "pcon": 152.0}
    # that variant's vias are the LEF's largest
    e = pn.read_tech_extract(os.path.join(KIT, pi.TECH))
    assert [e["contact"][pn.TECH_CUT[k]] for k in pn.TECH_CUT] == [cut[pn.LEF_CUT[k]] for k in pn.TECH_CUT]


# ---------------------------------------------------------------- technology readers
def test_lef_rms_limits_and_tj(tech, tmp_path):
    p = tmp_path / "t.lef"
    p.write_text(LEF)
    t = pn.read_lef_tech(str(p))
    assert t["rms"]["met1"] == 6.1 and t["rms"]["met5"] == 22.34 and t["dc"]["via2"] == 0.48
    assert t["tj"] == 90.0
    bad = {
        "no Tj": LEF.replace("Iavg_max at Tj = 90oC\nEND mcon", "Iavg_max\nEND mcon"),
        "two Tj": LEF.replace("AVERAGE 10.17 ; # Tj = 90oC", "AVERAGE 10.17 ; # Tj = 105oC"),
        "rms table": LEF.replace("ACCURRENTDENSITY RMS 6.1 ; # mA/um", "ACCURRENTDENSITY RMS ; # mA/um", 1),
        "no rms": LEF.replace("  ACCURRENTDENSITY RMS 14.9 ; # Tj = 90oC\nEND met4", "END met4"),
        "garbled dc": LEF.replace("AVERAGE 2.49", "AVERAGE 2.4x"),
    }
    for what, text in bad.items():
        q = tmp_path / "bad.lef"
        q.write_text(text)
        with pytest.raises(pn.NetError):
            pn.read_lef_tech(str(q))
        assert text != LEF, what


def test_tech_variants(tmp_path):
    p = tmp_path / "t.tech"
    p.write_text(TECH)
    assert pn.read_tech_contacts(str(p)) == {"licon": 280.0, "pcon": 252.0}
    # the nominal block ('()') and the low one differ: the variant is read, not the first value
    e = pn.read_tech_extract(str(p), "hrhc")
    assert e["sheet"]["allm5"] == 0.036 and e["contact"]["via4"] == 0.891
    with pytest.raises(pn.NetError, match="variant"):
        pn.read_tech_extract(str(p), "hrlc")
    with pytest.raises(pn.NetError, match="no contact"):
        pn.read_tech_extract(str(p), "lrhc")       # that block has no vias
    q = tmp_path / "g.tech"
    q.write_text(TECH.replace("contact ndc,nsc 280000", "contact ndc,nsc 28O000"))
    with pytest.raises(pn.NetError, match="garbled"):
        pn.read_tech_contacts(str(q))


# ---------------------------------------------------------------- switched paths
BAR = """wire mxs_m0 metal2 0 0 10 0.5 bar
wire mxs_m0 locali 9 0 10 0.5 a
via mxs_m0 mcon 9 0 10 0.5 a
wire mxs_m0 metal1 9 0 10 0.5 a
via mxs_m0 via1 9 0 10 0.5 a
term mxs_m0 D s 0 1 li 9 0 10 0.5
pin mxs_m0 metal2 0 0 0.5 0.5
end
"""


def test_switched_average_and_rms(tech):
    # 1 mA through a 0.5 um metal 2 bar in one slot of four: average 0.25 mA
    # (0.5 mA/um, 17.9 % of 2.8), rms 0.5 mA (1 mA/um, 16.4 % of 6.1); peak 1 mA
    sheet, cut, limit = tech
    rms = {"met2": 6.1}
    nw = _net(BAR, tech, "mxs_m0")
    pn.switched(nw, [{("D", "s"): -1e-3}] + [{("D", "s"): 0.0}] * 3)
    bar = [w for w in nw.wires if w["label"] == "bar"][0]
    assert bar["i_avg"] == pytest.approx(0.25e-3, rel=1e-6)
    assert bar["i_rms"] == pytest.approx(0.5e-3, rel=1e-6)
    assert bar["i_peak"] == pytest.approx(1e-3, rel=1e-6)
    e = [x for x in pn.elements({"mxs_m0": nw}, limit, rms, "case") if "bar" in x[1]][0]
    assert e.pct_dc == pytest.approx(100 * 0.5 / 2.8, rel=1e-6)
    assert e.pct_rms == pytest.approx(100 * 1.0 / 6.1, rel=1e-6)
    assert e[0] == e.pct_dc and e.case == "case"
    # on in two slots of four: the DC share doubles, the rms share grows by sqrt 2
    pn.switched(nw, [{("D", "s"): -1e-3}] * 2 + [{("D", "s"): 0.0}] * 2)
    e2 = [x for x in pn.elements({"mxs_m0": nw}, limit, rms) if "bar" in x[1]][0]
    assert e2.pct_dc == pytest.approx(2 * e.pct_dc, rel=1e-6)
    assert e2.pct_rms == pytest.approx(2 ** 0.5 * e.pct_rms, rel=1e-6)
    # a via (no rms limit in the LEF): its average against the DC limit only
    v = [x for x in pn.elements({"mxs_m0": nw}, limit, rms) if x[2] == "via1"][0]
    assert v.pct_rms is None and v[0] == pytest.approx(100 * 0.5e-3 / v[6] * 1e3 / 0.29, rel=1e-6)
    # one state is DC: average = rms = its current
    pn.switched(nw, [{("D", "s"): -1e-3}])
    assert bar["i_avg"] == bar["i_rms"] == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(pn.NetError):
        pn.switched(nw, [])


def test_rms_share_wins_when_higher(tech):
    # 1 mA in one slot of 100: average 0.01 mA, rms 0.1 mA: the rms share is the figure
    sheet, cut, limit = tech
    nw = _net(BAR, tech, "mxs_m0")
    pn.switched(nw, [{("D", "s"): -1e-3}] + [{("D", "s"): 0.0}] * 99)
    e = [x for x in pn.elements({"mxs_m0": nw}, limit, {"met2": 6.1}) if "bar" in x[1]][0]
    assert e.pct_rms > e.pct_dc and e[0] == e.pct_rms
    assert e.pct_rms == pytest.approx(100 * 0.1e-3 / 0.5 * 1e3 / 6.1, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_merge_keeps_the_worst_case(tech, order):
    sheet, cut, limit = tech
    nw = _net(BAR, tech, "mxs_m0")
    nw.solve({("D", "s"): -1e-3}); nw.flows()
    a = pn.elements({"mxs_m0": nw}, limit, {}, "one")
    nw.solve({("D", "s"): -2e-3}); nw.flows()
    b = pn.elements({"mxs_m0": nw}, limit, {}, "two")
    m = pn.merge(*([a, b] if order == 0 else [b, a]))
    bar = [x for x in m if "bar" in x[1]][0]
    assert bar.case == "two" and len(m) == len(a)


def test_states_and_control():
    st = pi.states()
    names = [n for n, _, _ in st]
    assert names == ["dc", "h+0", "h+1", "h+2", "h+3", "h-0", "h-1", "h-2", "h-3"]
    v = pi.source_values(1.89, st[0][1], st[0][2])
    assert v["Vp0"] == 1.89 and v["Vp3"] == 0.0 and v["Vm0"] == 1.89 and v["Vm3"] == 0.0 and v["Vm3b"] == 1.89
    v = pi.source_values(1.89, st[6][1], st[6][2])      # h-1: p1 high, every stream at 0
    assert v["Vp1"] == 1.89 and v["Vp0"] == 0.0 and v["Vl2"] == 0.0 and v["Vl2b"] == 1.89
    c = pi.control(["@a[id]"], 1.89)
    assert c.count("\nop\n") == 9 and "alter vp1 dc = 1.89" in c and c.count("print @a[id]") == 9
    log = "\n".join(f"#state {n}\n @a[id] = {k}e-3" for k, n in enumerate(names))
    got = pi.parse_states(log, ["@a[id]"])
    assert got["h-3"]["@a[id]"] == pytest.approx(8e-3)
    with pytest.raises(pi.BenchError, match="no state"):
        pi.parse_states(log.replace("#state h+2", "#state hx"), ["@a[id]"])
    with pytest.raises(pi.BenchError, match="garbled"):
        pi.parse_states(log.replace("2e-3", "2x-3"), ["@a[id]"])
    with pytest.raises(pi.BenchError, match="printed no"):
        pi.parse_states(log, ["@a[id]", "@b[id]"])


def test_mux_nets_and_devices():
    assert pi.is_mux_net("mxcs_pl") and pi.is_mux_net("mxs_m3") and pi.is_mux_net("lo_n")
    assert not pi.is_mux_net("vss") and not pi.is_mux_net("cs0") and not pi.is_mux_net("padn")
    m = pi.mapping
    assert m("mx_m_s2", "d", 2) == ("@m.xtx.xmux_m.xs2.msky130_fd_pr__nfet_01v8_lvt[id]", 1.0, 1.0)
    assert m("mx_pl_d1b", "s", 2) == ("@m.xtx.xmux_pl.xd1b.msky130_fd_pr__nfet_01v8_lvt[id]", 1.0, -1.0)
    assert m("mx_l_t11", "d", 16) == ("@m.xtx.xmux_l.xcs.msky130_fd_pr__nfet_01v8[id]", 0.25, 1.0)
    assert m("mx_l_r", "d", 2) is None and m("mx_m_s2", "r", 2) is None


def test_two_point_known_answer(tech):
    # metal 3 bar 10 x 1 um, via3 on 1.2 x 1.2 um (2 x 2 cuts of 8 ohm), metal
    # 4 bar 10 x 0.5 um: the ends' strips 0.05 um deep
    sheet, cut, _ = tech
    text = ("wire p metal3 0 0 11 1 a\nwire p metal3 9.9 -0.1 11.1 1.1 v\nwire p metal4 9.9 -0.1 11.1 1.1 v\n"
            "via p via3 10 0 11 1 v\nwire p metal4 10.25 0.25 21 0.75 b\n"
            "term p X s 0 1 li 0 0 0.05 1\npin p locali 0 0 0.05 1\nend\n")
    recs = pn.parse(text)
    recs["term"], recs["pin"] = [], []
    r = pn.two_point(recs, "p", sheet, cut, ("metal3", (0, 0, 0.05, 1)), ("metal4", (20.95, 0.25, 21, 0.75)))
    hand = 0.056 * 10.5 / 1 + 8.0 / 4 + 0.056 * 10.5 / 0.5
    assert r == pytest.approx(hand, rel=0.03)


if __name__ == "__main__" and sys.argv[1:] == ["cut"]:
    cut_piece(os.path.join(ROOT, "build", "layout", "txout_pi.txt"), LEG)
    print(f"wrote {LEG}")


# ---------------------------------------------------------------- the bench's report
def _runs(scale_b):
    """Two corners' currents for a vss tail (1 mA at corner a, scale_b mA at b)
    and a mux pair link on in slot 0 of four (2 mA at a, 2 scale_b at b)."""
    out = {}
    for c, k in (("a", 1.0), ("b", scale_b)):
        cur, got = {}, {}
        for name, pulses, data in pi.states():
            on = name in ("h+0", "h-0")
            cur[name] = {("A_t0", "s"): -1e-3 * k, ("mx_m_s0", "d"): 2e-3 * k * on,
                         ("mx_m_d0", "s"): -2e-3 * k * on}
            got[name] = {f"@m.xtx.xmux_m.xcs.{pi.NF}[id]": 2e-3 * k,
                         f"@m.xtx.xcell_m0.xtail0.{pi.NF}[id]": 1e-3 * k}
        out[c] = (cur, got)
    return out


REPORT_NET = """wire vss locali 0 0 10 1 plate
term vss A_t0 s 0 1 li 9 0 10 1
pin vss locali 0 0 0.5 1
wire mxs_m0 metal2 0 10 10 10.5 bar
wire mxs_m0 metal2 9 10 10 11 a
wire mxs_m0 locali 9 10 10 11 a
via mxs_m0 mcon 9 10 10 11 a
wire mxs_m0 metal1 9 10 10 11 a
via mxs_m0 via1 9 10 10 11 a
term mxs_m0 mx_m_s0 d 1 2 li 9 10 10 11
wire mxs_m0 metal2 0 10 1 11 b
wire mxs_m0 locali 0 10 1 11 b
via mxs_m0 mcon 0 10 1 11 b
wire mxs_m0 metal1 0 10 1 11 b
via mxs_m0 via1 0 10 1 11 b
term mxs_m0 mx_m_d0 s 0 1 li 0 10 1 11
end
"""


@pytest.mark.parametrize("scale_b", [1.5, 0.5])
def test_report_takes_the_worst_corner(tmp_path, scale_b):
    p = tmp_path / "t.lef"
    p.write_text(LEF)
    tech = pn.read_lef_tech(str(p))
    recs = pn.parse(REPORT_NET)

    class A:
        lef, tech = "t.lef", "t.tech"

    lines = pi.report(recs, _runs(scale_b), tech, CONTACT, A)
    fig = {l.split(" = ")[0]: float(l.split(" = ")[1]) for l in lines if not l.startswith("#")}
    k = max(1.0, scale_b)
    # the tail: 1 mA (at the worse corner) across 9 squares of li at 17 ohm
    # from the terminal's centre (9.5 um) to the pin's (0.25 um) less half a cell
    # each side: the plate's cells are 0.5 um and 1 um; solved, known to 1 %
    assert fig["ground_drop_mv"] == pytest.approx(k * 1e-3 * 17.0 * (9.5 - 0.25) / 1.0 * 1e3, rel=0.01)
    # the pair link: 2 mA in slot 0 of four: average 0.5 mA over 0.5 um of metal 2, 1 mA/um,
    # 35.7 % of 2.8 (its rms 1 mA, 2 mA/um, 32.8 % of 6.1)
    assert fig["em_worst_pct"] == pytest.approx(k * 100 * 1.0 / 2.8, rel=1e-3)
    assert any("Tj = 90 C" in l for l in lines)
    worst = [l for l in lines if l.startswith("# worst element")][0]
    assert "mxs_m0 bar metal2" in worst and ("b," if scale_b > 1 else "a,") in worst
