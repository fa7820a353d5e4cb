"""The SystemVerilog model end to end on the committed typical params file
(model/params_tt.txt): one Verilator build, then short runs of the harness with
the real logic. Known answers: the played PRBS7 eye at post code 12 lies in a
range and grows from code 0 (a post tap of the wrong sign shrinks it); training
on the nominal channel ends with train_done within the specification's 4000 word
clocks; on the closed channel it ends with train_fail before its time-out; a
garbled params file stops the model. A missing Verilator fails (it cannot run)."""
import os
import shutil

import pytest

import model

PARAMS = os.path.join(model.MODEL_DIR, "params_tt.txt")


@pytest.fixture(scope="module")
def exe():
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH: the model cannot be built")
    return model.build()


def test_play_eye_in_range_and_post_tap_opens_it(exe, tmp_path):
    r12 = model.play_prbs(exe, PARAMS, str(tmp_path / "p12"), post=12)
    r0 = model.play_prbs(exe, PARAMS, str(tmp_path / "p0"), post=0)
    assert r12["prbs_errors"] == 0 and r12["prbs_bits"] >= 254
    assert 40.0 < r12["eye_height_mv"] < 130.0
    assert r0["eye_height_mv"] < r12["eye_height_mv"] - 20.0


def test_train_nominal_converges(exe, tmp_path):
    r = model.run(exe, PARAMS, "train", str(tmp_path / "t"))
    assert r["train_done"] == 1 and r["train_fail"] == 0
    assert r["train_cycles"] < 4000
    assert 1 <= r["post_code"] <= 15 and r["margin_mv"] > 0


def test_train_closed_is_flagged(exe, tmp_path):
    r = model.run(exe, PARAMS, "train", str(tmp_path / "c"), channel="closed")
    assert r["train_fail"] == 1 and r["train_done"] == 0
    assert r["fail_cause"] == 2
    assert r["train_cycles"] < model.TIMEOUT_CYCLES
    seen, fails = model.codes_failing(r["trace"], r["fe_trace"])
    assert len(seen) == 16 and len(fails) == 16


def test_garbled_params_stop_the_model(exe, tmp_path):
    bad = tmp_path / "bad.txt"
    text = open(PARAMS).read().replace("mux_m_vswing_v ", "mux_m_vswing_v x")
    bad.write_text(text)
    with pytest.raises(model.ModelError):
        model.run(exe, str(bad), "train", str(tmp_path / "g"))


def test_missing_param_stops_the_sv_model(exe, tmp_path):
    # the Python reader accepts the file; the SV model's own check must stop it
    bad = tmp_path / "missing.txt"
    lines = [l for l in open(PARAMS) if not l.startswith("vk_cell_v ")]
    bad.write_text("".join(lines))
    with pytest.raises(model.ModelError, match="failed"):
        model.run(exe, str(bad), "train", str(tmp_path / "m"))


def test_out_of_range_param_stops_the_sv_model(exe, tmp_path):
    bad = tmp_path / "range.txt"
    lines = [("mux_pl_tau_fall_s 5.0e-9\n" if l.startswith("mux_pl_tau_fall_s ") else l)
             for l in open(PARAMS)]
    bad.write_text("".join(lines))
    with pytest.raises(model.ModelError, match="failed"):
        model.run(exe, str(bad), "train", str(tmp_path / "r"))


def _dcc_entry(tmp_path, name, pct):
    """params_tt.txt with code 31 of every DCC shift table at pct."""
    out = tmp_path / name
    out.write_text("".join((f"{l.split()[0]} {pct}\n" if l.startswith("dcc_shift_pct")
                            and l.split()[0].endswith("_31") else l) for l in open(PARAMS)))
    return str(out)


def test_dcc_table_range_holds_the_cross_corner_and_stops_a_garbled_one(exe, tmp_path):
    # +26.2 % at code 31, the largest shift a dcc of this lane has shown (the earlier
    # dcc at ss devices, 1.71 V, 0 C): within the bound, the model runs;
    # 45 % is no DCC's and stops it, as does one the base delay cannot hold (-31 %)
    r = model.play_prbs(exe, _dcc_entry(tmp_path, "ss0.txt", 26.2), str(tmp_path / "ok"),
                        post=12)
    assert r["prbs_errors"] == 0
    for pct in (45.0, -31.0):
        with pytest.raises(model.ModelError, match="failed"):
            model.run(exe, _dcc_entry(tmp_path, f"bad{pct}.txt", pct), "train",
                      str(tmp_path / f"b{pct}"))


def test_play_symbols_compares_the_given_window(exe, tmp_path):
    lv = model.prbs_levels(800)
    r = model.play_symbols(exe, PARAMS, str(tmp_path / "w"), lv, 64, 128, post=12)
    assert r["first_symbol"] == 64 and r["prbs_bits"] == 256
    assert r["prbs_errors"] == 0
    assert 40.0 < r["eye_height_mv"] < 130.0


# ---- the model's own single-symbol run (the README's worst-case eye comes from it)
def test_sv_pulse_known_range_and_post_tap(exe, tmp_path):
    r12 = model.sv_pulse(exe, PARAMS, str(tmp_path / "p12"), post=12)
    r0 = model.sv_pulse(exe, PARAMS, str(tmp_path / "p0"), post=0)
    # a = 1 is a sixth of the full-scale step: tens of mV after the nominal channel
    assert 0.03 < r12["main"] < 0.09
    assert r12["main"] == pytest.approx(r0["main"], rel=0.05)  # the tap acts a UI later
    # the tap takes out most of the first post cursor, and opens the worst-case eye
    assert abs(r12["post_1"]) < 0.5 * abs(r0["post_1"])
    assert r12["pd_eye_v"] > r0["pd_eye_v"] + 0.01
    assert abs(r12["pre_1"]) < 0.2 * r12["main"]


def _with(tmp_path, name, **vals):
    out = tmp_path / name
    lines = []
    for l in open(PARAMS):
        k = l.split()[0] if l.strip() and not l.startswith("#") else None
        lines.append(f"{k} {vals[k]!r}\n" if k in vals else l)
    out.write_text("".join(lines))
    return str(out)


def test_pulse_overlap_changes_the_handover(exe, tmp_path):
    # abutting pulses (no overlap) dip at every handover of a held level; the
    # designed overlap does not: the held level's ripple shrinks with it
    import numpy as np
    from lanemeas import spicedata
    rip = {}
    for name, ovl in (("abut", -10e-12), ("designed", 38e-12)):
        path = _with(tmp_path, name + ".txt", pulse_df_dp_s=ovl)
        r = model.run(exe, path, "play", str(tmp_path / name), post=0,
                      symbols=[3] * 400, wave_from_s=60e-9, wave_to_s=70e-9, near=False)
        v = spicedata.read_wrdata(r["wave"], need=["v_far"])["v_far"]
        rip[name] = float(np.max(v) - np.min(v))
    assert rip["designed"] < 0.5 * rip["abut"]


def test_missing_overlap_stops_the_sv_model(exe, tmp_path):
    bad = tmp_path / "no_ovl.txt"
    bad.write_text("".join(l for l in open(PARAMS) if not l.startswith("pulse_df_dp_s ")))
    with pytest.raises(model.ModelError, match="failed"):
        model.run(exe, str(bad), "play", str(tmp_path / "o"), symbols=[3] * 100,
                  wave_from_s=1e-9, wave_to_s=2e-9)


def test_channel_tail_brings_the_held_level_to_dc(exe, tmp_path):
    # a held level at the far end settles at the network's DC transfer (the tail of
    # the response past its kept 8 ns), within a few per mille
    import numpy as np
    from lanemeas import spicedata
    p = model.read_params(PARAMS)
    r = model.run(exe, PARAMS, "play", str(tmp_path / "h"), post=0, symbols=[3] * 600,
                  wave_from_s=120e-9, wave_to_s=140e-9)
    v = float(np.mean(spicedata.read_wrdata(r["wave"], need=["v_far"])["v_far"]))
    notail = _with(tmp_path, "nt.txt", resp_nominal_tail_far_a_ohm=0.0, resp_nominal_tail_far_r=0.0)
    r2 = model.run(exe, notail, "play", str(tmp_path / "n"), post=0, symbols=[3] * 600,
                   wave_from_s=120e-9, wave_to_s=140e-9)
    v2 = float(np.mean(spicedata.read_wrdata(r2["wave"], need=["v_far"])["v_far"]))
    ratio = p["resp_nominal_dc_far_ohm"] / p["resp_nominal_end_far_ohm"]
    assert v / v2 == pytest.approx(ratio, rel=3e-3)
    assert ratio > 1.005                                  # the tail is not nothing


# ---- mode track: a change of the clock path's parameters mid-run (track_duty())
@pytest.fixture(scope="module")
def exe_cp():
    if not shutil.which("verilator"):
        pytest.fail("verilator is not on PATH: the model cannot be built")
    return model.build(clock_path_only=True)


def _shifted(tmp_path, name, d_pct, drop=()):
    """params_tt.txt with every DCC shift table moved by d_pct (the DCC's centre moved,
    as at another temperature), names in drop left out."""
    p = model.read_params(PARAMS)
    q = {k: (v + d_pct if k.startswith("dcc_shift_pct") else v) for k, v in p.items()
         if k not in drop}
    out = str(tmp_path / name)
    model.write_params(q, out, "test: params_tt.txt with the DCC tables shifted")
    return out


@pytest.mark.parametrize("d_pct, way", [(2.0, -1), (-2.0, 1)])
def test_track_duty_follows_a_shifted_table(exe_cp, tmp_path, d_pct, way):
    pb = _shifted(tmp_path, "b.txt", d_pct)
    f, lines = model.track_duty(exe_cp, PARAMS, pb, str(tmp_path / "t"), "tt", cycles=6000,
                                switch_at=1000)
    assert f["train_done"] == 1 and f["train_fail"] == 0 and f["track_training_seen"] == 0
    assert f["track_on"] == 1 and f["track_limit"] == 0
    # the code moved the way the shift asks (about d / 0.6 % codes), the duty back near 50 %
    assert (f["dcc_code"] - f["switch_dcc_code"]) * way >= 2
    assert 48.0 <= f["duty_worst_pct"] <= 52.0
    b = model.read_params(pb)
    for k in range(4):
        assert f[f"duty_k{k}_pct"] == pytest.approx(50.0 + b[f"dcc_shift_pct_k{k}_{f['dcc_code']}"],
                                                   abs=1e-3)
    assert any("corrected duty at the end" in l for l in lines)


def test_track_duty_refuses_a_second_file_without_the_detector(exe_cp, tmp_path):
    pb = _shifted(tmp_path, "nodet.txt", 1.0, drop=("dutydet_tau_s",))
    with pytest.raises(model.ModelError, match="failed"):
        model.track_duty(exe_cp, PARAMS, pb, str(tmp_path / "n"), "tt", cycles=500,
                         switch_at=1000)


def test_track_duty_refuses_a_switch_before_train_done(exe_cp, tmp_path):
    pb = _shifted(tmp_path, "b.txt", 1.0)
    with pytest.raises(model.ModelError, match="had not ended"):
        model.track_duty(exe_cp, PARAMS, pb, str(tmp_path / "e"), "tt", cycles=500,
                         switch_at=50)


def test_track_duty_full_build_keeps_the_post_code(exe, tmp_path):
    """The whole model: training with the post search, then the switch; tracking
    moves the DCC code only."""
    pb = _shifted(tmp_path, "b.txt", -2.0)
    f, _ = model.track_duty(exe, PARAMS, pb, str(tmp_path / "f"), "tt", cycles=1500,
                            switch_at=1000)
    r = model.run(exe, PARAMS, "train", str(tmp_path / "ref"))
    assert f["train_done"] == 1 and f["train_cycles"] == int(r["train_cycles"])
    assert f["post_code"] == int(r["post_code"])
    assert f["dcc_code"] > f["switch_dcc_code"] and f["track_training_seen"] == 0
