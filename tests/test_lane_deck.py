"""The lane bench script's deck pieces and its whole-transmitter stand-in run."""
import os
import re
import subprocess
import sys

import pytest

import lane
from lanemeas import pam4

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_thermometer_and_trim_codes():
    assert lane.therm(0) == [0] * 15
    assert lane.therm(3) == [1, 1, 1] + [0] * 12
    assert lane.therm(15) == [1] * 15
    assert lane.trim_bits(16) == [0, 0, 0, 0, 1]      # trim4 is the MSB
    assert lane.trim_bits(1) == [1, 0, 0, 0, 0]
    for bad in (-1, 16):
        with pytest.raises(ValueError):
            lane.therm(bad)
    with pytest.raises(ValueError):
        lane.trim_bits(32)


def test_pwl_bits_edges_in_time_order():
    txt = lane.pwl_bits("d0", "d0", 1.8, [0, 1, 1, 0], 1e-9, 4e-9)
    body = txt.split("pwl(")[1].split(")")[0].split()
    ts = [float(x) for x in body[0::2]]
    vs = [float(x) for x in body[1::2]]
    assert ts == sorted(ts)
    # rises at 1 + 4 = 5 ns, falls at 1 + 12 = 13 ns
    assert ts[1] == pytest.approx(5e-9) and vs[1] == 0 and vs[2] == pytest.approx(1.8)
    assert ts[3] == pytest.approx(13e-9) and vs[3] == pytest.approx(1.8) and vs[4] == 0
    assert "R" + "d0 d0_s d0 50" in txt


def test_clock_pulse_duty():
    txt = lane.pulse("ck", "ck", 1.8, 0.0, 1e-9)
    f = txt.split("pulse(")[1].split(")")[0].split()
    tr, tf, pw = float(f[3]), float(f[4]), float(f[5])
    # high time at the 50 % crossings = pw + (tr + tf)/2 = half the period
    assert pw + (tr + tf) / 2 == pytest.approx(0.5e-9)


def test_sent_symbols_follow_the_bus_map():
    bits, syms = lane.sent_symbols(32)
    assert len(syms) == 32 and len(bits) == 64
    words = pam4.bus_words(syms)
    assert words[1][3] == pam4.drives(syms[19])[0]


def test_standin_transmitter_through_channel(tmp_path):
    """The whole bench path without transistors: stand-in transmitter, the real
    channel and far end, slicer, alignment and compare."""
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py"), "lane",
                        "--standin", "--corner", "tt_1v80_25C", "--dir", str(tmp_path)],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stderr
    figs = dict(l.split(" = ") for l in p.stdout.splitlines() if " = " in l and not l.startswith("#"))
    assert int(figs["prbs_bits"]) >= 254
    assert int(figs["prbs_errors"]) == 0
    assert float(figs["eye_height_mv"]) > 20
    assert 0.2 < float(figs["eye_width_ui"]) <= 1.0
    # the run's cost: the lane deck's ngspice CPU a compared bit, on KLU
    cpu = [l for l in p.stdout.splitlines() if l.startswith("# cpu ")]
    assert len(cpu) == 1 and re.fullmatch(
        r"# cpu \d+ s for %s compared bits: \d+\.\d\d s a bit" % figs["prbs_bits"], cpu[0]), cpu
    log = (tmp_path / "run.log").read_text()
    assert "Using KLU as Direct Linear Solver" in log and "SPARSE" not in log
    # measuring the same wave again gives the same figures, without ngspice
    lane_py = os.path.join(ROOT, "benches", "lane.py")
    base = [sys.executable, lane_py, "lane", "--standin", "--corner", "tt_1v80_25C",
            "--dir", str(tmp_path), "--remeasure"]
    q = subprocess.run(base, capture_output=True, text=True, timeout=120)
    assert q.returncode == 0, q.stderr
    assert q.stdout == p.stdout
    # a garbled wave fails, and so does a missing one
    wave = tmp_path / "wave.txt"
    lines = wave.read_text().splitlines()
    lines[len(lines) // 2] = "garbled line"
    wave.write_text("\n".join(lines) + "\n")
    q = subprocess.run(base, capture_output=True, text=True, timeout=120)
    assert q.returncode != 0 and "prbs_errors" not in q.stdout
    wave.unlink()
    q = subprocess.run(base, capture_output=True, text=True, timeout=120)
    assert q.returncode != 0 and "no " in q.stderr


def test_remeasure_needs_a_run_folder():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py"), "lane",
                        "--remeasure"], capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and "--dir" in p.stderr


def test_cpu_line_known_answer_and_bad_input():
    assert lane.cpu_line(812.4, 256) == "# cpu 812 s for 256 compared bits: 3.17 s a bit"
    assert lane.cpu_line(100, 254) == "# cpu 100 s for 254 compared bits: 0.39 s a bit"
    # seconds and bits are not swapped: more bits for the same CPU, less a bit
    assert lane.cpu_line(300, 100).endswith("3.00 s a bit")
    assert lane.cpu_line(100, 300).endswith("0.33 s a bit")
    for cpu, bits in ((10, 0), (-1, 256), (None, 256), (10, None), (float("nan"), 256),
                      (float("inf"), 256), ("812", 256), (812, "256"), (812, 25.6),
                      (812, -256), (True, 256), (812, True)):
        with pytest.raises(ValueError):
            lane.cpu_line(cpu, bits)


def test_earlier_cpu_line(tmp_path):
    f = tmp_path / "figures.txt"
    assert lane.earlier_cpu_line(str(f)) is None          # no earlier run
    f.write_text("prbs_bits = 256\n# corner tt\n")
    assert lane.earlier_cpu_line(str(f)) is None          # a run without the line
    f.write_text("prbs_bits = 256\n# cpu 9 s for 256 compared bits: 0.04 s a bit\n")
    assert lane.earlier_cpu_line(str(f)) == "# cpu 9 s for 256 compared bits: 0.04 s a bit"
    for garbled in ("# cpu 9 s for  compared bits: 0.04 s a bit", "# cpu nan s", "# cpu"):
        f.write_text(f"prbs_bits = 256\n{garbled}\n")
        with pytest.raises(ValueError):
            lane.earlier_cpu_line(str(f))


def test_spicerun_returns_the_cpu_of_ngspice(tmp_path):
    """A short RC run: the log is still a str with its figures, and cpu_s is the
    CPU of that ngspice process (a number, at least 0, well under the wall time of
    a second run that burns CPU a few seconds longer)."""
    import spicerun
    deck = ("* rc\nV1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.control\n"
            "tran 10p 20n\nlet vb = v(b)[length(v(b)) - 1]\necho \"vb_v = $&vb\"\nquit\n.endc\n.end\n")
    log = spicerun.run(deck, str(tmp_path / "short"))
    assert isinstance(log, str) and 0 < spicerun.figures(log)["vb_v"] < 1
    assert isinstance(log.cpu_s, float) and 0 <= log.cpu_s < 5
    long_deck = deck.replace("tran 10p 20n", "tran 1p 400n 0 1p")
    log2 = spicerun.run(long_deck, str(tmp_path / "long"))
    assert log2.cpu_s > log.cpu_s + 0.2


def test_the_lane_is_fed_through_the_package():
    import re
    _, sym = lane.sent_symbols(64)
    text = lane.deck("h.spice", "c.spice", 1.8, 20e-9, sym, post=11, dcc=13)
    cards = [l for l in text.splitlines() if l and not l.startswith("*")]
    # the source, then R and L in series to the lane's vdd pin; the lane on node vdd
    assert "Vdd vsupply 0 1.8" in cards
    assert f"Rpkg vsupply vpkg {lane.PACKAGE_R_OHM:g}" in cards
    assert f"Lpkg vpkg vdd {lane.PACKAGE_L_H:.4e}" in cards
    assert re.search(r"^\+ dd_up iref padp padn vdd 0 lane$", text, re.M)
    assert not any(re.match(r"^[CLR]\w* .*\bvdd\b", c) for c in cards
                   if not c.startswith(("Rpkg", "Lpkg")))
    # the lane's vdd pin and the main MSB / LSB mux outputs are saved
    w = [l for l in cards if l.startswith("wrdata")][0].split()
    for v in ("v(vdd)", "i(vdd)", "v(xlane.xtx.mo_p)", "v(xlane.xtx.mo_n)",
              "v(xlane.xtx.lo_p)", "v(xlane.xtx.lo_n)"):
        assert v in w
    # one constant set for L and R: the package is 1 nH and 0.1 ohm
    assert (lane.PACKAGE_L_H, lane.PACKAGE_R_OHM) == (1e-9, 0.1)
    src = open(os.path.join(os.path.dirname(lane.__file__), "lane.py")).read()
    assert len(re.findall(r"^PACKAGE_L_H = ", src, re.M)) == 1


def test_the_stand_ins_keep_an_ideal_supply():
    _, sym = lane.sent_symbols(64)
    for kw in ({"standin": True}, {"frontend": True}):
        text = lane.deck("h.spice", "c.spice", 1.8, 20e-9, sym, post=11, dcc=13, **kw)
        assert "Vdd vdd 0 1.8" in text.splitlines() and "Lpkg" not in text
