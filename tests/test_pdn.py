"""Bench pdn (benches/pdn.py) and its reading of the ac table (lanemeas/pdn.py).

A parallel resonator (1 nH with 0.1 ohm in series, across 121 pF) fed by 1 A has
its peak at f0 = 1 / (2 pi sqrt(L C)) = 457.5 MHz, |Z| = Z0 Q with Z0 =
sqrt(L / C) = 2.875 ohm and Q = Z0 / R = 28.7 (82.7 ohm, the R L C
formula's value at f0, Z = L / (R C) for Q >> 1); the reader holds that from its
own table and from the bench's deck run on an ideal R L C standing in for the
decap. A missing, garbled, short or sparse table fails, as does a band the
table does not cover."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import pdn as bench
from lanemeas import pdn

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
L, R, C = 1e-9, 0.1, 121e-12
F0 = 1 / (2 * math.pi * math.sqrt(L * C))
ZPK = L / (R * C) * math.sqrt(1 + (R * R * C / L))   # |Z| at f0, exact for this circuit


def z_rlc(f, L=L, R=R, C=C):
    w = 2 * math.pi * np.asarray(f)
    return np.abs(1 / (1 / (R + 1j * w * L) + 1j * w * C))


def grid(n_per_decade, f_lo=10e6, f_hi=4e9):
    """n_per_decade points a decade from f_lo, the last at f_hi (as ngspice's
    ac dec grid, which stops at its end point)."""
    lf = np.arange(math.log10(f_lo), math.log10(f_hi), 1 / n_per_decade)
    return 10 ** np.append(lf, math.log10(f_hi))


def test_peak_of_a_known_resonator():
    f = grid(2000)
    z, fz = pdn.peak(f, z_rlc(f), 10e6, 4e9, 20)
    assert z == pytest.approx(ZPK, rel=2e-3)
    assert fz == pytest.approx(F0, rel=2e-3)
    # a damped one: 3 ohm in series with C lowers it to about Z0
    f = grid(100)
    w = 2 * math.pi * f
    zd = np.abs(1 / (1 / (R + 1j * w * L) + 1 / (3.0 + 1 / (1j * w * C))))
    z, _ = pdn.peak(f, zd, 10e6, 4e9, 20)
    assert 3.0 < z < 5.0


def test_peak_within_the_band_only():
    # a larger value outside the band is not the figure
    f = np.concatenate(([1e6], grid(40)))
    z = z_rlc(f)
    z[0] = 1e3
    got, fz = pdn.peak(f, z, 10e6, 4e9, 20)
    assert got < 1e3 and fz == pytest.approx(F0, rel=0.03)


@pytest.mark.parametrize("f_lo, f_hi", [(20e6, 4e9), (10e6, 2e9)])
def test_a_table_short_of_the_band_fails(f_lo, f_hi):
    f = grid(40, f_lo, f_hi)
    with pytest.raises(pdn.PdnError, match="not the whole band"):
        pdn.peak(f, z_rlc(f), 10e6, 4e9, 20)


def test_too_few_points_a_decade_fail():
    f = grid(10)
    with pytest.raises(pdn.PdnError, match="points a decade"):
        pdn.peak(f, z_rlc(f), 10e6, 4e9, 20)
    f = grid(20)
    pdn.peak(f, z_rlc(f), 10e6, 4e9, 20)


@pytest.mark.parametrize("bad", ["nan", "neg", "order", "shape"])
def test_garbled_values_fail(bad):
    f = grid(40)
    z = z_rlc(f)
    if bad == "nan":
        z[5] = float("nan")
    elif bad == "neg":
        z[5] = -1.0
    elif bad == "order":
        f = f[::-1].copy()
    else:
        z = z[:-1]
    with pytest.raises(pdn.PdnError):
        pdn.peak(f, z, 10e6, 4e9, 20)


def test_table_missing_or_garbled(tmp_path):
    with pytest.raises(pdn.PdnError):
        pdn.read_table(str(tmp_path / "none.txt"), ["z_n_pkg"])
    p = tmp_path / "pdn.txt"
    p.write_text(" frequency z_n_pkg\n 1e7 0.1\n 2e7 oops\n 3e7 0.3\n")
    with pytest.raises(pdn.PdnError):
        pdn.read_table(str(p), ["z_n_pkg"])
    p.write_text(" frequency z_other\n 1e7 0.1\n 2e7 0.2\n 3e7 0.3\n")
    with pytest.raises(pdn.PdnError, match="missing"):
        pdn.read_table(str(p), ["z_n_pkg"])


def test_decap_instances_of_the_lane():
    assert bench.decap_instances() == [("Xdecap", "vdd", "vss")]


@pytest.mark.parametrize("text, msg", [
    ("Xa vdd vss foo\n", "no instance"),
    ("Xdecap vdd vbn decap\n", "not on the lane's"),
    ("Xdecap vdd vss x decap\n", "nodes"),
])
def test_decap_instances_refused(tmp_path, text, msg):
    p = tmp_path / "lane.sp"
    p.write_text(".subckt lane vdd vss\n" + text + ".ends lane\n")
    with pytest.raises(ValueError, match=msg):
        bench.decap_instances(str(p))
    with pytest.raises(ValueError, match="cannot read"):
        bench.decap_instances(str(tmp_path / "none.sp"))


def run_bench(tmp_path, netlist_text):
    """benches/pdn.py as signoff runs it, on netlist_text as $SIGNOFF_NETLIST and
    an empty model header (the stand-in decap holds no kit device)."""
    hdr, net = tmp_path / "header.spice", tmp_path / "cells.spice"
    hdr.write_text("* no models: the stand-in decap is ideal\n")
    net.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(hdr),
               SIGNOFF_NETLIST=str(net), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="test")
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "pdn.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_bench_on_a_known_resonator(tmp_path):
    """The bench's own deck and reader on an ideal C standing in for the decap:
    the package's 1 nH + 0.1 ohm across 121 pF, the peak and its frequency
    above; at 0.5 nH and 2 nH Z0 Q scales as L (L / (R C))."""
    p = run_bench(tmp_path, ".subckt decap vdd vss\nC1 vdd vss 121p\n.ends decap\n")
    assert p.returncode == 0, p.stderr
    figs = dict(l.split(" = ") for l in p.stdout.splitlines() if not l.startswith("#"))
    z = float(figs["peak_impedance_ohm"])
    # 100 points a decade: the sharp peak (Q 29) is read within 10 % at its top
    assert 0.9 * ZPK < z <= ZPK * 1.001
    fline = [l for l in p.stdout.splitlines() if l.startswith("# peak at ")][0]
    assert float(fline.split()[3]) == pytest.approx(F0 / 1e6, rel=0.012)
    alt = {l.split()[2]: float(l.split()[8]) for l in p.stdout.splitlines()
           if l.startswith("# package ")}
    assert alt["0.5"] == pytest.approx(ZPK / 2, rel=0.15)
    assert alt["2"] == pytest.approx(2 * ZPK, rel=0.15)


def test_bench_fails_without_a_decap(tmp_path):
    p = run_bench(tmp_path, ".subckt other vdd vss\nC1 vdd vss 121p\n.ends other\n")
    assert p.returncode != 0
    assert len(p.stderr.strip().splitlines()) == 1 and "no subcircuit decap" in p.stderr


def test_bench_fails_on_a_broken_netlist(tmp_path):
    p = run_bench(tmp_path, ".subckt decap vdd vss\nC1 vdd vss nonsense_model\n.ends decap\n")
    assert p.returncode != 0
    assert p.stderr.strip().splitlines()[-1].startswith("pdn bench:")


def test_bench_fails_when_the_decap_draws_dc_current(tmp_path):
    # a resistor to vss moves the node off vdd at the op: the bias check fails
    p = run_bench(tmp_path, ".subckt decap vdd vss\nC1 vdd vss 121p\nR1 vdd vss 10\n"
                            ".ends decap\n")
    assert p.returncode != 0 and "op" in p.stderr
