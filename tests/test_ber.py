"""The BER estimate's statistics (benches/lanemeas/ber.py), the noise integral
(benches/noise_deck.py) and the pulse-edge measurement of benches/ber.py, on
signals with known answers."""
import math

import numpy as np
import pytest

import ber as ber_bench
import noise_deck
from lanemeas import ber

UI = 250e-12
TWO = (-1, 1)


def q(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


# ---- the Q function ------------------------------------------------------------------
@pytest.mark.parametrize("x", [-4.0, -1.0, 0.0, 1.0, 3.0, 7.034, 12.0, 30.0])
def test_log_q_matches_erfc(x):
    assert math.exp(float(ber.log_q(x))) == pytest.approx(q(x), rel=1e-6)


def test_log_q_far_tail_is_finite():
    # Q(100) = 1.4e-2174: below any float, still a logarithm
    assert float(ber.log_q(100.0)) / math.log(10) == pytest.approx(-2173.87, abs=0.01)


# ---- one phase: Gaussian noise on known levels -----------------------------------------
def _flat(samples):
    return np.zeros(len(samples))


def test_two_levels_equal_q():
    a, sig = 0.1, 0.02
    ref = np.array([-1, 1] * 500)
    s = a * ref.astype(float)
    r = ber.ber_at(s, s, _flat(s), _flat(s), ref, [0.0], sig, 0.0, levels=TWO)
    assert r["log10_ber"] == pytest.approx(math.log10(q(a / sig)), abs=0.01)
    # twice the sigma is a different figure by orders of magnitude
    r2 = ber.ber_at(s, s, _flat(s), _flat(s), ref, [0.0], 2 * sig, 0.0, levels=TWO)
    assert r2["log10_ber"] == pytest.approx(math.log10(q(a / (2 * sig))), abs=0.01)
    assert r2["log10_ber"] - r["log10_ber"] > 4


def test_threshold_off_centre_moves_the_rate():
    a, sig = 0.1, 0.02
    ref = np.array([-1, 1] * 500)
    s = a * ref.astype(float)
    r = ber.ber_at(s, s, _flat(s), _flat(s), ref, [0.02], sig, 0.0, levels=TWO)
    want = 0.5 * (q((a + 0.02) / sig) + q((a - 0.02) / sig))
    assert r["log10_ber"] == pytest.approx(math.log10(want), abs=0.01)


def test_pam4_counts_crossings_and_bits():
    # levels -3d .. 3d: inner levels cross two thresholds, outer one; SER = 1.5 Q,
    # Gray: one bit of two a crossing, BER = 0.75 Q
    d, sig = 0.02, 0.005
    ref = np.array([-3, -1, 1, 3] * 250)
    s = d * ref.astype(float)
    th = [-2 * d, 0.0, 2 * d]
    r = ber.ber_at(s, s, _flat(s), _flat(s), ref, th, sig, 0.0)
    assert r["log10_ber"] == pytest.approx(math.log10(0.75 * q(d / sig)), abs=0.01)
    assert r["log10_ser"] == pytest.approx(math.log10(1.5 * q(d / sig)), abs=0.01)
    # each eye: threshold i over the symbols of levels i and i+1 (one crossing each)
    for x in r["log10_eye"]:
        assert x == pytest.approx(math.log10(q(d / sig)), abs=0.01)


def test_random_jitter_through_slope_adds_in_quadrature():
    a, sig = 0.1, 0.02
    ref = np.array([-1, 1] * 500)
    s = a * ref.astype(float)
    k = np.full(len(s), 1e10)                  # V/s
    rj = sig * math.sqrt(3) / 1e10             # slope x rj = sqrt(3) sigma: total 2 sigma
    r = ber.ber_at(s, s, k, k, ref, [0.0], sig, rj, levels=TWO)
    assert r["log10_ber"] == pytest.approx(math.log10(q(a / (2 * sig))), abs=0.01)


def test_dual_dirac_halves():
    a, sig = 0.1, 0.02
    ref = np.array([-1, 1] * 500)
    s = a * ref.astype(float)
    r = ber.ber_at(s, s / 2, _flat(s), _flat(s), ref, [0.0], sig, 0.0, levels=TWO)
    want = 0.5 * (q(a / sig) + q(a / (2 * sig)))
    assert r["log10_ber"] == pytest.approx(math.log10(want), abs=0.01)


# ---- the bathtub of a known eye ------------------------------------------------------------
def eye_wave(nsym=2000, a=0.1, rise=0.5 * UI, pts=200, seed=3):
    """Two levels +-a, random bits, linear edges of 'rise' starting at each
    boundary: the crossing of a transition lies rise/2 after it, so symbol j's
    eye is centred at j UI + rise/2 + UI/2."""
    rng = np.random.default_rng(seed)
    lv = rng.choice(TWO, size=nsym)
    t = np.arange((nsym + 2) * pts) * UI / pts
    n = np.minimum((t // UI).astype(int), nsym - 1)
    prev = np.where(n > 0, lv[np.maximum(n - 1, 0)], lv[0])
    frac = np.clip((t - n * UI) / rise, 0, 1)
    v = a * (prev + (lv[n] - prev) * frac)
    return t, v, lv, rise / 2 + UI / 2


PH = UI * np.linspace(-0.5, 0.5, 201)


def test_bathtub_closes_at_known_width_with_dj():
    t, v, lv, t0 = eye_wave()
    # noise negligible (1e-5 of the level), DJ 0.2 UI: open from crossing to
    # crossing less DJ: 0.8 UI
    tub = ber.bathtub(t, v, lv[1:-2], t0 + UI, UI, PH, 1e-6, 0.2 * UI, 0.0, levels=TWO)
    w = ber.width_at(PH / UI, tub["log10_ber"], -12)
    assert w == pytest.approx(0.8, abs=0.015)
    tub2 = ber.bathtub(t, v, lv[1:-2], t0 + UI, UI, PH, 1e-6, 0.4 * UI, 0.0, levels=TWO)
    assert ber.width_at(PH / UI, tub2["log10_ber"], -12) == pytest.approx(0.6, abs=0.015)


def test_bathtub_closes_at_known_width_with_noise():
    # at distance x from a crossing |v| = 2 a x / rise; half the symbols have a
    # transition there: BER(x) = 0.5 Q(2 a x / (rise sigma)) = 1e-12 at x*
    a, rise, sig = 0.1, 0.5 * UI, 0.002
    t, v, lv, t0 = eye_wave(a=a, rise=rise)
    lo, hi = 0.0, 20.0
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if 0.5 * q(mid) > 1e-12 else (lo, mid)
    x_star = lo * sig * rise / (2 * a)
    want = 1 - 2 * x_star / UI
    tub = ber.bathtub(t, v, lv[1:-2], t0 + UI, UI, PH, sig, 0.0, 0.0, levels=TWO)
    assert ber.width_at(PH / UI, tub["log10_ber"], -12) == pytest.approx(want, abs=0.01)
    tub2 = ber.bathtub(t, v, lv[1:-2], t0 + UI, UI, PH, 2 * sig, 0.0, 0.0, levels=TWO)
    w2 = ber.width_at(PH / UI, tub2["log10_ber"], -12)
    assert w2 == pytest.approx(1 - 4 * x_star / UI, abs=0.01)


def test_width_at_interpolates_and_closes():
    x = np.linspace(-0.5, 0.5, 11)
    y = -20 + 40 * np.abs(x)            # -12 at |x| = 0.2
    assert ber.width_at(x, y, -12) == pytest.approx(0.4, abs=1e-9)
    assert ber.width_at(x, y + 10, -12) == 0.0      # best point -10: never below 1e-12


def test_best_and_worst_in_both_orders():
    assert ber.best([-5.0, -10.0]) == 1
    assert ber.best([-10.0, -5.0]) == 0
    assert ber.worst([1e-4, 2e-4]) == 2e-4
    assert ber.worst([2e-4, 1e-4]) == 2e-4
    assert ber.spread([3e-12, -1e-12, 0.0]) == pytest.approx(4e-12)
    assert ber.spread([-1e-12, 3e-12]) == pytest.approx(4e-12)


# ---- missing or garbled input -------------------------------------------------------------
def test_garbled_inputs_fail():
    ref = np.array([-3, -1, 1, 3] * 10)
    s = 0.01 * ref.astype(float)
    z = np.zeros(len(s))
    with pytest.raises(ber.BerError):          # thresholds swapped
        ber.ber_at(s, s, z, z, ref, [0.0, -0.02, 0.02], 1e-3, 0.0)
    with pytest.raises(ber.BerError):          # two thresholds for four levels
        ber.ber_at(s, s, z, z, ref, [-0.02, 0.0], 1e-3, 0.0)
    with pytest.raises(ber.BerError):          # no noise
        ber.ber_at(s, s, z, z, ref, [-0.02, 0.0, 0.02], 0.0, 0.0)
    with pytest.raises(ber.BerError):          # lengths differ
        ber.ber_at(s, s[:-1], z, z, ref, [-0.02, 0.0, 0.02], 1e-3, 0.0)
    with pytest.raises(ber.BerError):          # a NaN sample
        bad = s.copy()
        bad[3] = np.nan
        ber.ber_at(bad, s, z, z, ref, [-0.02, 0.0, 0.02], 1e-3, 0.0)
    with pytest.raises(ber.BerError):          # a label that is no level
        r2 = ref.copy()
        r2[0] = 2
        ber.thresholds(s, r2)
    with pytest.raises(ber.BerError):          # a level never sent
        ber.thresholds(s[ref != 1], ref[ref != 1])
    with pytest.raises(ber.BerError):          # levels swapped: means out of order
        ber.thresholds(-s, ref)
    with pytest.raises(ber.BerError):
        ber.width_at([0.0, 0.1], [-13.0], -12)
    with pytest.raises(ber.BerError):
        ber.worst([])


def test_bathtub_rejects_window_outside_wave():
    t, v, lv, t0 = eye_wave(nsym=100)
    with pytest.raises(ber.BerError):
        ber.bathtub(t, v, lv, t0 - UI, UI, PH, 1e-3, 0.0, 0.0, levels=TWO)


# ---- the noise integral and the deck's inputs -------------------------------------------------
def test_noise_integral_white_through_first_order():
    f = np.logspace(6, 11, 2001)
    d = np.full(f.size, 1e-9)
    fc = 4e9
    want = 1e-9 * math.sqrt(fc * (math.atan(1e11 / fc) - math.atan(1e6 / fc)))
    assert noise_deck.integrate(f, d, fc) == pytest.approx(want, rel=2e-3)
    # twice the corner: a different figure (about sqrt 2)
    assert noise_deck.integrate(f, d, 2 * fc) / want > 1.3


def test_noise_integral_garbled_fails():
    f = np.logspace(6, 11, 10)
    d = np.full(10, 1e-9)
    for ff, dd in ((f[::-1], d), (f, -d), (f[:5], d), (f, np.full(10, np.nan))):
        with pytest.raises(ValueError):
            noise_deck.integrate(ff, dd, 4e9)
    with pytest.raises(ValueError):
        noise_deck.integrate(f, d, 0.0)


def test_noise_deck_levels_and_codes():
    txt = noise_deck.deck("h.spice", "c.spice", 1.8, 3, 5, "ch.sp", "fe.sp")
    assert "Vm0 m0_s 0 dc 1.8 ac 1" in txt and "Vl2b l2b_s 0 dc 0" in txt
    assert "Vt4 t4_s 0 1.8" in txt and "Vt5 t5_s 0 0" in txt
    assert ".options sparse" in txt
    low = noise_deck.deck("h.spice", "c.spice", 1.8, -1, 0, "ch.sp", "fe.sp")
    assert "Vm1 m1_s 0 dc 0" in low and "Vl1 l1_s 0 dc 1.8" in low
    with pytest.raises(ValueError):
        noise_deck.deck("h", "c", 1.8, 2, 0, "ch", "fe")
    with pytest.raises(ValueError):
        noise_deck.deck("h", "c", 1.8, 3, 16, "ch", "fe")


# ---- pulse edges against the 250 ps grid (benches/ber.py) ----------------------------------------
def test_pulse_edges_skew_known():
    dt = 0.5e-12
    t = np.arange(0, 12e-9, dt)
    vdd = 1.8
    off_r = [0.0, 2e-12, -1e-12, 0.0]
    off_f = [0.0, 0.0, 0.0, 3e-12]
    w = {"time": t}
    for k in range(4):
        rise = 0.3e-9 + k * UI + off_r[k]
        fall = rise + UI + 20e-12 - off_r[k] + off_f[k]
        ph = (t - rise) % 1e-9
        w[f"v(p{k})"] = np.where(ph < fall - rise, vdd, 0.0) + 1e-3 * np.sin(t * 1e9)
    e = ber_bench.pulse_edges(w, vdd, 1e-9)
    assert ber.spread(e["rise"]) == pytest.approx(3e-12, abs=0.6e-12)
    assert ber.spread(e["fall"]) == pytest.approx(3e-12, abs=0.6e-12)
    # p1 and p2 swapped: each sits a UI off its grid point, either way
    w2 = dict(w)
    w2["v(p1)"], w2["v(p2)"] = w["v(p2)"], w["v(p1)"]
    assert ber.spread(ber_bench.pulse_edges(w2, vdd, 1e-9)["rise"]) > 400e-12


# ---- the model's wave file ------------------------------------------------------------------
def _write_wave(path, t, v, header="time v_far"):
    with open(path, "w") as f:
        f.write(header + "\n")
        for a, b in zip(t, v):
            f.write(f"{a:.6e} {b:.7e}\n")


def test_model_wave_rebuilds_time_past_10us(tmp_path):
    dt = 10e-12
    t = 9.99e-6 + dt * np.arange(3000)          # past 10 us the printed time repeats
    v = np.sin(t * 1e9)
    p = tmp_path / "wave.txt"
    _write_wave(p, t, v)
    tr, vr = ber.read_model_wave(str(p), dt)
    assert np.max(np.abs(tr - t)) < 1e-15
    assert np.max(np.abs(vr - v)) < 1e-6


def test_model_wave_garbled_fails(tmp_path):
    dt = 10e-12
    t = 1e-6 + dt * np.arange(100)
    v = np.zeros(100)
    p = tmp_path / "w.txt"
    _write_wave(p, np.delete(t, 50), np.delete(v, 50))     # a dropped row
    with pytest.raises(ber.BerError):
        ber.read_model_wave(str(p), dt)
    _write_wave(p, t, v, header="time v_near")
    with pytest.raises(ber.BerError):
        ber.read_model_wave(str(p), dt)
    p.write_text("time v_far\n1e-6 0.1\n1.00001e-6 x\n")
    with pytest.raises(ber.BerError):
        ber.read_model_wave(str(p), dt)
    with pytest.raises(ber.BerError):
        ber.read_model_wave(str(tmp_path / "missing.txt"), dt)


def test_bathtub_file_round_trip_and_garbled(tmp_path):
    p = tmp_path / "bathtub.txt"
    p.write_text("# bathtub ESTIMATE tt: sigma_n 1.7e-04 V, DJ 1.6e-11 s, RJ 1.0e-12 s; "
                 "phase_ui log10_ber\n-0.5 -0.5\n0.0 -40.0\n0.5 -0.6\n")
    x, y, sig, dj, rj = ber_bench.read_bathtub(str(p))
    assert list(x) == [-0.5, 0.0, 0.5] and y[1] == -40.0
    assert (sig, dj, rj) == (1.7e-4, 1.6e-11, 1.0e-12)
    p.write_text("# bathtub ESTIMATE tt: sigma_n 1.7e-04 V, RJ 1.0e-12 s\n-0.5 -0.5\n0 -4\n1 -1\n")
    with pytest.raises(ber_bench.BerBenchError):
        ber_bench.read_bathtub(str(p))
    p.write_text("# bathtub ESTIMATE tt: sigma_n 1.7e-04 V, DJ 1e-11 s, RJ 1.0e-12 s\n-0.5 x\n")
    with pytest.raises(ber_bench.BerBenchError):
        ber_bench.read_bathtub(str(p))
    with pytest.raises(ber_bench.BerBenchError):
        ber_bench.read_bathtub(str(tmp_path / "none.txt"))


# ---- the supply noise: bench lane's ripple, never a default ------------------------------
def _lane_figures(tmp_path, corner, line):
    d = tmp_path / "lane" / corner
    d.mkdir(parents=True)
    (d / "figures.txt").write_text("prbs_errors = 0\n" + line)
    return str(tmp_path / "lane")


RIPPLE = ("# supply ripple on the lane's vdd pin over the compared window (package 1 nH, "
          "0.1 ohm): 21.37 mV peak to peak, 4.02 mV rms\n")


def test_supply_noise_is_bench_lane_s_ripple(tmp_path):
    lf = _lane_figures(tmp_path, "tt_1v80_25C", RIPPLE)
    pp, rms, path = ber_bench.supply_noise(lf, "tt_1v80_25C")
    assert (pp, rms) == (21.37, 4.02)
    assert path.endswith("tt_1v80_25C/figures.txt")


@pytest.mark.parametrize("line", ["", "# supply ripple on the lane's vdd pin: lots\n",
                                  RIPPLE + RIPPLE, RIPPLE.replace("21.37", "0")])
def test_supply_noise_of_a_run_without_its_line_fails(tmp_path, line):
    from lanemeas import supply
    lf = _lane_figures(tmp_path, "tt_1v80_25C", line)
    with pytest.raises(supply.SupplyError):
        ber_bench.supply_noise(lf, "tt_1v80_25C")


def test_a_missing_lane_run_stops_the_bench_before_it_runs(tmp_path, capsys):
    lf = _lane_figures(tmp_path, "tt_1v80_25C", RIPPLE)
    # ss has no run: the script stops at once, with no build and no default
    rc = ber_bench.main(["--corner", "tt_1v80_25C", "--corner", "ss_1v71_85C",
                         "--lane-figures", lf, "--dir", str(tmp_path / "ber")])
    assert rc == 1
    err = capsys.readouterr().err
    assert "the supply noise" in err and "ss_1v71_85C" in err
    assert not (tmp_path / "ber").exists()
