"""Unit tests of the duty deck's measurements (benches/clockpath.py): signals
of known duty, both edge orders, missing or garbled inputs, the deck text, the
code search, the detector run on synthetic settlings, and the one-process
session (a four-line RC deck through ngspice, under a second; no clock-path
simulation runs here)."""
import os
import re
import sys
import time

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import clockpath as cp  # noqa: E402

VDD = 1.8
PER = 1e-9


def clock(duty_pct, n_periods=14, t_first=0.3e-9, edge=30e-12, dt=2e-12, start_high=False):
    """A trapezoid clock of known duty at its 50 % crossings; when start_high the
    wave starts high (a falling edge comes first in the window)."""
    t = np.arange(0, (n_periods + 1) * PER, dt)
    ph = (t - t_first) % PER
    hi = duty_pct / 100 * PER
    v = np.where(ph < hi, VDD, 0.0)
    # linear edges centred on the 50 % crossings
    up = np.clip((ph + edge / 2) / edge, 0, 1)
    dn = np.clip((hi + edge / 2 - ph) / edge, 0, 1)
    v = VDD * np.minimum(up, dn)
    v = np.where(ph > PER - edge / 2, VDD * np.clip((ph - PER + edge / 2) / edge, 0, 1), v)
    if start_high:
        v = VDD - v            # complement: duty 100 - d, falling edge first
    return t, v


@pytest.mark.parametrize("duty", [40.0, 55.0])
def test_known_duty(duty):
    t, v = clock(duty)
    d = cp.measure_duty(t, v, VDD, 1e-9, 13.5e-9)
    assert abs(d - duty) < 0.05


@pytest.mark.parametrize("duty", [40.0, 55.0])
def test_both_edge_orders(duty):
    # window starting on a high level (falling edge first) and on a low level
    t, v = clock(100 - duty, start_high=True)
    d1 = cp.measure_duty(t, v, VDD, 0.05e-9, 13.5e-9)
    d2 = cp.measure_duty(t, v, VDD, 0.6e-9, 13.9e-9)
    assert abs(d1 - duty) < 0.05 and abs(d2 - duty) < 0.05


def test_catches_a_factor_of_two_and_a_swapped_edge():
    t, v = clock(40.0)
    d = cp.measure_duty(t, v, VDD, 1e-9, 13.5e-9)
    assert abs(d - 40) < 0.05
    assert abs(d - 20) > 5 and abs(d - 80) > 5      # not high time over 2 periods, nor x 2
    inv = cp.measure_duty(t, VDD - v, VDD, 1e-9, 13.5e-9)
    assert abs(inv - 60) < 0.05                       # the complement reads 100 - d


def test_threshold_is_vdd_over_two():
    # a slow ramp edge: the duty at vdd/2 differs from the duty at another level
    t, v = clock(50.0, edge=200e-12)
    v = np.clip(v * 1.2, 0, VDD)                      # crossings move off the 50 % points
    d = cp.measure_duty(t, v, VDD, 1e-9, 13.5e-9)
    assert d > 50.5


def test_too_few_periods_raise():
    t, v = clock(50.0, n_periods=cp.N_PERIODS - 2)
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t, v, VDD, 0, 9e-9)


def test_missing_or_garbled_input_raises():
    t, v = clock(45.0)
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t, np.zeros_like(t), VDD, 0, 14e-9)        # no edge at all
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t[:10], v[:10], VDD, 0, 14e-9)              # cut short
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t, v[:-5], VDD, 0, 14e-9)                   # lengths differ
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t, bad, VDD, 0, 14e-9)                      # not a number
    glitch = v.copy()
    k = np.searchsorted(t, 5.5e-9)
    glitch[k:k + 5] = 0.0                                           # a runt low inside a high
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t, glitch, VDD, 1e-9, 13.5e-9)
    gap = v.copy()
    k0, k1 = np.searchsorted(t, [5.0e-9, 6.9e-9])
    gap[k0:k1] = 0.0                                                # a missing pulse
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t, gap, VDD, 1e-9, 13.5e-9)
    with pytest.raises(cp.MeasureError):
        cp.measure_duty(t[::-1], v, VDD, 0, 14e-9)                  # time backwards


def test_worst_picks_farthest_from_50_in_both_orders():
    assert cp.worst([49.0, 52.5, 50.1, 48.0]) == 52.5
    assert cp.worst([52.5, 49.0, 48.0, 50.1]) == 52.5
    assert cp.worst([50.2, 47.0, 51.0, 50.0]) == 47.0
    assert cp.worst([47.0, 50.2, 51.0, 50.0]) == 47.0
    with pytest.raises(cp.MeasureError):
        cp.worst([])


RC = 22e-9          # s, reference time constant of the settling tests


def settling(tau=27e-9, yinf=-0.036, a=0.072, t0=4e-9, dt=8e-9, t_end=53e-9, t_first=8.5e-9):
    """Means of a settling vp - vn at the centres of word-clock periods: one
    exponential of known time constant and final value (a: its step at t0)."""
    t = np.arange(t_first, t_end, dt)
    return t, yinf + a * np.exp(-(t - t0) / tau)


def pair(tau=27e-9, yinf=-0.036, a=0.072, b=-0.072, **kw):
    """Two settlings towards yinf, the first from yinf + a, the second from yinf + b."""
    return [settling(tau, yinf, a, **kw), settling(tau, yinf, b, **kw)]


@pytest.mark.parametrize("tau,yinf,a", [(27e-9, -0.036, 0.072), (24e-9, 0.036, -0.072),
                                         (31e-9, 0.004, 0.05)])
def test_bracket_fit_recovers_tau_and_final_value_from_both_sides(tau, yinf, a):
    # falling and rising first settlings (both sweep directions), in both orders
    for sets in (pair(tau, yinf, a, -0.8 * a), pair(tau, yinf, -0.8 * a, a)):
        f = cp.bracket_fit(sets, RC)
        assert abs(f["tau"] - tau) / tau < 1e-4 and abs(f["yinf"] - yinf) < 1e-6
        assert max(f["rms"]) < 1e-9 and f["n"] == [len(sets[0][0]), len(sets[1][0])]
        assert abs(f["tau_ratio"] - tau / RC) < 1e-3
        # a factor of two in tau is seen, and the sign of each step
        assert abs(f["tau"] - 2 * tau) > 0.4 * tau
        assert [np.sign(x) for x in f["a"]] == [np.sign(sets[0][1][0] - yinf),
                                               np.sign(sets[1][1][0] - yinf)]
        # the two last points lie on opposite sides of the final value
        assert f["last"][0] * f["last"][1] < 0


def test_bracket_fit_with_small_noise_stays_close():
    sets = pair()
    rng = np.random.default_rng(7)
    sets = [(t, y + rng.normal(0, 0.2e-3, t.size)) for t, y in sets]
    f = cp.bracket_fit(sets, RC)
    assert abs(f["tau"] - 27e-9) < 2e-9 and abs(f["yinf"] + 0.036) < 0.5e-3


def test_bracket_fit_final_value_between_the_waves_where_one_side_misleads():
    # a slow second settling of 10 % of each step at 3 x tau: fitted from one side
    # over about one time constant the final value is off by 2.3 mV; from both
    # sides with equal steps the errors cancel
    t, _ = settling()
    x = t - 4e-9
    sets = [(t, -0.036 + a * (0.9 * np.exp(-x / 27e-9) + 0.1 * np.exp(-x / 81e-9)))
            for a in (0.072, -0.072)]
    one = cp.exp_fit(*sets[0])
    both = cp.bracket_fit(sets, RC)
    assert abs(one["yinf"] + 0.036) > 2e-3
    assert abs(both["yinf"] + 0.036) < 0.01 * abs(one["yinf"] + 0.036)


def test_bracket_fit_refuses_one_sided_or_non_bracketing_pairs():
    # both from above: no bracket
    with pytest.raises(cp.MeasureError, match="bracket"):
        cp.bracket_fit(pair(a=0.072, b=0.030), RC)
    with pytest.raises(cp.MeasureError, match="bracket"):
        cp.bracket_fit(pair(a=-0.072, b=-0.040), RC)
    # from both sides, but the second heads for a value 56 mV above the first's
    # and ends above the first's end: the waves cross, no value lies between them
    t, ya = settling(yinf=-0.036, a=0.072)
    _, yb = settling(yinf=0.020, a=-0.128)
    assert yb[-1] > ya[-1]
    with pytest.raises(cp.MeasureError, match="bracket"):
        cp.bracket_fit([(t, ya), (t, yb)], RC)
    # from both sides, but the second has settled before its points start
    _, yb = settling(yinf=-0.036, a=-0.072, tau=2.5e-9)
    with pytest.raises(cp.MeasureError):
        cp.bracket_fit([(t, ya), (t, yb)], RC)
    # towards final values 1 mV apart: the joint fit takes a value between them
    _, yb = settling(yinf=-0.037, a=-0.071)
    assert -0.037 < cp.bracket_fit([(t, ya), (t, yb)], RC)["yinf"] < -0.036
    # one settling only, or three
    with pytest.raises(cp.MeasureError, match="two needed"):
        cp.bracket_fit(pair()[:1], RC)
    with pytest.raises(cp.MeasureError, match="two needed"):
        cp.bracket_fit(pair() + pair()[:1], RC)


def test_bracket_fit_refuses_a_straight_line_and_a_wrong_time_constant():
    # the waves of a pumped filter: straight lines, both drifting down whatever
    # the start, or closing in on each other at a constant rate
    t = np.arange(8.5e-9, 53e-9, 8e-9)
    for slope_b in (-0.84e6, 0.84e6):
        with pytest.raises(cp.MeasureError):
            cp.bracket_fit([(t, 0.0135 - (t - 8.5e-9) * 0.84e6),
                            (t, -0.08 + (t - 8.5e-9) * slope_b)], RC)
    with pytest.raises(cp.MeasureError, match="no exponential"):
        cp.bracket_fit([(t, 0.0135 - (t - 8.5e-9) * 0.84e6),
                        (t, -0.08 - (t - 8.5e-9) * 0.84e6)], RC)
    # tau 134 ns (the old three-point fit's answer) and a settling twice as fast as
    # the filters allow: outside the ratio to RC
    with pytest.raises(cp.MeasureError, match="outside"):
        cp.bracket_fit(pair(134e-9, t_end=300e-9), RC)
    with pytest.raises(cp.MeasureError, match="outside"):
        cp.bracket_fit(pair(11e-9), RC)


def test_bracket_fit_refuses_noise_a_glitch_and_a_second_time_constant():
    sets = pair()
    rng = np.random.default_rng(3)
    with pytest.raises(cp.MeasureError, match="residual"):
        cp.bracket_fit([(t, y + rng.normal(0, 3e-3, t.size)) for t, y in sets], RC)
    # one point off (a glitch) by 15 % of the step
    (t, y), other = sets
    bad = y.copy()
    bad[3] += 0.15 * 0.072
    with pytest.raises(cp.MeasureError, match="residual"):
        cp.bracket_fit([(t, bad), other], RC)
    # a slow second settling of half of each step at 3 x the time constant
    t, _ = settling()
    with pytest.raises(cp.MeasureError):
        cp.bracket_fit([(t, -0.036 + a * (0.5 * np.exp(-(t - 4e-9) / 27e-9)
                                          + 0.5 * np.exp(-(t - 4e-9) / 81e-9)))
                        for a in (0.072, -0.072)], RC)


def test_bracket_fit_refuses_a_short_run_and_no_step():
    # 16 ns of points: under one time constant of 27 ns
    with pytest.raises(cp.MeasureError, match="shorter"):
        cp.bracket_fit(pair(30e-9, t_end=34e-9), RC)
    with pytest.raises(cp.MeasureError, match="nothing to fit"):
        cp.bracket_fit(pair(a=0.002, b=-0.072), RC)             # a 2 mV step
    t = np.arange(8.5e-9, 53e-9, 8e-9)
    with pytest.raises(cp.MeasureError):
        cp.bracket_fit([(t, np.full(t.size, -0.036))] * 2, RC)  # flat
    with pytest.raises(cp.MeasureError):
        cp.bracket_fit(pair(), 0.0)                              # no reference


def test_fit_refuses_garbled_or_missing_input():
    t, y = settling()
    with pytest.raises(cp.MeasureError):
        cp.exp_fit(y, t)                           # arguments swapped: time does not increase
    with pytest.raises(cp.MeasureError):
        cp.exp_fit(t[::-1], y)                     # time backwards
    with pytest.raises(cp.MeasureError):
        cp.exp_fit(t, y[:-1])                      # lengths differ
    with pytest.raises(cp.MeasureError):
        cp.exp_fit(t[:cp.FIT_MIN_POINTS - 1], y[:cp.FIT_MIN_POINTS - 1])   # too few points
    with pytest.raises(cp.MeasureError):
        cp.joint_exp_fit([])                       # no settling at all
    bad = y.copy()
    bad[3] = np.nan
    with pytest.raises(cp.MeasureError):
        cp.bracket_fit([(t, bad), pair()[1]], RC)
    with pytest.raises(cp.MeasureError):
        cp.bracket_fit([(t[:2], y[:2]), pair()[1]], RC)   # a settling of two points
    # the waves upside down in time (growing exponentials) are no settling
    with pytest.raises(cp.MeasureError):
        cp.bracket_fit([(t, y[::-1]) for t, y in pair()], RC)


def test_filter_constants_follow_the_detector():
    # the bench's filter devices are those spice/dutydet.sp draws
    text = open(os.path.join(ROOT, "spice", "dutydet.sp")).read()
    par = dict(re.findall(r"^\.param (\w+) = (\S+)$", text, re.M))
    assert float(par["lres"]) == cp.FILTER_RES_L and float(par["wcf"]) == cp.FILTER_CAP_SIDE
    assert re.search(rf"^xrp pd vp vss sky130_fd_pr__res_xhigh_po w={cp.FILTER_RES_W} l={{lres}}$",
                     text, re.M)
    assert re.search(r"^xcp vp vss sky130_fd_pr__cap_mim_m3_1 w={wcf} l={wcf}$", text, re.M)


def test_each_settling_spans_the_slowest_accepted_time_constant():
    for rc in (16.6e-9, 22.2e-9, 28.8e-9):
        ts = cp.det_tstop(rc)
        # the word clock's falling edges in the fit: from the first after
        # DET_FIT_START to the last inside the run; the centres of their periods
        edges = np.arange(cp.TW_0 + cp.TW / 2, ts, cp.TW)
        edges = edges[edges >= cp.DET_FIT_START]
        centres = (edges[1:] + edges[:-1]) / 2
        span = centres[-1] - centres[0]
        assert span >= cp.FIT_MIN_SPANS * cp.TAU_RATIO[1] * rc
        assert span < cp.FIT_MIN_SPANS * cp.TAU_RATIO[1] * rc + cp.TW
        assert len(centres) >= cp.FIT_MIN_POINTS
        assert edges[0] >= cp.T_SETTLE
    assert cp.det_tstop(28.8e-9) > cp.det_tstop(22.2e-9) > cp.det_tstop(16.6e-9)
    # the run lengths the characterisation's docstring gives (tt, ss, ff)
    assert [round(cp.det_tstop(rc) * 1e9) for rc in (22.2e-9, 28.8e-9, 16.6e-9)] == [53, 61, 45]


def test_period_means_average_the_ripple():
    # a 1 GHz ripple of 20 mV on settlings from both sides averages out over 8 ns periods
    t = np.arange(0, 60e-9, 5e-12)
    edges = np.arange(4.5e-9, 60e-9, 8e-9)
    sets = []
    for a in (0.072, -0.072):
        v = -0.036 + a * np.exp(-t / 27e-9) + 0.01 * np.sin(2 * np.pi * 1e9 * t)
        c, m = cp.period_means(t, v, edges)
        assert len(c) == len(edges) - 1 and abs(c[0] - 8.5e-9) < 1e-15
        sets.append((c, m))
    f = cp.bracket_fit(sets, RC)
    assert abs(f["tau"] - 27e-9) < 0.1e-9 and abs(f["yinf"] + 0.036) < 0.1e-3
    with pytest.raises(cp.MeasureError):
        cp.period_means(t, v, edges[::-1])
    with pytest.raises(cp.MeasureError):
        cp.period_means(t, v, edges[:1])


def test_interpolate_table():
    tab = cp.interpolate_table([0, 16, 31], [-8.0, 0.0, 7.5])
    assert len(tab) == 32 and tab[0] == -8.0 and tab[16] == 0.0 and tab[31] == 7.5
    assert abs(tab[8] + 4.0) < 1e-12
    with pytest.raises(ValueError):
        cp.interpolate_table([0, 16], [0.0, 1.0])
    with pytest.raises(ValueError):
        cp.interpolate_table([16, 0, 31], [0.0, 1.0, 2.0])


def _char(shift, offset=0.0, duty_in=45.0):
    return {"duty_in_pct": duty_in, "det_shift_pct": shift, "det_offset_pct": offset}


def test_search_code_finds_the_flip():
    # the detector's duty rises 0.5 % a code from 41 % at code 0: 50 % at code 18
    shift = [-4.0 + 0.5 * c for c in range(32)]
    assert cp.search_code(_char(shift)) == 18
    # a positive detector offset moves the flip up, a negative one down
    assert cp.search_code(_char(shift, offset=+1.1)) == 20
    assert cp.search_code(_char(shift, offset=-1.1)) == 16
    # the nearer of the two straddling codes
    assert cp.search_code(_char(shift, offset=0.2)) == 18
    assert cp.search_code(_char(shift, offset=0.3)) == 19
    # out of range: the loop runs to an end of the code
    assert cp.search_code(_char([x - 20 for x in shift])) == 31
    assert cp.search_code(_char([x + 20 for x in shift])) == 0


def test_code_bits():
    assert cp.code_bits(0) == [0, 0, 0, 0, 0]
    assert cp.code_bits(22) == [0, 1, 1, 0, 1]
    for bad in (-1, 32, 3.5):
        with pytest.raises(ValueError):
            cp.code_bits(bad)


def test_deck_differs_between_codes_only_in_the_code_line():
    a = cp.deck("h.spice", "c.spice", VDD, 45.0, 3, 20e-9).splitlines()
    b = cp.deck("h.spice", "c.spice", VDD, 45.0, 27, 20e-9).splitlines()
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert len(a) == len(b) and diff == [(".param code = 3", ".param code = 27")]


def test_deck_sources_have_impedance_and_duty():
    text = cp.deck("h.spice", "c.spice", VDD, 45.0, 16, 20e-9)
    # four 1 GHz phases and the word clock, each behind 50 ohm
    for ph in ("0", "90", "180", "270"):
        assert re.search(rf"^Rc{ph} c{ph}_s ck1g_{ph} 50\.0$", text, re.M)
    assert re.search(r"^Rw w_s clkw 50\.0$", text, re.M)
    # phase 90: high width = duty x period - edge: 0.45 ns - 50 ps = 0.4 ns
    m = re.search(r"^Vc90 c90_s 0 pulse\(0 1.8 (\S+) \S+ \S+ (\S+) (\S+)\)", text, re.M)
    assert abs(float(m.group(2)) - 0.40e-9) < 1e-15 and abs(float(m.group(3)) - 1e-9) < 1e-15
    t90 = float(m.group(1)) + 25e-12                   # its first rising 50 % crossing
    # phase 0 starts high; its low width is 0.55 ns - 50 ps, its rising crossing
    # 250 ps before phase 90's
    m = re.search(r"^Vc0 c0_s 0 pulse\(1.8 0 (\S+) \S+ \S+ (\S+) (\S+)\)", text, re.M)
    assert abs(float(m.group(2)) - 0.50e-9) < 1e-15
    t0_rise = float(m.group(1)) + 50e-12 + float(m.group(2)) + 25e-12
    assert abs((t90 - t0_rise - 250e-12) % 1e-9) < 1e-15 or \
        abs((t90 - t0_rise - 250e-12) % 1e-9 - 1e-9) < 1e-15
    assert abs(float(m.group(1)) + 25e-12 - 0.45e-9) < 1e-15   # it falls at 0.45 ns
    # the trim bits through 1 kohm, from the one code parameter
    for k in range(5):
        assert re.search(rf"^Rt{k} t{k}_s trim{k} 1000\.0$", text, re.M)
        assert re.search(rf"^Vt{k} t{k}_s 0 \{{vsup\*\(floor\(code/{2 ** k}\)", text, re.M)
    # the four dcc share one bias, the detector and its dummy, eight retimers
    assert len(re.findall(r"^Xdcc_\d+ .* vbnd vbpd vck 0 dcc$", text, re.M)) == 4
    assert re.search(r"^Xddm k90 k270 0 ", text, re.M)
    # the retimers' clock pins: their gates (default) or eight retime instances
    assert len(re.findall(r"^Xr[tpq]_k\d+ .* k\d+ ", text, re.M)) == 12
    full = cp.deck("h.spice", "c.spice", VDD, 45.0, 16, 20e-9, retimers="full")
    assert len(re.findall(r"^Xr[ml]\d .* retime$", full, re.M)) == 8
    with pytest.raises(ValueError):
        cp.deck("h", "c", VDD, 45.0, 32, 20e-9)
    with pytest.raises(ValueError):
        cp.deck("h", "c", VDD, 0.0, 16, 20e-9)


def test_dccbias_follows_the_netlist_rules():
    # dccbias is a leaf cell of the clock path; the rules of tests/test_netlists.py
    import test_netlists as tn
    text = open(os.path.join(ROOT, "spice", "dccbias.sp")).read()
    assert tn.problems(text, tn.own_subckts(), wire_caps=False) == []
    assert text.split(".subckt")[0].count("\n*") >= 10
    ports = re.search(r"^\.subckt dccbias (.*)$", text, re.M).group(1).split()
    assert ports == ["vbi", "vbn", "vbp", "vdd", "vss"]
    dcc = open(os.path.join(ROOT, "spice", "dcc.sp")).read()
    ports = re.search(r"^\.subckt dcc (.*)$", dcc, re.M).group(1).split()
    assert ports == ["in", "out", "t0", "t1", "t2", "t3", "t4", "vbn", "vbp", "vdd", "vss"]


def test_flip_bracket_both_directions():
    down = [(0.5e-9, 0.036, 1), (8.5e-9, 0.012, 1), (16.5e-9, -0.004, 0), (24.5e-9, -0.015, 0)]
    assert cp.flip_bracket(down, sweep_down=True) == (0.012, -0.004)
    up = [(0.5e-9, -0.036, 0), (8.5e-9, -0.010, 0), (16.5e-9, 0.006, 1), (24.5e-9, 0.02, 1)]
    assert cp.flip_bracket(up, sweep_down=False) == (-0.010, 0.006)


def test_flip_bracket_finds_an_inverted_detector():
    # sweeping down, an inverted detector says 0 first and flips to 1 once
    inv = [(0.5e-9, 0.036, 0), (8.5e-9, 0.012, 0), (16.5e-9, -0.004, 1), (24.5e-9, -0.015, 1)]
    assert cp.flip_bracket(inv, True, allow_inverted=True) == (0.012, -0.004, -1)
    ok = [(0.5e-9, 0.036, 1), (8.5e-9, 0.012, 1), (16.5e-9, -0.004, 0), (24.5e-9, -0.015, 0)]
    assert cp.flip_bracket(ok, True, allow_inverted=True) == (0.012, -0.004, 1)
    up_inv = [(0.5e-9, -0.036, 1), (8.5e-9, -0.010, 1), (16.5e-9, 0.006, 0), (24.5e-9, 0.02, 0)]
    assert cp.flip_bracket(up_inv, False, allow_inverted=True) == (-0.010, 0.006, -1)
    with pytest.raises(cp.MeasureError):      # no flip: still outside the window
        cp.flip_bracket([(0, 0.03, 0), (1, 0.0, 0), (2, -0.01, 0)], True, allow_inverted=True)
    with pytest.raises(cp.MeasureError):      # without the option an inverted sweep fails
        cp.flip_bracket(inv, True)


def test_flip_bracket_rejects_bad_sweeps():
    with pytest.raises(cp.MeasureError):
        cp.flip_bracket([(0, 0.03, 1), (1, 0.0, 0)], True)                   # too few
    with pytest.raises(cp.MeasureError):
        cp.flip_bracket([(0, 0.03, 0), (1, 0.0, 0), (2, -0.01, 0)], True)    # threshold above
    with pytest.raises(cp.MeasureError):
        cp.flip_bracket([(0, 0.03, 1), (1, 0.0, 1), (2, -0.01, 1)], True)    # never flips
    with pytest.raises(cp.MeasureError):
        cp.flip_bracket([(0, 0.03, 1), (1, 0.0, 0), (2, -0.01, 1)], True)    # flips back
    with pytest.raises(cp.MeasureError):
        cp.flip_bracket([(0, 0.03, 1), (1, 0.0, 1), (2, 0.01, 0)], True)     # vd moved up
    with pytest.raises(cp.MeasureError):
        cp.flip_bracket([(0, -0.03, 1), (1, 0.0, 0), (2, 0.01, 0)], False)   # wrong first


# ---- rising-edge spread over the codes (rise_phase, rise_spread_ps)
def test_rise_phase_known_edge():
    # rising 50 % crossings at 0.3 ns + n x 1 ns; a falling edge moved does not count
    t, v = clock(40.0, t_first=0.3e-9)
    r = cp.rise_phase(t, v, VDD, 1e-9, 13.5e-9)
    assert abs(r - 0.3e-9) < 0.2e-12
    t2, v2 = clock(60.0, t_first=0.3e-9)
    assert abs(cp.rise_phase(t2, v2, VDD, 1e-9, 13.5e-9) - r) < 0.2e-12
    # the complement's rising edges are the falling ones: 0.3 + 0.4 ns
    assert abs(cp.rise_phase(t, VDD - v, VDD, 1e-9, 13.5e-9) - 0.7e-9) < 0.2e-12


def test_rise_spread_known_shift_both_orders():
    ta, va = clock(50.0, t_first=0.300e-9)
    tb, vb = clock(50.0, t_first=0.303e-9)
    ra = cp.rise_phase(ta, va, VDD, 1e-9, 13.5e-9)
    rb = cp.rise_phase(tb, vb, VDD, 1e-9, 13.5e-9)
    s1 = cp.rise_spread_ps({0: [ra, ra], 31: [ra, rb]})
    s2 = cp.rise_spread_ps({0: [rb, ra], 31: [ra, ra]})
    assert abs(s1 - 3.0) < 0.2 and abs(s2 - 3.0) < 0.2    # not 1.5 nor 6, worst phase
    # an edge near the period boundary: 0.999 ns and 0.002 ns are 3 ps apart
    assert abs(cp.rise_spread_ps({0: [0.999e-9], 8: [0.002e-9]}) - 3.0) < 1e-6


def test_rise_phase_and_spread_bad_input():
    t, v = clock(50.0)
    with pytest.raises(cp.MeasureError):
        cp.rise_phase(t, v, VDD, 1.1e-9, 1.2e-9)           # no crossing in the window
    v2 = v.copy()
    v2[(t > 5.2e-9) & (t < 6.5e-9)] = 0.0                   # a missing edge
    with pytest.raises(cp.MeasureError):
        cp.rise_phase(t, v2, VDD, 1e-9, 13.5e-9)
    with pytest.raises(cp.MeasureError):
        cp.rise_phase(t, np.full_like(t, np.nan), VDD, 1e-9, 13.5e-9)
    with pytest.raises(ValueError):
        cp.rise_spread_ps({16: [0.3e-9]})
    with pytest.raises(ValueError):
        cp.rise_spread_ps({0: [0.3e-9, 0.5e-9], 31: [0.3e-9]})


# ---- the detector run end to end, on a synthetic wave in place of ngspice's --------
def _square(t, period, t_rise, duty_pct, edge=50e-12):
    """A clock of known duty at its 50 % crossings, rising at t_rise + k period,
    linear edges of `edge` (0-100 %), between 0 and VDD."""
    ph = (t - t_rise) % period
    hi = duty_pct / 100 * period
    up = np.clip((ph + edge / 2) / edge, 0, 1)
    dn = np.clip((hi + edge / 2 - ph) / edge, 0, 1)
    v = np.minimum(up, dn)
    v = np.where(ph > period - edge / 2, np.clip((ph - period + edge / 2) / edge, 0, 1), v)
    return VDD * v


class FakeRunner:
    """Stands in for _Runner in detector(): each settling's four phases carry
    duty dm, vp - vn follows vd_of(t, vd0) from the start vd0 the detector asks
    for (vinf + (vd0 - vinf) exp(-t / tau) by default), and up is the
    comparator's decision at each rising word-clock edge (the mean vp - vn over
    the 1 ns before it > vc, or < vc when polarity is -1), held until the next
    edge. drop names a vector that stays flat; starts records the starts asked for."""

    def __init__(self, vinf, tau=29e-9, vc=0.002, dm=49.0, polarity=1, vd_of=None, drop=None):
        self.vinf, self.tau, self.vc, self.dm, self.polarity = vinf, tau, vc, dm, polarity
        self.vd_of = vd_of or (lambda t, vd0, k: vinf + (vd0 - vinf) * np.exp(-t / tau))
        self.drop = drop
        self.starts = []

    def settle(self, code, tstop, target, name):
        vd0 = target[0] - target[1]
        k = len(self.starts)
        self.starts.append(vd0)
        t = np.arange(0, tstop, 5e-12)
        w = {"time": t}
        for j, ph in enumerate(cp.PHASES):
            w[f"v({ph})"] = _square(t, cp.T1G, cp.T1G_0 + j * cp.T1G / 4, self.dm)
        w["v(clkw)"] = _square(t, cp.TW, cp.TW_0, 50.0)
        vd = self.vd_of(t, vd0, k)
        w["v(xdd.vp)"] = 0.9 + vd / 2
        w["v(xdd.vn)"] = 0.9 - vd / 2
        up = np.zeros_like(t)
        for te in np.arange(cp.TW_0, tstop, cp.TW):
            d = float(np.mean(vd[(t > te - cp.T1G) & (t <= te)])) - self.vc
            up[t >= te + 0.3e-9] = VDD if d * self.polarity > 0 else 0.0
        w["v(dd_up)"] = up
        w["i(vck)"] = np.full_like(t, -1e-3)
        if self.drop:
            w[self.drop] = np.zeros_like(t)               # a vector that stays flat
        return w, np.array([0.9 + vd[0] / 2, 0.9 - vd[0] / 2])


RC_DET = {"r_ohm": 44.1e3, "c_f": 22.2e-9 / 44.1e3, "rc_s": 22.2e-9}
# the detector's duty falls 0.5 % a code through 50 % at code 16
SHIFT = [-8.0 + 0.5 * c for c in range(32)]


def _detector(runner, tmp_path):
    return cp.detector(runner, VDD, 50.0, SHIFT, RC_DET, str(tmp_path))


def test_detector_run_recovers_offset_and_tau_from_both_sides(tmp_path):
    # Dm = 49 %: settled vp - vn = (2 x 0.49 - 1) x 1.8 V + Vf, with Vf = -5 mV
    # of the filters; the comparator flips at Vc = +2 mV: offset (Vc - Vf) / 3.6 V
    vf, vc, tau = -5e-3, 2e-3, 29e-9
    vinf = (2 * 0.49 - 1) * VDD + vf
    fake = FakeRunner(vinf, tau, vc)
    r = _detector(fake, tmp_path)
    true = 100 * (vc - vf) / (2 * VDD)                   # 0.194 %
    lo, hi = r["det_offset_bounds_pct"]
    assert lo <= true <= hi and hi - lo < 0.3
    assert abs(r["det_offset_pct"] - true) < 0.15
    assert abs(r["det_tau_ns"] - 29.0) < 0.3             # not 14.5 nor 58
    assert abs(r["det_filter_offset_mv"] + 5.0) < 0.3
    assert r["det_polarity"] == 1 and abs(r["det_dm_run_pct"] - 49.0) < 0.05
    # the first settling starts 36 mV above, the second at its mirror image about
    # the final value, so the steps are equal and opposite
    assert abs(fake.starts[0] - 0.036) < 1e-9
    assert abs(fake.starts[1] - (2 * vinf - 0.036)) < 1e-3
    sa, sb = r["det_fit_step_mv"]
    assert sa > 0 > sb and abs(sa + sb) < 0.02 * sa
    assert r["det_fit_last_mv"][0] > 0 > r["det_fit_last_mv"][1]
    assert os.path.exists(os.path.join(tmp_path, "detector.txt"))
    # the same with the comparator's inputs swapped: the polarity says so
    r = _detector(FakeRunner(vinf, tau, vc, polarity=-1), tmp_path)
    assert r["det_polarity"] == -1
    # no code brings Dm below 50 %: the run sweeps up at Dm = 51 %, the first
    # settling from 36 mV below
    vinf_up = (2 * 0.51 - 1) * VDD + vf
    fake = FakeRunner(vinf_up, tau, vc, dm=51.0)
    r = cp.detector(fake, VDD, 50.0, [0.5 * c for c in range(32)], RC_DET, str(tmp_path))
    assert r["det_code_run"] == 2 and abs(fake.starts[0] + 0.036) < 1e-9
    lo, hi = r["det_offset_bounds_pct"]
    assert lo <= true <= hi and abs(r["det_tau_ns"] - 29.0) < 0.3


def test_detector_run_refuses_a_one_sided_pair(tmp_path):
    # the second settling comes from the first's side whatever start it is given
    # (a forcing that does not act, or acts with the wrong sign)
    vinf = (2 * 0.49 - 1) * VDD - 5e-3
    one_side = FakeRunner(vinf, vd_of=lambda t, vd0, k: vinf + (0.036 - vinf) * (1 - 0.4 * k)
                          * np.exp(-t / 29e-9))
    with pytest.raises(cp.MeasureError, match="bracket"):
        _detector(one_side, tmp_path)


def test_detector_run_refuses_a_second_settling_that_decides_otherwise(tmp_path):
    # the comparator says up in the second settling, below its threshold: noisy
    vinf = (2 * 0.49 - 1) * VDD - 5e-3
    fake = FakeRunner(vinf)
    real = fake.settle

    def settle(*args):
        w, v = real(*args)
        if len(fake.starts) == 2:
            w["v(dd_up)"] = np.where((w["time"] > 20e-9) & (w["time"] < 30e-9), VDD, 0.0)
        return w, v
    fake.settle = settle
    with pytest.raises(cp.MeasureError, match="second settling"):
        _detector(fake, tmp_path)


def test_detector_run_fails_on_a_bad_settling(tmp_path):
    vinf = -0.041
    # the ss failure: a nearly straight line (a 134 ns settling over the run)
    with pytest.raises(cp.MeasureError):
        _detector(FakeRunner(-0.09, tau=134e-9), tmp_path)
    # a straight line: vp - vn drifts down from either start
    with pytest.raises(cp.MeasureError):
        _detector(FakeRunner(vinf, vd_of=lambda t, vd0, k: vd0 - 0.5e6 * t), tmp_path)
    # a settling twice as fast as the filters allow
    with pytest.raises(cp.MeasureError, match="outside"):
        _detector(FakeRunner(vinf, tau=11e-9), tmp_path)
    # vp - vn garbled by a large 125 MHz disturbance that the period means do
    # not average out (a half-period square wave of 6 mV)
    garbled = FakeRunner(vinf, vd_of=lambda t, vd0, k: vinf + (vd0 - vinf) * np.exp(-t / 29e-9)
                         + 0.006 * (((t - cp.TW_0 - cp.TW / 2) // cp.TW) % 2))
    with pytest.raises(cp.MeasureError, match="residual"):
        _detector(garbled, tmp_path)


def test_detector_run_fails_on_a_missing_signal(tmp_path):
    for vec in ("v(clkw)", "v(k0)", "v(dd_up)", "v(xdd.vp)"):
        with pytest.raises(cp.MeasureError):
            _detector(FakeRunner(-0.041, drop=vec), tmp_path)


# ---- the one-process runs: deck without control, trim by alter, forced filters -------
def test_deck_forcing_sources_are_zero_and_after_every_device():
    text = cp.deck("h.spice", "c.spice", VDD, 45.0, 16, 20e-9)
    lines = text.splitlines()
    force = [k for k, l in enumerate(lines)
             if re.match(r"^If[pn] xdd\.v[pn] 0 dc 0 pwl\(0 0 1 0\)$", l)]
    assert len(force) == 2
    devices = [k for k, l in enumerate(lines) if re.match(r"^[XxCcRrVvIi]", l) and k not in force]
    assert max(devices) < min(force)
    bare = cp.deck("h.spice", "c.spice", VDD, 45.0, 16, 0, control=False)
    assert ".control" not in bare and "tran " not in bare and bare.rstrip().endswith(".end")
    assert bare.splitlines()[:-1] == lines[:len(bare.splitlines()) - 1]
    with pytest.raises(ValueError):
        cp.deck("h.spice", "c.spice", VDD, 45.0, 16, 0)             # a run needs a length


def test_runner_trim_sets_the_values_the_code_line_gives():
    run = cp._Runner.__new__(cp._Runner)
    run.vdd = 1.71
    for code in (0, 22, 31):
        got = [float(l.split("= ")[1]) for l in run._trim(code)]
        # the deck's source expression, vsup*(floor(code/2^k) - 2*floor(code/2^(k+1)))
        want = [1.71 * ((code // 2 ** k) - 2 * (code // 2 ** (k + 1))) for k in range(5)]
        assert got == want
        assert [l.split()[1] for l in run._trim(code)] == [f"vt{k}" for k in range(5)]
    with pytest.raises(ValueError):
        run._trim(32)


def _forcing_runner(respond):
    run = cp._Runner.__new__(cp._Runner)
    run.r_ohm, run.workdir = 44.1e3, "unused"
    run._op_filters = lambda i: respond(np.asarray(i, float))
    return run


def test_force_filters_reaches_the_start_values():
    # nodes at 1.8 V with no current, falling 46 kohm an ampere (filter and driver),
    # a little coupled and a little nonlinear
    def node(i):
        return 1.8 - 46e3 * i - 2e3 * i[::-1] - 5e7 * i ** 2
    run = _forcing_runner(node)
    for target in ((0.918, 0.882), (0.8525, 0.9475)):
        i, v = run.force_filters(target)
        assert np.max(np.abs(v - np.array(target))) <= cp.DET_FORCE_TOL_V
        assert np.max(np.abs(node(i) - np.array(target))) <= cp.DET_FORCE_TOL_V


def test_force_filters_refuses_nodes_that_do_not_follow():
    with pytest.raises(cp.MeasureError, match="do not fall"):
        _forcing_runner(lambda i: 1.8 + 0 * i).force_filters((0.9, 0.9))      # not connected
    with pytest.raises(cp.MeasureError, match="do not fall"):
        _forcing_runner(lambda i: 1.8 + 40e3 * i).force_filters((0.9, 0.9))   # wrong sign
    # a node that moves, but only every other time (garbled): no convergence
    calls = []

    def erratic(i):
        calls.append(1)
        return 1.8 - 44e3 * i + (0.05 if len(calls) % 2 else -0.05)
    with pytest.raises(cp.MeasureError):
        _forcing_runner(erratic).force_filters((0.9, 0.9))


RC_DECK = """* rc
V1 a 0 1
R1 a b 1k
C1 b 0 1n
Ip b 0 dc 0 pwl(0 0 1 0)
.end
"""


def test_session_runs_commands_in_one_process_and_fails_loudly(tmp_path):
    s = cp._Session(RC_DECK, str(tmp_path / "ok"))
    out = s.send(["op", "print v(b)"])
    assert re.search(r"^v\(b\) = 1\.0+e\+00$", out, re.M)
    # a current drawn at the operating point moves the node by I R
    out = s.send(["alter ip dc = 2e-4", "op", "print v(b)"])
    assert abs(float(re.search(r"^v\(b\) = (\S+)$", out, re.M).group(1)) - 0.8) < 1e-6
    cpu = s.close()
    assert cpu >= 0 and os.path.exists(tmp_path / "ok" / "run.log")
    # an error line fails the session, and the log is kept
    s = cp._Session(RC_DECK, str(tmp_path / "bad"))
    with pytest.raises(cp.SpiceError, match="no such"):
        s.send(["alter nosuch dc = 1"])
    assert "nosuch" in open(tmp_path / "bad" / "run.log").read()
    # a deck ngspice cannot read fails at the load
    with pytest.raises(cp.SpiceError):
        cp._Session("* bad\nX1 a b nosuchcell\n.end\n", str(tmp_path / "load"))
    # a run longer than the session's time-out fails
    s = cp._Session(RC_DECK, str(tmp_path / "slow"), timeout_s=1.0)
    with pytest.raises(cp.SpiceError, match="timed out"):
        s.send(["tran 1p 1m 0 1p"])


def test_session_lets_a_singular_matrix_through_only_in_a_completed_operating_point(tmp_path):
    # ngspice's output replaced by known text: a singular matrix in an operating
    # point that gmin stepping then completed passes; one with no stepping
    # completed, or one in the transient after its first time point, fails
    sing = "Warning: singular matrix:  check node m.xdd.xpap#drain"
    done = "Note: Dynamic gmin stepping completed"
    cases = (("\n".join([sing, done]), True),
             (sing, False),
             ("\n".join([sing, done, cp.TRAN_START, sing]), False))
    for k, (text, ok) in enumerate(cases):
        s = cp._Session(RC_DECK, str(tmp_path / f"s{k}"))
        real = s._read_until
        s._read_until = lambda mark, real=real, text=text: (real(mark), text + "\n")[1]
        if ok:
            s.send(["echo canned"], allow_in_op=cp.FORCED_OP_SINGULAR)
            s.close()
        else:
            with pytest.raises(cp.SpiceError, match="singular"):
                s.send(["echo canned"], allow_in_op=cp.FORCED_OP_SINGULAR)



def test_batch_run_lets_a_singular_matrix_through_only_before_a_completed_stepping():
    # stderr of a batch run, known text: a singular matrix met inside dynamic gmin
    # stepping, after which true gmin stepping completed, passes; so does one in
    # the direct solve before a stepping that completed; one after the last
    # completed stepping (the transient), one whose last stepping failed, one with
    # no stepping at all, fail; no singular matrix passes
    sing = "Warning: singular matrix:  check node m.xdd.xpap.msky130_fd_pr__nfet_01v8#drain"
    dyn, dyn_f = "Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed"
    dyn_ok = "Note: Dynamic gmin stepping completed"
    true, true_ok = "Note: Starting true gmin stepping", "Note: True gmin stepping completed"
    good = ([dyn, sing, "", dyn_f, true, true_ok], [sing, dyn, dyn_ok], [dyn, dyn_ok], [])
    bad = ([dyn, dyn_ok, sing], [dyn, sing, dyn_f], [sing], [dyn, sing, dyn_f, true, true_ok, sing],
           [dyn, sing])
    for lines in good:
        cp.singular_in_stepping("\n".join(lines) + "\n", "canned")
    for lines in bad:
        with pytest.raises(cp.SpiceError, match="singular"):
            cp.singular_in_stepping("\n".join(lines) + "\n", "canned")


def test_the_check_run_applies_the_stepping_rule_to_its_stderr(monkeypatch, tmp_path):
    # the check's batch run: the runner's log stands in, its stderr holding a
    # singular matrix in a stepping that failed, with no completed one: the run fails
    class FakeLog(str):
        stderr = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x\n"
                  "Warning: Dynamic gmin stepping failed\n")
    seen = {}

    def fake_run(text, workdir, allow=(), **kw):
        seen["allow"] = allow
        return FakeLog("Note: True gmin stepping completed\n")
    monkeypatch.setattr(cp, "run", fake_run)
    with pytest.raises(cp.SpiceError, match="singular"):
        cp._simulate("h.spice", "n.spice", 1.8, 45.0, 20, 1e-9, str(tmp_path))
    assert any(a in cp.FORCED_OP_SINGULAR for a in seen["allow"])


def test_code_runs_let_a_singular_matrix_through_in_their_operating_point(monkeypatch):
    # a characterisation's code run asks the session to let FORCED_OP_SINGULAR
    # through in the operating point, as the detector run's settlings do
    sent = {}

    class FakeSession:
        def send(self, commands, allow=(), allow_in_op=()):
            sent.setdefault("allow_in_op", []).append(allow_in_op)
            return ""
    r = cp._Runner.__new__(cp._Runner)
    r.session, r.workdir, r.tmax = FakeSession(), "w", 10e-12
    monkeypatch.setattr(r, "_trim", lambda code: [], raising=False)
    monkeypatch.setattr(r, "_force", lambda cur: [], raising=False)
    monkeypatch.setattr(cp, "_read_wave", lambda path, where: {"time": []})
    r.code(5, 1e-9, "wave_c5.txt")
    assert sent["allow_in_op"][-1] == cp.FORCED_OP_SINGULAR


# ---- the drawn pulse lines on the pulses, and the check's slot figures ----------
EXTRACTION = """* cells
.subckt pulsegen a b
C1 p0 vss 1f
.ends pulsegen
.subckt txout m0 p0 p1 p2 p3 vdd vss
Cw1 p0 vss 30f
Cw2 vss p0 8.5f
Cw3 p0 vdd 4.5f
Cw4 p0 p1 0.5f
Cw5 m0 p0 2f
Cw6 p1 vss 31f
Cw7 p2 vss 32f
Cw8 p3 vss 33f
Cw9 p3 p1 0.25f
X0 vss p0 n1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends txout
"""


def test_pulse_line_caps_sums_each_lines_capacitance_by_its_other_net(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(EXTRACTION)
    c = cp.pulse_line_caps(str(f))
    assert c["p0"]["vss"] == pytest.approx(38.5e-15)          # both orders of terminals
    assert c["p0"]["vdd"] == pytest.approx(4.5e-15)
    assert c["p0"]["p1"] == pytest.approx(0.5e-15) and c["p1"]["p0"] == pytest.approx(0.5e-15)
    assert c["p0"]["other"] == pytest.approx(2e-15)
    assert c["p3"]["p1"] == pytest.approx(0.25e-15)
    assert c["p1"]["vss"] == pytest.approx(31e-15)            # not the pulsegen's C1
    text = cp.pulse_line_text(c)
    assert "cx_p0_g p0 0 4.05000e-14" in text                 # vss and other to ground
    assert "cx_p0_d p0 vdd 4.50000e-15" in text
    assert "cx_p0_p1 p0 p1 5.00000e-16" in text and "cx_p1_p3 p1 p3 2.50000e-16" in text
    assert text.count("cx_p0_p1") == 1                        # a coupling once


def test_pulse_line_caps_of_the_schematic_is_none_and_says_so(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(".subckt txout p0 p1 p2 p3 vdd vss\nX0 vss p0 n1 vss nfet w=4 l=0.15\n.ends\n")
    assert cp.pulse_line_caps(str(f)) is None
    assert cp.pulse_line_caps(str(tmp_path / "missing.spice")) is None
    assert "not loaded" in cp.pulse_line_text(None)


def test_pulse_line_caps_refuses_a_garbled_or_partial_extraction(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(EXTRACTION.replace("Cw7 p2 vss 32f", "Cw7 p2 vss 3x2f"))
    with pytest.raises(ValueError):
        cp.pulse_line_caps(str(f))
    f.write_text(EXTRACTION.replace("Cw7 p2 vss 32f\n", ""))
    with pytest.raises(ValueError, match="every pulse line"):
        cp.pulse_line_caps(str(f))


def test_the_deck_loads_the_pulses_with_the_extracted_lines(tmp_path):
    f = tmp_path / "cells.spice"
    f.write_text(EXTRACTION)
    text = cp.deck("h.spice", str(f), 1.8, 45.0, 16, 1e-9)
    assert "cx_p2_g p2 0 3.20000e-14" in text
    assert "cx_p0_g" in text and "cx_p3_g" in text


def _pulse_wave(widths, overlaps, t0=2e-9, step=1e-12, end=20e-9, vdd=1.8, edge=30e-12):
    t = np.arange(0, end, step)
    h = np.cumsum(widths) * 1e-12
    w = {"time": t}
    for k in range(4):
        v = np.zeros_like(t)
        for n in range(-1, int(end / 1e-9) + 2):
            def hand(j):
                m, jj = divmod(j, 4)
                return t0 + (n + m) * 1e-9 + h[jj]
            tr = hand(k - 1) - overlaps[(k - 1) % 4] * 0.5e-12
            tf = hand(k) + overlaps[k] * 0.5e-12
            up = np.clip((t - (tr - edge / 2)) / edge, 0, 1)
            dn = np.clip(((tf + edge / 2) - t) / edge, 0, 1)
            v = np.maximum(v, vdd * np.minimum(up, dn))
        w[f"v(p{k})"] = v
    return w


def test_pulse_figures_known_widths_and_overlaps():
    w = _pulse_wave([255.0, 246.0, 254.0, 245.0], [44, 20, 33, 28])
    f = cp.pulse_figures(w, 1.8, 3e-9, 18e-9)
    assert f["slot_widths_ps"] == pytest.approx([255.0, 246.0, 254.0, 245.0], abs=0.1)
    assert f["slot_skew_ps"] == pytest.approx(10.0, abs=0.1)
    assert f["overlaps_ps"] == pytest.approx([44.0, 20.0, 33.0, 28.0], abs=0.1)


def test_pulse_figures_fail_on_a_missing_or_swapped_pulse():
    w = _pulse_wave([250.0] * 4, [20] * 4)
    gone = dict(w)
    del gone["v(p2)"]
    with pytest.raises(cp.MeasureError, match="p2"):
        cp.pulse_figures(gone, 1.8, 3e-9, 18e-9)
    swapped = dict(w)
    swapped["v(p1)"], swapped["v(p2)"] = w["v(p2)"], w["v(p1)"]
    with pytest.raises(cp.MeasureError):
        cp.pulse_figures(swapped, 1.8, 3e-9, 18e-9)


# ---- the worst phase, near 50 % on both sides, and ties ---------------------------
def test_worst_of_close_phases_on_both_sides_in_both_orders():
    # 0.1 % apart in distance from 50 %: a centre off by 0.1 % or more, or a pick
    # of the highest or the lowest, reads the other one
    for duties, want in (([49.2, 50.7], 49.2), ([49.3, 50.8], 50.8),
                         ([50.05, 49.2, 50.7, 49.9], 49.2), ([49.3, 50.1, 49.95, 50.8], 50.8)):
        assert cp.worst(duties) == want
        assert cp.worst(duties[::-1]) == want
    # equal distances: the first of them, as the docstring says
    assert cp.worst([48.0, 52.0]) == 48.0 and cp.worst([52.0, 48.0]) == 52.0


# ---- check(): the four corrected duties of one wave, the drift guard, the worst -----
def check_wave(duty_pct, step_pct=(0.0, 0.0, 0.0, 0.0), step_from=8e-9, vdd=VDD,
               i_ck=-2e-3, dt=1e-12):
    """A wave of the check run (time, the four corrected phases, i(vck)): phase q
    rises at 0.13 ns + q x 250 ps + n ns and is high duty_pct[q] % of its period,
    plus step_pct[q] for the periods that start at step_from or later; 20 ps
    linear edges, crossings at their centres."""
    tstop = cp._tstop_codes()
    t = np.arange(0, tstop + dt / 2, dt)
    w = {"time": t, "i(vck)": np.full_like(t, i_ck)}
    e = 20e-12
    for q, ph in enumerate(cp.PHASES):
        xs, ys = [0.0], [0.0]
        for n in range(-1, int(tstop / cp.T1G) + 2):
            r = 0.13e-9 + q * 0.25e-9 + n * cp.T1G
            d = duty_pct[q] + (step_pct[q] if r >= step_from else 0.0)
            f = r + d / 100 * cp.T1G
            if r - e / 2 <= 0:
                continue
            xs += [r - e / 2, r + e / 2, f - e / 2, f + e / 2]
            ys += [0.0, vdd, vdd, 0.0]
        w[f"v({ph})"] = np.interp(t, xs, ys)
    return w


def stub_simulate(monkeypatch, wave):
    seen = {}

    def simulate(header, netlist, vdd, duty_in_pct, code, tstop, workdir, ic=None, probes=None):
        seen.update(code=code, tstop=tstop, duty=duty_in_pct)
        return wave
    monkeypatch.setattr(cp, "_simulate", simulate)
    return seen


@pytest.mark.parametrize("duties, want", [([49.4, 50.7, 49.1, 50.3], 49.1),
                                          ([50.9, 49.3, 50.2, 49.6], 50.9)])
def test_check_reads_the_four_duties_and_the_worst(monkeypatch, tmp_path, duties, want):
    seen = stub_simulate(monkeypatch, check_wave(duties))
    res = cp.check("h", "c", VDD, 45.0, 21, str(tmp_path))
    assert seen == {"code": 21, "tstop": cp._tstop_codes(), "duty": 45.0}
    assert res["duty_pct"] == pytest.approx(duties, abs=1e-6)
    assert res["worst_pct"] == pytest.approx(want, abs=1e-6) and res["code"] == 21
    assert res["drift_pct"] < 1e-6
    assert res["power_mw"] == pytest.approx(2e-3 * VDD * 1e3, rel=1e-6)   # 2 mA from vck


@pytest.mark.parametrize("step, refused", [(0.2, False), (0.4, True), (1.0, True),
                                           (-0.4, True)])
def test_check_refuses_a_phase_whose_duty_drifts_between_the_halves(monkeypatch, tmp_path,
                                                                     step, refused):
    # phase k90 steps by `step` % from the period at 8.38 ns on: over the check's
    # 10 periods (3 to 14.5 ns) the window's first half (the five periods from 3.38
    # to 8.38 ns) reads none of it, the second half (the six from 8.38 to 14.38 ns)
    # all of it: a drift of the whole step
    stub_simulate(monkeypatch, check_wave([49.6, 50.4, 49.8, 50.2], (0.0, step, 0.0, 0.0)))
    assert cp.MAX_DRIFT_PCT == 0.25
    if refused:
        with pytest.raises(cp.MeasureError, match="still moving"):
            cp.check("h", "c", VDD, 45.0, 16, str(tmp_path))
    else:
        res = cp.check("h", "c", VDD, 45.0, 16, str(tmp_path))
        assert res["drift_pct"] == pytest.approx(abs(step), abs=1e-6)
        assert res["worst_pct"] == pytest.approx(res["duty_pct"][1], abs=1e-9)


def test_check_guard_at_its_limit_in_both_directions(monkeypatch, tmp_path):
    # the guard on the figure itself: a drift just under the limit passes, just
    # over it fails (a factor of two either way moves one of them)
    def run_code(drift):
        return lambda *a: {"duty_pct": [50.3, 49.2, 50.1, 49.9], "drift_pct": drift,
                           "power_mw": 1.0, "rise_s": [0.0] * 4}
    monkeypatch.setattr(cp, "_run_code", run_code(0.24))
    res = cp.check("h", "c", VDD, 45.0, 16, str(tmp_path))
    assert res["worst_pct"] == 49.2 and res["drift_pct"] == 0.24
    for drift in (0.26, 0.4):
        monkeypatch.setattr(cp, "_run_code", run_code(drift))
        with pytest.raises(cp.MeasureError, match="still moving"):
            cp.check("h", "c", VDD, 45.0, 16, str(tmp_path))


def test_check_fails_on_a_phase_missing_from_its_wave(monkeypatch, tmp_path):
    w = check_wave([50.0] * 4)
    w["v(k180)"] = np.zeros_like(w["time"])                  # k180 never rises
    stub_simulate(monkeypatch, w)
    with pytest.raises(cp.MeasureError):
        cp.check("h", "c", VDD, 45.0, 16, str(tmp_path))


# ---- the detector run through _Runner, its waves read from the files it writes -----
class FileSession:
    """Stands in for _Session under a real _Runner: it answers the operating
    points the forcing asks for (each filter node at FREE_V less R x the current
    drawn from it) and writes each transient's wave to the file its wrdata
    names, in wrdata's format (a header of vector names, time first), the
    vectors of that wrdata line less `drop`; the waves are FakeRunner's for the
    start the forcing left."""
    FREE_V = 1.3

    def __init__(self, workdir, source, r_ohm, drop=()):
        self.workdir, self.source, self.r, self.drop = workdir, source, r_ohm, drop
        self.i = {n.lower(): 0.0 for n in cp.FORCED_NODES}
        self.tstop = None

    def nodes(self):
        return [self.FREE_V - self.r * self.i[n.lower()] for n in cp.FORCED_NODES]

    def send(self, commands, allow=(), allow_in_op=()):
        out = []
        for c in commands:
            m = re.match(r"alter (if[pn]) dc = (\S+)$", c)
            if m:
                self.i[m.group(1)] = float(m.group(2))
            elif c.startswith("print v("):
                out += [f"v({node}) = {v:.9e}"
                        for node, v in zip(cp.FORCED_NODES.values(), self.nodes())]
            elif c.startswith("tran "):
                self.tstop = float(c.split()[2])
            elif c.startswith("wrdata "):
                name, *vecs = c.split()[1:]
                w, _ = self.source.settle(0, self.tstop, tuple(self.nodes()), name)
                cols = ["time"] + [v for v in vecs if v not in self.drop]
                with open(os.path.join(self.workdir, name), "w") as f:
                    f.write(" " + " ".join(cols) + "\n")
                    np.savetxt(f, np.column_stack([w[c] for c in cols]), fmt="%.9e")
        return "\n".join(out) + "\n"


def file_runner(tmp_path, source, drop=()):
    run = cp._Runner.__new__(cp._Runner)
    run.vdd, run.r_ohm, run.tmax, run.workdir = VDD, 44.1e3, cp.TSTEP_MAX, str(tmp_path)
    run.session = FileSession(str(tmp_path), source, run.r_ohm, drop)
    return run


def test_detector_run_reads_its_waves_from_the_files(tmp_path):
    # the same known answers as FakeRunner's own test, through the files
    vf, vc = -5e-3, 2e-3
    vinf = (2 * 0.49 - 1) * VDD + vf
    r = _detector(file_runner(tmp_path, FakeRunner(vinf, 29e-9, vc)), tmp_path)
    lo, hi = r["det_offset_bounds_pct"]
    assert lo <= 100 * (vc - vf) / (2 * VDD) <= hi
    assert abs(r["det_tau_ns"] - 29.0) < 0.3 and abs(r["det_filter_offset_mv"] + 5.0) < 0.3
    assert os.path.exists(tmp_path / "wave_det_a.txt") and os.path.exists(tmp_path / "wave_det_b.txt")


@pytest.mark.parametrize("vec", ["v(dd_up)", "v(clkw)", "v(k0)", "v(xdd.vn)", "i(vck)"])
def test_detector_run_fails_on_a_vector_absent_from_its_wave_file(tmp_path, vec):
    vinf = (2 * 0.49 - 1) * VDD - 5e-3
    with pytest.raises(cp.SpiceError, match=re.escape(repr(vec)) + " missing"):
        _detector(file_runner(tmp_path, FakeRunner(vinf), drop=(vec,)), tmp_path)


def test_code_run_fails_on_a_vector_absent_from_its_wave_file(tmp_path):
    run = file_runner(tmp_path, FakeRunner(-0.041), drop=("v(k270)",))
    with pytest.raises(cp.SpiceError, match="missing"):
        run.code(16, cp._tstop_codes(cp.CHAR_PERIODS), "wave_code16.txt")


def test_session_fails_at_once_when_ngspice_asks_a_question(tmp_path):
    # a numparam error in the netlist makes ngspice ask "Run Spice anyway? y/n ?" on
    # its console and wait for an answer on stdin: the session fails at once, well
    # before its time-out, and names the question and the error before it
    bad = """* numparam
.subckt two a b
.param w = {nosuchparam * 2}
R1 a b {w}
.ends two
X1 a 0 two
V1 a 0 1
.end
"""
    t0 = time.monotonic()
    with pytest.raises(cp.SpiceError, match=r"asks .*y/n") as e:
        s = cp._Session(bad, str(tmp_path / "ask"), timeout_s=120)
        s.send(["op"])
    assert time.monotonic() - t0 < 60
    assert "nosuchparam" in str(e.value) or "Undefined" in str(e.value)
