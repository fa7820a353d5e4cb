"""Unit tests of the model's own measurements and files (benches/model.py): the
peak-distortion eye, the level fit, the 20-80 % edge, the params and response
readers, and the closed channel's generator. No ngspice and no Verilator here."""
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


# ---- the mux shape fit recovers a known tau and exponent
def test_fit_mux_recovers_its_own_shape():
    tr, dip = model._edge_and_dip(40e-12, 2.0, 0.45)
    tau, a, _, _ = model.fit_mux(tr, dip, 0.45)
    assert tau == pytest.approx(40e-12, rel=0.1)
    assert a == pytest.approx(2.0, rel=0.1)


def test_mux_dip_deepens_with_exponent():
    _, d1 = model._edge_and_dip(40e-12, 1.0, 0.45)
    _, d3 = model._edge_and_dip(40e-12, 3.0, 0.45)
    assert d3 < d1 <= 1.0 + 1e-9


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
    for k in ("i_msb_a", "i_lsb_a", "vswing_mux_v", "mux_tau_s", "vk_cell_v", "c_pad_f",
              "r_pad_ohm", "dutydet_tau_s", "resp_nominal_file", "resp_closed_file"):
        assert k in p, k
    assert all(f"i_post_a_{c}" in p for c in range(16))
    assert all(f"dcc_shift_pct_{c}" in p for c in range(32))
    assert 6e-3 < p["i_msb_a"] < 10e-3 and 3e-3 < p["i_lsb_a"] < 5e-3
    assert 1.7 < p["i_msb_a"] / p["i_lsb_a"] < 2.3          # the 2:1 of the cells
    assert all(p[f"i_post_a_{c}"] < p[f"i_post_a_{c + 1}"] for c in range(15))
    for name in ("nominal", "closed"):
        h_far, _ = model.read_response(os.path.join(os.path.dirname(model.MODEL_DIR),
                                                    p[f"resp_{name}_file"]))
        assert 15.0 < float(np.sum(h_far)) < 30.0            # ohm: r_pad || (2 + 50)


def test_training_trace_reader(tmp_path):
    import plot_training
    p = tmp_path / "trace.txt"
    p.write_text("# word_clock dcc_code post_code dd_up train_done train_fail\n1 16 0 1 0 0\n37 15 0 1 0 0\n")
    rows = model.read_trace(str(p))
    assert rows == [(1, 16, 0, 1, 0, 0), (37, 15, 0, 1, 0, 0)]
    assert plot_training.steps(rows, 1, 100) == ([1, 37, 100], [16, 15, 15])
    p.write_text("1 16 0 1 0\n")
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
    tr.write_text("# word_clock dcc_code post_code dd_up train_done train_fail\n"
                  "1 16 0 1 0 0\n290 13 1 0 0 0\n")
    seen, fails = model.codes_failing(str(tr), str(fe))
    assert seen == {0, 1} and fails == {0}        # code 0: 36 errors; code 1: none
    for bad in ("284 0 36 6 -26.66\n", "284 0 36 6 -26.66 2\n"):
        fe.write_text(bad)
        with pytest.raises(model.ModelError):
            model.read_fe_trace(str(fe))
