"""Unit tests of the model's own measurements and files (benches/model.py): the
peak-distortion eye, the level fit, the 20-80 % edge, each mux's edge fit and its
grid-edge failure, the pad's admittance fit, the response's tail, the transient
fits of the cells and their droop, the params and response readers, and the
closed channel's generator. No ngspice and no Verilator here."""
import math
import os

import numpy as np
import pytest

import model


# ---- peak distortion: known answers, worst case picked, bad input fails
def test_pd_eye_known_answer():
    # main 1.0, pre 0.1, post 0.2: eye = 2 x 1.0 - 6 x 0.3 = 0.2
    assert model.peak_distortion_eye([0.1, 1.0, 0.2], 1) == pytest.approx(0.2)


def test_pd_eye_sign_of_isi_does_not_matter():
    a = model.peak_distortion_eye([0.0, 1.0, 0.2], 1)
    b = model.peak_distortion_eye([0.0, 1.0, -0.2], 1)
    assert a == pytest.approx(b) == pytest.approx(0.8)


def test_pd_eye_main_index_matters():
    # the same cursors with the wrong main index give another (closed) eye
    assert model.peak_distortion_eye([0.3, 1.0], 1) == pytest.approx(0.2)
    assert model.peak_distortion_eye([0.3, 1.0], 0) == pytest.approx(0.6 - 6.0)


def test_pd_eye_no_isi_is_twice_main():
    assert model.peak_distortion_eye([0.05], 0) == pytest.approx(0.1)


@pytest.mark.parametrize("bad", [([], 0), ([1.0, 0.1], 2), ([1.0, float("nan")], 0)])
def test_pd_eye_bad_input_fails(bad):
    with pytest.raises(ValueError):
        model.peak_distortion_eye(*bad)


# ---- the four-level fit: exact on a known answer, and in both orders of i_x
@pytest.mark.parametrize("ix", [-1e-4, 1e-4])
def test_fit_levels_known(ix):
    i0, im, il = 2e-5, 8e-3, 4e-3
    lv = [i0 - im - il + ix, i0 - im + il - ix, i0 + im - il - ix, i0 + im + il + ix]
    got = model.fit_levels(lv)
    assert got == pytest.approx([i0, im, il, ix], rel=1e-9, abs=1e-12)


def test_fit_levels_swapped_msb_lsb_is_seen():
    # an LSB larger than the MSB (swapped cells) comes out as such
    lv = [-12e-3, 4e-3, -4e-3, 12e-3]
    _, im, il, _ = model.fit_levels(lv)
    assert il > im


# ---- 20-80 % edge of a known ramp; a signal that never rises fails
def test_rise_2080_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.2e-9) / 100e-12, 0, 1)          # 0 -> 1 over 100 ps
    tr, t50 = model.rise_2080(t, v, 0.0, 1.0, 0.0)
    assert tr == pytest.approx(60e-12, rel=1e-3)
    assert t50 == pytest.approx(0.25e-9, rel=1e-3)


def test_rise_2080_falling_signal_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(model.ModelError):
        model.rise_2080(t, 1.0 - t / 1e-9, 0.0, 1.0, 0.0)


# ---- the mux shape fit recovers a known rise, fall and exponent, in both orders
@pytest.mark.parametrize("tau_r,tau_f", [(30e-12, 60e-12), (60e-12, 30e-12)])
def test_fit_mux_recovers_its_own_shape(tau_r, tau_f):
    tr, tf, dip = model.mux_shape(tau_r, tau_f, 3.0, 0.5)
    assert (tr < tf) == (tau_r < tau_f)                 # the edges follow their own lags
    got_r, got_f, a, _, _, _ = model.fit_mux(tr, tf, dip, 0.5)
    assert got_r == pytest.approx(tau_r, rel=0.08)
    assert got_f == pytest.approx(tau_f, rel=0.08)
    assert a == pytest.approx(3.0, rel=0.1)


def test_mux_dip_deepens_with_exponent():
    _, _, d1 = model.mux_shape(40e-12, 40e-12, 1.0, 0.45)
    _, _, d3 = model.mux_shape(40e-12, 40e-12, 3.0, 0.45)
    assert d3 < d1 <= 1.0 + 1e-9


def test_mux_overlap_shares_the_current():
    # two switches fully on at once pass the source's current once, not twice
    t, v = model.mux_wave(20e-12, 20e-12, 2.0, [1] * 12, 0.5)
    assert float(np.max(v)) <= 0.5 * (1 + 1e-9)


@pytest.mark.parametrize("rise,fall", [(1e-9, 90e-12), (90e-12, 1e-9), (1e-12, 90e-12)])
def test_fit_mux_on_its_grid_edge_fails(rise, fall):
    # an edge far slower (or faster) than the lag grid reaches: a failed fit
    with pytest.raises(model.ModelError, match="grid's edge"):
        model.fit_mux(rise, fall, 0.8, 0.5)


@pytest.mark.parametrize("bad", [float("nan"), -1e-12, None])
def test_fit_mux_garbled_input_fails(bad):
    with pytest.raises(model.ModelError):
        model.fit_mux(bad, 90e-12, 0.8, 0.5)


def test_grid_best_edge_is_a_failure():
    grid = np.linspace(0.0, 1.0, 11)
    assert model._grid_best(grid, lambda x: (x - 0.42) ** 2, "t") == pytest.approx(0.42, abs=0.01)
    with pytest.raises(model.ModelError, match="grid's edge"):
        model._grid_best(grid, lambda x: (x - 2.0) ** 2, "t")
    with pytest.raises(model.ModelError, match="grid's edge"):
        model._grid_best(grid, lambda x: (x + 1.0) ** 2, "t")


# ---- the pad's admittance over the band: known G and C, garbled input fails
def test_fit_pad_admittance_known():
    f = np.linspace(1e8, 4e9, 40)
    g, c = 1 / 49.0, 260e-15
    g_fit, c_fit, err = model.fit_pad_admittance(f, np.full_like(f, g), 2 * np.pi * f * c)
    assert g_fit == pytest.approx(g, rel=1e-9) and c_fit == pytest.approx(c, rel=1e-9)
    assert err < 1e-6
    # a real part rising over the band shows as an error, not as a silent fit
    _, _, err2 = model.fit_pad_admittance(f, g * (1 + f / 4e9 * 0.2), 2 * np.pi * f * c)
    assert 5.0 < err2 < 15.0


@pytest.mark.parametrize("bad", [([1e9, 2e9], [0.02, 0.02], [1e-3, 2e-3]),
                                 ([1e9, 2e9, 3e9], [0.02, float("nan"), 0.02], [1, 2, 3]),
                                 ([1e9, 2e9, 3e9], [0.02, 0.02], [1, 2, 3])])
def test_fit_pad_admittance_garbled_fails(bad):
    with pytest.raises(model.ModelError):
        model.fit_pad_admittance(*(np.asarray(x) for x in bad))


# ---- the response's exponential tail: it sums to the DC value; a bad end fails
def test_response_tail_sums_to_dc():
    a, r = model.response_tail(23.4, 2e-3, 24.2, "t")
    assert a == pytest.approx(2e-3)
    assert a / (1 - r) == pytest.approx(24.2 - 23.4, rel=1e-9)
    assert model.response_tail(24.2, 1e-6, 24.2, "t") == (0.0, 0.0)


@pytest.mark.parametrize("h_last", [-2e-3, 0.0, 1.0])
def test_response_tail_that_cannot_join_fails(h_last):
    with pytest.raises(model.ModelError):
        model.response_tail(23.4, h_last, 24.2, "t")


# ---- the transient fits recover known currents, in both orders
def _shape_params_fixture():
    p = {"r_dc_char_ohm": 24.7}
    sh = {}
    for x in model.MUXES:
        sh.update({f"mux_{x}_tau_rise_s": 40e-12, f"mux_{x}_tau_fall_s": 40e-12,
                   f"mux_{x}_tail_exp": 3.0, f"mux_{x}_vswing_v": 0.54})
    return p, sh


@pytest.mark.parametrize("i_m,i_l", [(2.7e-3, 1.3e-3), (1.3e-3, 2.7e-3)])
def test_fit_post_recovers_known_currents(i_m, i_l):
    p, sh = _shape_params_fixture()
    tau, vk, k = 10e-12, 0.3, 3
    um, ul = (model.shifted(u, k)[model.PRBS_LEAD_UI * 25:]
              for u in model.post_shapes(p, sh, vk, tau))
    wave = i_m * um + i_l * ul
    got_m, got_l, got_vk, d, res = model.fit_post(p, sh, tau, wave)
    assert got_m == pytest.approx(i_m, rel=0.02) and got_l == pytest.approx(i_l, rel=0.02)
    assert got_vk == pytest.approx(vk, rel=0.1)
    assert d == pytest.approx(k * model.DT_S) and res < 0.02


def test_fit_post_garbled_wave_fails():
    p, sh = _shape_params_fixture()
    with pytest.raises(model.ModelError):
        model.fit_post(p, sh, 10e-12, np.full(100, np.nan))
    with pytest.raises(model.ModelError):
        model.fit_post(p, sh, 10e-12, np.zeros(10))


@pytest.mark.parametrize("k,tau", [(0.1, 0.3e-9), (0.05, 2e-9)])
def test_droop_settles_at_one_less_k(k, tau):
    u = np.ones(4000)
    d = model.droop(u, k, tau)
    assert d[0] == pytest.approx(1 - k * (1 - math.exp(-model.DT_S / tau)))
    assert d[-1] == pytest.approx(1 - k, rel=1e-3)


def test_fit_droop_recovers_a_known_droop():
    p, sh = _shape_params_fixture()
    tau_pad, vk = 10e-12, 0.25
    us = model.main_shapes(p, sh, vk, tau_pad)
    coef = (8.4e-3, 4.1e-3, 2e-5, 1e-5)
    k, tau = 0.08, 0.5e-9
    wave = sum(c * model.droop(u, k, tau) for c, u in zip(coef, us))
    got_k, got_tau, res = model.fit_droop(us, wave, vk, 0.0, "t")
    assert got_k == pytest.approx(k, abs=0.011)
    assert got_tau == pytest.approx(tau, rel=0.25)
    # no droop at all lies inside the grid too (k = 0)
    got_k0, _, _ = model.fit_droop(us, sum(c * u for c, u in zip(coef, us)), vk, 0.0, "t")
    assert abs(got_k0) < 0.011


# ---- params and response files: round trip, garbled and missing input fail
def test_params_round_trip(tmp_path):
    p = {"i_msb_a": 7.8e-3, "resp_nominal_file": "x/y.txt", "resp_len": 800}
    f = tmp_path / "p.txt"
    model.write_params(p, f, "test file")
    q = model.read_params(f)
    assert q["i_msb_a"] == pytest.approx(7.8e-3)
    assert q["resp_nominal_file"] == "x/y.txt"
    assert q["resp_len"] == 800
    assert f.read_text().startswith("# test file")


@pytest.mark.parametrize("text", ["i_msb_a\n", "i_msb_a abc\n", "i_msb_a 1 2\n", "x nan\n"])
def test_params_garbled_fails(tmp_path, text):
    f = tmp_path / "p.txt"
    f.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_params(f)


def test_params_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "none.txt")


def test_response_round_trip_and_garbled(tmp_path):
    f = tmp_path / "r.txt"
    h = np.linspace(0, 1, 20)
    model.write_response(f, h, -h, "t")
    a, b = model.read_response(f)
    assert a == pytest.approx(h) and b == pytest.approx(-h)
    lines = f.read_text().splitlines()
    lines[5] = "99 1 2"                                  # index out of order
    f.write_text("\n".join(lines))
    with pytest.raises(model.ModelError):
        model.read_response(f)


# ---- the closed channel: the nominal ladder scaled, the nominal left as it was
def test_closed_channel_scaled(tmp_path):
    import channel_gen
    before = (channel_gen.TD_S, channel_gen.NSEC, channel_gen.IL0_DB)
    loss = model.closed_channel_sp(tmp_path / "c.sp")
    assert loss == pytest.approx(before[2] * model.CLOSED_FACTOR)
    assert (channel_gen.TD_S, channel_gen.NSEC, channel_gen.IL0_DB) == before
    text = (tmp_path / "c.sp").read_text()
    assert f".param nsec = {int(round(before[1] * model.CLOSED_FACTOR))}" in text
    assert ".subckt channel np nn fp fn vss" in text


# ---- the committed typical file: generated, complete, within range
def test_params_tt_is_generated_and_complete():
    path = os.path.join(model.MODEL_DIR, "params_tt.txt")
    if not os.path.isfile(path):
        pytest.fail("model/params_tt.txt is missing: run "
                    "python3 benches/model.py --corner tt_1v80_25C --write-typical")
    with open(path) as f:
        first = f.readline()
    assert first.startswith("# GENERATED by `python3 benches/model.py --corner tt_1v80_25C")
    p = model.read_params(path)
    for k in ("i_msb_a", "i_lsb_a", "vk_cell_v", "vk_post_v", "c_pad_f", "r_pad_ohm",
              "dutydet_tau_s", "resp_nominal_file", "resp_closed_file", "pulse_df_dp_s",
              "cell_droop_k", "cell_droop_tau_s", "post_msb_share"):
        assert k in p, k
    for x in model.MUXES:
        for q in ("vswing_v", "tau_rise_s", "tau_fall_s", "tail_exp", "extra_delay_s"):
            assert f"mux_{x}_{q}" in p, (x, q)
        # each mux's fit lies inside its grid, never on its edges
        for q in ("tau_rise_s", "tau_fall_s"):
            assert model.TAU_GRID_S[0] < p[f"mux_{x}_{q}"] < model.TAU_GRID_S[-1]
    assert 20e-12 < p["pulse_df_dp_s"] < 60e-12             # the designed overlap at 50 %
    assert all(f"i_post_a_{c}" in p for c in range(16))
    assert all(f"dcc_shift_pct_{c}" in p for c in range(32))
    # the clock path's per-copy entries (clock_params()), always carried
    assert all(k in p for k in model.clock_param_names())
    assert p["dcc_rise_ps_k0"] == 0.0
    assert all(abs(p[f"dcc_rise_ps_k{q}"]) < 10.0 for q in range(4))
    assert abs(sum(p[f"pg_start_ps_k{k}"] for k in range(4))) < 1e-6
    assert abs(sum(p[f"pg_end_ps_k{k}"] for k in range(4))) < 1e-6
    assert 20.0 < p["pg_df_dp_ps"] < 60.0                 # the designed overlap at 50 %
    assert 6e-3 < p["i_msb_a"] < 10e-3 and 3e-3 < p["i_lsb_a"] < 5e-3
    assert 1.7 < p["i_msb_a"] / p["i_lsb_a"] < 2.3          # the 2:1 of the cells
    assert all(p[f"i_post_a_{c}"] < p[f"i_post_a_{c + 1}"] for c in range(15))
    for name in ("nominal", "closed"):
        h_far, _ = model.read_response(os.path.join(os.path.dirname(model.MODEL_DIR),
                                                    p[f"resp_{name}_file"]))
        assert 15.0 < float(np.sum(h_far)) < 30.0            # ohm: r_pad || (2 + 50)
        # the kept response and its tail reach the network's DC value
        a, r = p[f"resp_{name}_tail_far_a_ohm"], p[f"resp_{name}_tail_far_r"]
        total = float(np.sum(h_far)) + (a / (1 - r) if a else 0.0)
        assert total == pytest.approx(p[f"resp_{name}_dc_far_ohm"], rel=2e-3)


def test_training_trace_reader(tmp_path):
    import plot_training
    p = tmp_path / "trace.txt"
    p.write_text("# " + " ".join(model.TRACE_COLUMNS) + "\n1 16 0 1 0 0 16 16 16 16 1 0 0 0\n"
                 "37 15 0 1 0 0 14 15 16 15 0 1 0 1\n")
    rows = model.read_trace(str(p))
    assert rows == [(1, 16, 0, 1, 0, 0, 16, 16, 16, 16, 1, 0, 0, 0),
                    (37, 15, 0, 1, 0, 0, 14, 15, 16, 15, 0, 1, 0, 1)]
    assert plot_training.steps(rows, 1, 100) == ([1, 37, 100], [16, 15, 15])
    p.write_text("1 16 0 1 0 0\n")              # the six columns of the one-code trace
    with pytest.raises(Exception):
        model.read_trace(str(p))
    p.write_text("# nothing\n")
    with pytest.raises(Exception):
        model.read_trace(str(p))


def test_far_end_trace_reader_and_codes_failing(tmp_path):
    """The far end's trace (model/farend_rnm.sv): six columns, the last the lock
    bit; an old five-column line or a lock that is not 0 / 1 fails. codes_failing()
    matches each offset-0 count to the post code in use at its word clock."""
    fe = tmp_path / "fe_trace.txt"
    fe.write_text("# far end: word_clock offset_mv errors slicer_phase eye_mv locked\n"
                  "284 0 36 6 -26.66 1\n306 0 0 6 10.68 1\n328 4 0 6 10.68 0\n")
    rows = model.read_fe_trace(str(fe))
    assert rows[0] == (284, 0, 36, 6, -26.66, 1) and rows[2][5] == 0
    tr = tmp_path / "trace.txt"
    tr.write_text("# " + " ".join(model.TRACE_COLUMNS) + "\n"
                  "1 16 0 1 0 0 16 16 16 16 1 0 0 0\n290 13 1 0 0 0 13 13 13 13 0 0 0 0\n")
    seen, fails = model.codes_failing(str(tr), str(fe))
    assert seen == {0, 1} and fails == {0}        # code 0: 36 errors; code 1: none
    for bad in ("284 0 36 6 -26.66\n", "284 0 36 6 -26.66 2\n"):
        fe.write_text(bad)
        with pytest.raises(model.ModelError):
            model.read_fe_trace(str(fe))


# ---- the pulse generator's deck: every pulse's Dp, Df and edges measured, p3's
# later input the next period's phase 0
def test_pulsegen_deck_measures_every_pulse():
    text = model.pulsegen_deck("h.spice", "c.spice", 1.8)
    for k in range(4):
        for x in ("dp", "df", "tr", "tf"):
            assert f"meas tran {x}{k} " in text and f'echo "pg_{x}{k}_s = $&{x}{k}"' in text
    n = model.PG_PERIOD
    assert f"meas tran dp3 trig v(ck0) val=0.9000 rise={n + 1} targ v(p3) val=0.9000 rise={n}" in text
    assert f"meas tran dp0 trig v(ck90) val=0.9000 rise={n} targ v(p0)" in text
    assert f"meas tran df0 trig v(ck0) val=0.9000 fall={n} targ v(p0) val=0.9000 fall={n}" in text
    # the pulses drive the output stage's pulse pins (their lane load) and the lane wire
    assert "+ p0 p1 p2 p3 " in text and "cw_p3 p3 0 9e-15" in text


@pytest.mark.parametrize("coef", [(8.4e-3, 4.1e-3), (4.1e-3, 8.4e-3)])
def test_fit_main_recovers_known_cells_and_droop(coef):
    p, sh = _shape_params_fixture()
    tau_pad, vk, k, tau = 10e-12, 0.25, 0.08, 0.3e-9
    us = model.main_shapes(p, sh, vk, tau_pad)
    full = (coef[0], coef[1], 3e-5, -2e-5)
    wave = sum(c * model.droop(u, k, tau) for c, u in zip(full, us))
    i0, im, il, ix, got_vk, d, got_k, got_tau, res = model.fit_main(p, sh, tau_pad, wave)
    assert (im, il) == (pytest.approx(coef[0], rel=0.02), pytest.approx(coef[1], rel=0.02))
    assert got_vk == pytest.approx(vk, rel=0.1) and d == pytest.approx(0.0, abs=1e-15)
    assert got_k == pytest.approx(k, abs=0.011) and res < 0.02


def test_fit_transient_delay_beyond_its_grid_fails():
    p, sh = _shape_params_fixture()
    um, ul = model.post_shapes(p, sh, 0.3, 10e-12)
    k = model.SHIFT_STEPS[-1] + 5                       # later than the grid reaches
    n0 = model.PRBS_LEAD_UI * 25
    wave = 2.7e-3 * model.shifted(um, k)[n0:] + 1.3e-3 * model.shifted(ul, k)[n0:]
    with pytest.raises(model.ModelError, match="grid's edge"):
        model.fit_post(p, sh, 10e-12, wave)


# ---- the clock path's entries of the params (clock_params())
def _char_result():
    codes = [0, 8, 16, 24, 31]
    return {"codes": codes, "dcc_shift_pct": [0.5 * (c - 16) for c in range(32)],
            "duty_pct": {c: [50 + 0.5 * (c - 16) + d for d in (0.0, 0.2, -0.1, 0.3)]
                         for c in codes},
            "det_offset_pct": 0.07, "det_tau_ns": 30.0, "det_polarity": 1,
            "det_rc_ns": 22.0, "det_tau_ratio": 1.3, "det_fit_rms_mv": 0.1,
            "det_fit_rms_rel": 0.01, "dcc_rise_ps": [0.0, 3.5, -2.0, 6.0],
            "pg_start_ps": [1.0, -1.0, 0.5, -0.5], "pg_end_ps": [-2.0, 2.0, 0.0, 0.0],
            "dcc_rise_code_spread_ps": 1.2, "pg_start_mean_ps": 30.0, "pg_end_mean_ps": 45.0,
            "pg_code_spread_ps": 0.4, "edge_codes": codes}


def test_clock_params_carry_each_copys_edges(monkeypatch, tmp_path):
    import clockpath
    monkeypatch.setattr(clockpath, "characterise", lambda *a, **k: _char_result())
    p = model.clock_params("h", "n", 1.8, 50.0, str(tmp_path))
    assert all(k in p for k in model.clock_param_names())
    assert [p[f"dcc_rise_ps_k{q}"] for q in range(4)] == [0.0, 3.5, -2.0, 6.0]
    assert [p[f"pg_start_ps_k{k}"] for k in range(4)] == [1.0, -1.0, 0.5, -0.5]
    assert [p[f"pg_end_ps_k{k}"] for k in range(4)] == [-2.0, 2.0, 0.0, 0.0]
    assert p["pg_df_dp_ps"] == pytest.approx(15.0)          # 45 - 30 ps
    assert all(p[f"slotdet_offset_pct_{n}"] == 0.0 for n in model.SLOTDET_NAMES)
    assert p["dcc_shift_pct_k1_16"] == pytest.approx(0.2)
    assert p["_edges"]["dcc_rise_code_spread_ps"] == 1.2
    # a result without the four copies' edges fails
    bad = _char_result()
    bad["dcc_rise_ps"] = [0.0, 1.0]
    monkeypatch.setattr(clockpath, "characterise", lambda *a, **k: bad)
    with pytest.raises(model.ModelError, match="four"):
        model.clock_params("h", "n", 1.8, 50.0, str(tmp_path))
    # the placeholders carry every name too (zero offsets)
    q = model.clock_params("h", "n", 1.8, 50.0, str(tmp_path), run_clockpath=False)
    assert all(k in q for k in model.clock_param_names()) and q["clockpath_placeholder"] == 1
    assert all(q[f"dcc_rise_ps_k{c}"] == 0.0 for c in range(4))


def test_dcc_and_rise_plusargs():
    assert model.dcc_plusargs(17) == ["+dcc=17"]
    assert model.dcc_plusargs([1, 2, 3, 31]) == ["+dcc0=1", "+dcc1=2", "+dcc2=3", "+dcc3=31"]
    assert model.dcc_plusargs({0: 5, 1: 6, 2: 7, 3: 8})[3] == "+dcc3=8"
    for bad in (32, -1, [1, 2, 3], [1, 2, 3, 40]):
        with pytest.raises(model.ModelError):
            model.dcc_plusargs(bad)
    assert model.rise_plusargs({1: 8.0, 3: -2.5}) == ["+rise_ps_k1=8", "+rise_ps_k3=-2.5"]
    assert model.rise_plusargs({0: 1}, "rise_b_ps") == ["+rise_b_ps_k0=1"]
    for bad in ({4: 1.0}, {0: 300.0}, {0: float("nan")}):
        with pytest.raises(model.ModelError):
            model.rise_plusargs(bad)
