"""Bench lane's measurement wiring (benches/lane.py measure()): which vectors of
the lane's wave go to which measurement. A synthetic wave in the lane deck's
wrdata format (its columns, in the deck's order, parsed from deck()'s own wrdata
line) carries known answers (tests/cases/lane_measure/known.toml): four pulses of
unequal slot widths, serialiser outputs and retimed streams with a known setup
and hold against their own clock, each stream in turn the worst, a far end of
known latency and eye, a constant supply current, a sine of known amplitude on
the lane's vdd pin, and the main MSB and LSB mux outputs with a known skew of
either sign. A constant figure, a stream paired with another stream's clock or
pulse, the pulses passed in another order, or the MSB and LSB muxes swapped
reads other figures; a vector left out of the file fails with the reader's
error."""
import os
import tomllib

import numpy as np
import pytest

import lane
from lanemeas import pam4, spicedata, supply, timing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
with open(os.path.join(ROOT, "tests", "cases", "lane_measure", "known.toml"), "rb") as _f:
    K = tomllib.load(_f)
VDD = K["vdd_v"]
PS = 1e-12
TEND = lane.SETTLE + lane.NCOMPARE * lane.UI + lane.TAIL


def bench_symbols():
    """The symbols bench lane sends for its run length (as main() counts them)."""
    nsym = int(TEND / lane.UI) + 16
    nsym += (-nsym) % 16
    return lane.sent_symbols(nsym)[1]


def deck_columns():
    """The vectors the lane deck writes, in its order (its wrdata line)."""
    text = lane.deck("header.spice", "cells.spice", VDD, TEND, bench_symbols())
    line = [l for l in text.splitlines() if l.startswith("wrdata wave.txt ")]
    assert len(line) == 1
    return line[0].split()[2:]


def edges(times, edge, v0, v1):
    """Knots of a signal that goes from v0 to v1 at each of times (50 %
    crossings, linear edges of `edge`), alternating, starting at v0."""
    pts, level = [(0.0, v0)], v0
    for x in sorted(times):
        if x - edge / 2 <= 0 or x + edge / 2 >= TEND:
            continue
        nxt = v1 if level == v0 else v0
        pts += [(x - edge / 2, level), (x + edge / 2, nxt)]
        level = nxt
    pts.append((TEND, level))
    return pts


def pulse_knots(rises, falls, edge):
    """Knots of a 0..VDD pulse train, high from each rise to the next fall."""
    pts = [(0.0, 0.0)]
    for r, f in zip(rises, falls):
        if r - edge / 2 <= 0 or f + edge / 2 >= TEND:
            continue
        pts += [(r - edge / 2, 0.0), (r + edge / 2, VDD), (f - edge / 2, VDD),
                (f + edge / 2, 0.0)]
    pts.append((TEND, 0.0))
    return pts


def rotated(values, shift):
    """values[(s - shift) mod 8] for s = 0..7: the smallest at position shift."""
    return [values[(s - shift) % 8] for s in range(8)]


def signals(case):
    """{vector name: knots} of the synthetic lane wave of case 0..7."""
    n_per = range(-1, int(TEND / 1e-9) + 2)
    sig = {}
    # corrected phases
    kp = K["phases"]
    rise_k = [kp["first_rise_ps"] * PS + q * 250 * PS for q in range(4)]
    for q, name in enumerate(lane.KPH):
        rs = [rise_k[q] + n * 1e-9 for n in n_per]
        sig[f"v(xlane.{name})"] = pulse_knots(rs, [r + 0.5e-9 for r in rs], kp["edge_ps"] * PS)
    # serialiser outputs: setup and hold against their retimer's phase
    kr = K["retimers"]
    su = rotated(kr["setup_ps"], case)
    ho = rotated(kr["hold_ps"], (case + kr["hold_shift"]) % 8)
    for s, name in enumerate(lane.SER):
        q = int(name[2])
        ts = []
        for n in n_per:
            r = rise_k[q] + n * 1e-9
            ts += [r - su[s] * PS, r + ho[s] * PS]
        sig[f"v(xlane.{name})"] = edges(ts, kr["edge_ps"] * PS, 0.0, VDD)
    # pulses: handover k ends slot k
    kq = K["pulses"]
    w, ov = kq["slot_widths_ps"], kq["overlaps_ps"]
    hand = [kq["handover3_ps"] * PS + sum(w[:k + 1]) * PS for k in range(4)]   # h0..h3
    hand_prev = [kq["handover3_ps"] * PS] + hand[:3]                          # h(k-1)
    p_rise = [hand_prev[k] - ov[(k - 1) % 4] / 2 * PS for k in range(4)]
    p_fall = [hand[k] + ov[k] / 2 * PS for k in range(4)]
    for k, name in enumerate(lane.PUL):
        sig[f"v(xlane.{name})"] = pulse_knots([p_rise[k] + n * 1e-9 for n in n_per],
                                              [p_fall[k] + n * 1e-9 for n in n_per],
                                              kq["edge_ps"] * PS)
    # retimed streams: setup against pk rising, hold after p(k+1) falling
    km = K["muxes"]
    msu = rotated(km["setup_ps"], case)
    mho = rotated(km["hold_ps"], (case + km["hold_shift"]) % 8)
    for s, name in enumerate(lane.RET):
        k = int(name[1])
        ts = []
        for n in n_per:
            ts += [p_rise[k] + n * 1e-9 - msu[s] * PS,
                   p_fall[(k + 1) % 4] + n * 1e-9 + mho[s] * PS]
        sig[f"v(xlane.{name})"] = edges(ts, km["edge_ps"] * PS, 0.0, VDD)
    # the far end: symbol m from (m + delay) UI, so that the slots of the
    # compared window start at its edges and one latency alone reads it whole
    kf = K["farend"]
    levels = [pam4.gray_level(x) for x in bench_symbols()]
    t0 = kf["delay_ui"] * lane.UI
    e = kf["edge_ps"] * PS
    vd = [(0.0, levels[0] * kf["half_step_mv"] * 1e-3)]
    for m in range(1, len(levels)):
        x = t0 + m * lane.UI
        if x + e / 2 >= TEND:
            break
        vd += [(x - e / 2, levels[m - 1] * kf["half_step_mv"] * 1e-3),
               (x + e / 2, levels[m] * kf["half_step_mv"] * 1e-3)]
    vd.append((TEND, vd[-1][1]))
    sig["v(fp)"] = [(x, kf["common_v"] + y / 2) for x, y in vd]
    sig["v(fn)"] = [(x, kf["common_v"] - y / 2) for x, y in vd]
    ks = K["supply"]
    flat = lambda v: [(0.0, v), (TEND, v)]   # noqa: E731
    sig["v(padp)"] = flat(kf["pads_v"])
    sig["v(padn)"] = flat(kf["pads_v"])
    sig["i(vdd)"] = flat(ks["i_vdd_a"])
    sig["v(iref)"] = flat(ks["v_iref"])
    sig["v(dd_up)"] = [(0.0, 0.0), (TEND / 2, 0.0), (TEND / 2 + 50 * PS, ks["dd_up_end_v"]),
                       (TEND, ks["dd_up_end_v"])]
    kv = K["vdd_pin"]
    per = kv["period_ns"] * 1e-9
    tk = np.arange(0.0, TEND + per / 400, per / 400)
    sig["v(vdd)"] = list(zip(tk, VDD + kv["amplitude_mv"] * 1e-3 * np.sin(2 * np.pi * tk / per)))
    # the decap's bank-2 gate: vdd with one 30 mV triangle at a third of the run
    kg = K["decap_gate"]
    tg = kg["peak_ns"] * 1e-9
    sig["v(xlane.xdecap.g2)"] = [(0.0, VDD), (tg - 100 * PS, VDD),
                                 (tg, VDD + kg["bump_mv"] * 1e-3), (tg + 100 * PS, VDD),
                                 (TEND, VDD)]
    for name, (p, n) in mux_outputs(case).items():
        sig[f"v(xlane.xtx.{name}_p)"] = p
        sig[f"v(xlane.xtx.{name}_n)"] = n
    return sig


def mux_skew_ps(case):
    """The known MSB-minus-LSB skew of case: + in even cases, - in odd ones."""
    return K["muxout"]["skew_ps"] * (1 if case % 2 == 0 else -1)


def mux_outputs(case):
    """{'mo': (p knots, n knots), 'lo': ...}: the main MSB and LSB mux outputs."""
    km = K["muxout"]
    sk = mux_skew_ps(case) * PS
    e = km["edge_ps"] * PS
    out = {}
    for name, every, shift in (("mo", km["msb_every"], sk / 2), ("lo", km["lsb_every"], -sk / 2)):
        ts = [km["grid_ps"] * PS + j * lane.UI + shift
              for j in range(0, int(TEND / lane.UI), every)]
        d = edges(ts, e, km["half_swing_v"], -km["half_swing_v"])
        out[name] = ([(x, km["common_v"] + y) for x, y in d],
                     [(x, km["common_v"] - y) for x, y in d])
    return out


def write_wave(path, case, drop=()):
    """The synthetic wave of case in the deck's columns (less those in drop):
    a time point at every corner of every signal."""
    sig = signals(case)
    cols = [c for c in deck_columns() if c not in drop]
    assert set(deck_columns()) == set(sig), "the deck writes vectors this test does not make"
    t = np.unique(np.round(np.concatenate([[x for x, _ in sig[c]] for c in cols]), 16))
    data = [t] + [np.interp(t, [x for x, _ in sig[c]], [y for _, y in sig[c]]) for c in cols]
    with open(path, "w") as f:
        f.write(" time " + " ".join(cols) + "\n")
        np.savetxt(f, np.column_stack(data), fmt="%.10e")
    return path


@pytest.mark.parametrize("case", range(8))
def test_measure_reads_each_vector_for_its_own_figure(tmp_path, case):
    r = lane.measure(write_wave(str(tmp_path / "wave.txt"), case), VDD, bench_symbols())
    kr, km = K["retimers"], K["muxes"]
    # retimers: serialiser output s against its own retimer's phase, the worst of eight
    assert r["setup_margin_ps"] == pytest.approx(min(kr["setup_ps"]), abs=1e-3)
    assert r["setup_worst"] == lane.SER[case]
    assert r["hold_margin_ps"] == pytest.approx(min(kr["hold_ps"]), abs=1e-3)
    assert r["hold_worst"] == lane.SER[(case + kr["hold_shift"]) % 8]
    # muxes: stream k against pk rising (main), stream k-1 against pk falling (post)
    s = lane.RET[case]
    assert r["mux_setup_ps"] == pytest.approx(min(km["setup_ps"]), abs=1e-3)
    assert r["mux_setup_worst"] == f"{s}/p{s[1]}"
    h = lane.RET[(case + km["hold_shift"]) % 8]
    assert r["post_hold_ps"] == pytest.approx(min(km["hold_ps"]), abs=1e-3)
    assert r["post_hold_worst"] == f"{h}/p{(int(h[1]) + 1) % 4}"
    # the slots at the muxes' pulse inputs, in pulse order
    kq = K["pulses"]
    assert r["slot_widths_ps"] == pytest.approx(kq["slot_widths_ps"], abs=1e-3)
    assert r["slot_skew_ps"] == pytest.approx(kq["slot_skew_ps"], abs=1e-3)
    # the far end, the supply and dd_up
    kf, ks = K["farend"], K["supply"]
    assert r["delay"] == kf["delay_ui"]
    assert r["bits"] == 2 * lane.NCOMPARE and r["errors"] == 0
    assert 1e3 * r["eye_height"] == pytest.approx(kf["eye_height_mv"], abs=1e-6)
    assert r["energy_pj_per_bit"] == pytest.approx(ks["energy_pj_per_bit"], rel=1e-9)
    assert r["energy_farend_pj_per_bit"] == pytest.approx(ks["energy_farend_pj_per_bit"],
                                                          rel=1e-9)
    assert r["dd_up"] == 1
    # the lane's vdd pin and the current the package carries (constant: no step)
    kv = K["vdd_pin"]
    assert 1e3 * r["ripple_pp_v"] == pytest.approx(kv["ripple_pp_mv"], rel=1e-4)
    assert 1e3 * r["ripple_rms_v"] == pytest.approx(kv["ripple_rms_mv"], rel=1e-4)
    assert r["current_step_a"] == pytest.approx(0.0, abs=1e-12)
    # the decap's gates: bank 1 is the pin (its sine's crest), bank 2 its triangle
    kg = K["decap_gate"]
    (n1, v1, _), (n2, v2, t2) = r["gate_peaks"]
    assert (n1, n2) == lane.DECAP_GATES
    assert v1 == pytest.approx(VDD + kv["amplitude_mv"] * 1e-3, rel=1e-5)
    assert v2 == pytest.approx(VDD + kg["bump_mv"] * 1e-3, rel=1e-9)
    assert t2 == pytest.approx(kg["peak_ns"] * 1e-9, abs=1e-15)
    # a constant current: no line in its spectrum; a run of the PRBS length only
    # holds no square-wave or enable window
    assert max(x for _, x in r["spectrum_lines"]) < 1e-9
    assert "square_pp_v" not in r and "enable_pp_v" not in r
    # the MSB against the LSB mux, either sign: a swapped pair reads the other sign
    assert r["msb_lsb_skew_ps"] == pytest.approx(mux_skew_ps(case), abs=1e-3)
    assert r["msb_crossings"] > 0 and r["lsb_crossings"] > r["msb_crossings"]


def test_measure_wiring_reaches_the_printed_lines(tmp_path):
    # the figures measure() found are the ones bench lane prints, by name
    import types
    import spicerun
    r = lane.measure(write_wave(str(tmp_path / "wave.txt"), 2), VDD, bench_symbols())
    figs = spicerun.figures("\n".join(
        lane.lane_lines(r, types.SimpleNamespace(standin=False), "tt_1v80_25C", 16, 12)))
    assert figs["setup_margin_ps"] == pytest.approx(300.0)
    assert figs["hold_margin_ps"] == pytest.approx(150.0)
    assert figs["mux_setup_ps"] == pytest.approx(200.0)
    assert figs["post_hold_ps"] == pytest.approx(100.0)
    assert figs["slot_skew_ps"] == pytest.approx(7.0)
    assert figs["prbs_errors"] == 0 and figs["dd_up"] == 1
    lines = lane.lane_lines(r, types.SimpleNamespace(standin=False), "tt_1v80_25C", 16, 12)
    rip = [l for l in lines if l.startswith("# supply ripple")]
    assert len(rip) == 1 and "23.00 mV peak to peak, 8.13 mV rms" in rip[0]
    sk = [l for l in lines if l.startswith("# MSB / LSB skew")]
    assert len(sk) == 1 and ": +7.50 ps (" in sk[0]


@pytest.mark.parametrize("vec", ["v(xlane.p2)", "v(xlane.k90)", "v(xlane.sl3)", "v(xlane.m0)",
                                 "v(fp)", "i(vdd)", "v(dd_up)", "v(vdd)", "v(xlane.xdecap.g2)",
                                 "v(xlane.xtx.mo_p)",
                                 "v(xlane.xtx.lo_n)"])
def test_a_vector_missing_from_the_wave_fails(tmp_path, vec):
    path = write_wave(str(tmp_path / "wave.txt"), 0, drop=(vec,))
    with pytest.raises(spicedata.DataError, match="missing"):
        lane.measure(path, VDD, bench_symbols())


def test_the_synthetic_wave_has_the_deck_s_columns(tmp_path):
    # the file's header is the deck's wrdata list, time first, in the deck's order
    path = write_wave(str(tmp_path / "wave.txt"), 0)
    header = open(path).readline().split()
    assert header == ["time"] + deck_columns()
    assert "v(xlane.p0)" in header and "v(xlane.sm0)" in header and "v(xlane.k270)" in header


# ---- the measurements themselves, on waves of known answers

def test_ripple_of_a_known_sine_and_square():
    t = np.linspace(0, 8e-9, 8001)
    for amp in (0.005, 0.0115):
        pp, rms = supply.ripple(t, 1.8 + amp * np.sin(2 * np.pi * t / 1e-9), 0.0, 8e-9)
        assert pp == pytest.approx(2 * amp, rel=1e-5)
        assert rms == pytest.approx(amp / np.sqrt(2), rel=1e-4)
    # a square wave of amplitude 10 mV, 1 ps edges: 20 mV p-p, 10 mV rms
    ts, vs = [0.0], [1.81]
    for k in range(1, 8):
        ts += [k * 1e-9 - 0.5e-12, k * 1e-9 + 0.5e-12]
        vs += [vs[-1], 1.8 + (0.01 if k % 2 == 0 else -0.01)]
    ts.append(8e-9)
    vs.append(vs[-1])
    pp, rms = supply.ripple(ts, vs, 0.0, 8e-9)
    assert pp == pytest.approx(0.02, rel=1e-9)
    assert rms == pytest.approx(0.01, rel=1e-3)
    # a window inside the wave: only its samples count
    pp, _ = supply.ripple(t, np.where(t < 4e-9, 1.8, 1.9), 0.0, 3.9e-9)
    assert pp == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bad", ["none", "empty", "nan", "short", "outside"])
def test_ripple_of_a_missing_signal_fails(bad):
    t = np.linspace(0, 1e-9, 11)
    v = np.full(11, 1.8)
    args = {"none": (t, None, 0, 1e-9), "empty": ([], [], 0, 1e-9),
            "nan": (t, np.where(t > 5e-10, np.nan, 1.8), 0, 1e-9),
            "short": (t[:5], v[:5], 0, 1e-9), "outside": (t, v, 0, 2e-9)}[bad]
    with pytest.raises(supply.SupplyError):
        supply.ripple(*args)


def test_current_steps_of_a_known_staircase():
    # 10 mA, then 13.5 mA from the fourth 1-ns period, then 12 mA: the largest step 3.5 mA
    t = np.linspace(0, 6e-9, 6001)
    i = np.where(t < 3e-9, 0.010, np.where(t < 5e-9, 0.0135, 0.012))
    step, means = supply.current_steps(t, i, 0.0, 6e-9, 1e-9)
    assert step == pytest.approx(0.0035, rel=1e-3)
    assert len(means) == 6
    with pytest.raises(supply.SupplyError):
        supply.current_steps(t, i, 0.0, 1.5e-9, 1e-9)


def diff_pair(t, times, swing=0.2, edge=20e-12):
    """(p, n) of a differential pair toggling at each of times (zero crossings)."""
    # a running sign: each toggle flips it past its crossing, linearly over the edge
    sign = np.ones(len(t))
    for x in sorted(times):
        sign = np.where(t >= x + edge / 2, -sign, np.where(t <= x - edge / 2, sign,
                        sign * (1 - 2 * (t - (x - edge / 2)) / edge)))
    return 1.4 + swing * sign / 2, 1.4 - swing * sign / 2


@pytest.mark.parametrize("skew_ps", [6.0, -4.0, 0.0, 120.0, -120.0])
def test_pair_skew_of_known_sign_and_size(skew_ps):
    ui = 250e-12
    t = np.arange(0, 20e-9, 1e-12)
    grid = 40e-12 + ui * np.arange(80)
    a = grid[::3] + skew_ps * 1e-12 / 2
    b = grid[1::2] - skew_ps * 1e-12 / 2
    ap, an = diff_pair(t, a)
    bp, bn = diff_pair(t, b)
    sk, na, nb, sa, sb = timing.pair_skew(t, ap, an, bp, bn, 1e-9, 19e-9, ui)
    assert sk * 1e12 == pytest.approx(skew_ps, abs=0.05)
    assert sa < 0.1e-12 and sb < 0.1e-12
    # the pair swapped reads the other sign: a wiring that swaps MSB and LSB fails
    sk2 = timing.pair_skew(t, bp, bn, ap, an, 1e-9, 19e-9, ui)[0]
    if skew_ps != 0:
        assert sk2 * 1e12 == pytest.approx(-skew_ps, abs=0.05)
        assert np.sign(sk2) != np.sign(skew_ps)
    # an inverted pair (p and n swapped) crosses at the same times
    assert timing.pair_skew(t, an, ap, bp, bn, 1e-9, 19e-9, ui)[0] == pytest.approx(sk)


def test_pair_skew_fails_on_a_still_or_off_grid_signal():
    ui = 250e-12
    t = np.arange(0, 10e-9, 1e-12)
    ap, an = diff_pair(t, 40e-12 + ui * np.arange(0, 40, 2))
    still = np.full(len(t), 1.4)
    with pytest.raises(timing.TimingError, match="never moved"):
        timing.pair_skew(t, ap, an, still, still, 1e-9, 9e-9, ui)
    # one crossing a third of a UI off the grid
    off = list(40e-12 + ui * np.arange(0, 40, 2))
    off[10] += ui / 3
    bp, bn = diff_pair(t, off)
    with pytest.raises(timing.TimingError, match="off the symbol grid"):
        timing.pair_skew(t, ap, an, bp, bn, 1e-9, 9e-9, ui)


# ---- the supply current's spectrum and the supply windows of mode lane

def test_spectrum_of_two_known_lines_in_both_orders():
    # 20 mA of mean, 3 mA at 250 MHz and 1 mA at 375 MHz over the compared window
    # (32 ns: lines 31.25 MHz apart), sampled unevenly as ngspice's steps are
    t1, t2 = lane.SETTLE, lane.SETTLE + lane.NCOMPARE * lane.UI
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 50e-9], rng.uniform(0, 50e-9, 30000))))
    for a1, a2 in ((3e-3, 1e-3), (1e-3, 3e-3)):
        i = 0.02 + a1 * np.sin(2 * np.pi * 250e6 * t) + a2 * np.cos(2 * np.pi * 375e6 * t)
        f, a = supply.spectrum(t, i, t1, t2, lane.SPECTRUM_DT)
        assert f[1] - f[0] == pytest.approx(31.25e6)
        (fa, xa), (fb, xb) = supply.largest_lines(f, a, 2)
        big, small = (250e6, 375e6) if a1 > a2 else (375e6, 250e6)
        assert (fa, fb) == (pytest.approx(big), pytest.approx(small))
        assert xa == pytest.approx(max(a1, a2), rel=2e-3)
        assert xb == pytest.approx(min(a1, a2), rel=2e-3)
        assert supply.band_rms(f, a, 0, 300e6) == pytest.approx(a1 / np.sqrt(2), rel=2e-3)
        assert supply.band_rms(f, a, 300e6, 1e9) == pytest.approx(a2 / np.sqrt(2), rel=2e-3)
        assert supply.band_rms(f, a, 1e9, 4e9) < 1e-5


def test_spectrum_refuses_a_bad_window():
    t = np.linspace(0, 10e-9, 1001)
    i = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(supply.SupplyError):
        supply.spectrum(t, i, 0, 20e-9, 5e-12)
    with pytest.raises(supply.SupplyError):
        supply.spectrum(t, i, 0, 10e-9, 0.0)
    with pytest.raises(supply.SupplyError):
        supply.spectrum(t, None, 0, 10e-9, 5e-12)
    f, a = supply.spectrum(t, i, 0, 10e-9, 5e-12)
    with pytest.raises(supply.SupplyError):
        supply.band_rms(f, a, 1e15, 2e15)


def test_extremes_and_window_mean():
    t = np.linspace(0, 10e-9, 10001)
    v = 1.8 + 0.01 * np.sin(2 * np.pi * 1e9 * t)
    vmin, tmin, vmax, tmax = supply.extremes(t, v, 0, 1e-9)
    assert vmax == pytest.approx(1.81, rel=1e-7) and tmax == pytest.approx(0.25e-9, abs=2e-12)
    assert vmin == pytest.approx(1.79, rel=1e-7) and tmin == pytest.approx(0.75e-9, abs=2e-12)
    assert supply.window_mean(t, np.where(t < 5e-9, 1.0, 3.0), 4e-9, 6e-9) == \
        pytest.approx(2.0, rel=1e-3)


def supply_wave(a_start, a_square, i_static, i_run):
    """A wave of mode lane's length: the pin a sine of a_start over the start-up
    window, of a_square in the square window, flat elsewhere; the package's
    current i_static until the clocks start, then i_run, with one 1-ns bump of
    5 mA from 2 ns."""
    t = np.linspace(0, lane.TEND_SUPPLY, 200001)
    s1, s2 = lane.SQUARE_WINDOW
    u1, u2 = lane.STARTUP_WINDOW
    v = np.full_like(t, VDD)
    sq = (t >= s1) & (t <= s2)
    v[sq] += a_square * np.sin(2 * np.pi * (t[sq] - s1) / ((s2 - s1) / 4))
    up = (t >= u1) & (t <= u2)
    v[up] += a_start * np.sin(2 * np.pi * (t[up] - u1) / ((u2 - u1) / 4))
    i = np.where(t < lane.CLOCKS_START, i_static, i_run)
    i = np.where((t >= 2e-9) & (t < 3e-9), i + 5e-3, i)
    return t, {"v(vdd)": v, "i(vdd)": -i, "v(xlane.xdecap.g2)": np.full_like(t, VDD)}


@pytest.mark.parametrize("a_up, a_sq", [(5e-3, 12e-3), (12e-3, 5e-3)])
def test_supply_windows_read_their_own_spans(a_up, a_sq):
    t, w = supply_wave(a_up, a_sq, 0.009, 0.020)
    r = lane.supply_figures(t, w)
    assert r["square_pp_v"] == pytest.approx(2 * a_sq, rel=1e-3)
    assert r["startup_pp_v"] == pytest.approx(2 * a_up, rel=1e-3)
    c0, (cmax, tmax), c1 = r["startup_currents_a"]
    # (a step between samples: the trapezoid's share of one interval)
    assert c0 == pytest.approx(0.009, rel=1e-3) and c1 == pytest.approx(0.020, rel=1e-3)
    assert cmax == pytest.approx(0.025, rel=1e-3) and tmax == pytest.approx(2e-9)
    lines = lane.supply_lines(r)
    assert any(l.startswith("# supply, square-wave window") and
               f"{2e3 * a_sq:.2f} mV peak to peak" in l for l in lines)
    assert any(l.startswith("# supply, start-up step") and
               f"{2e3 * a_up:.2f} mV peak to peak" in l and "a step of 11.00 mA" in l
               for l in lines)
    # none of the new lines is read as the ripple line or a figure
    assert not any(l.startswith("# supply ripple") for l in lines)
    assert all(l.startswith("#") for l in lines)
    # a wave of the PRBS run's length has the start-up step but no square window
    keep = t <= lane.TEND_PRBS
    r = lane.supply_figures(t[keep], {k: x[keep] for k, x in w.items()})
    assert "startup_pp_v" in r and "square_pp_v" not in r


def test_supply_windows_lie_where_the_prbs_run_reads_nothing_new():
    # the start-up step is read before the compared window; the square wave's
    # first bus word is applied after the PRBS run's end
    assert lane.STARTUP_WINDOW[1] <= lane.SETTLE and lane.CLOCKS_START > 0
    assert lane.TLD + lane.TDATA + lane.SQUARE_WORD * lane.T250 >= lane.TEND_PRBS
    assert lane.TEND_PRBS < lane.SQUARE_WINDOW[0] < lane.SQUARE_WINDOW[1] == lane.TEND_SUPPLY
    sym, n = lane.lane_symbols(lane.TEND_SUPPLY, True)
    old, _ = lane.lane_symbols(lane.TEND_PRBS, False)
    assert n == 16 * lane.SQUARE_WORD and sym[:n] == old[:n]
    lv = [pam4.gray_level(x) for x in sym[n:n + 2 * lane.SQUARE_HALF_UI]]
    assert lv == [3] * lane.SQUARE_HALF_UI + [-3] * lane.SQUARE_HALF_UI
    # the deck names its windows; the square wave's only in mode lane's
    d = lane.deck("h", "c", VDD, lane.TEND_SUPPLY, sym, square=True)
    assert "* square wave, after the PRBS run: from bus word 12" in d
    d0 = lane.deck("h", "c", VDD, TEND, old)
    assert "* square wave" not in d0 and "the start-up step 0 .. 8 ns" in d0
    assert f"Iref 0 iref {lane.IREF}" in d and f"Iref 0 iref {lane.IREF}" in d0
