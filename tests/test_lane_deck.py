"""The lane bench script's deck pieces and its whole-transmitter stand-in run."""
import os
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
