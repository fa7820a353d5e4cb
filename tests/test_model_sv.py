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
def exe(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH: the model cannot be built")
    return model.build(str(tmp_path_factory.mktemp("rnm_obj")))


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
    text = open(PARAMS).read().replace("vswing_mux_v ", "vswing_mux_v x")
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
    lines = [("mux_tau_s 5.0e-9\n" if l.startswith("mux_tau_s ") else l) for l in open(PARAMS)]
    bad.write_text("".join(lines))
    with pytest.raises(model.ModelError, match="failed"):
        model.run(exe, str(bad), "train", str(tmp_path / "r"))


def test_play_symbols_compares_the_given_window(exe, tmp_path):
    lv = model.prbs_levels(800)
    r = model.play_symbols(exe, PARAMS, str(tmp_path / "w"), lv, 64, 128, post=12)
    assert r["first_symbol"] == 64 and r["prbs_bits"] == 256
    assert r["prbs_errors"] == 0
    assert 40.0 < r["eye_height_mv"] < 130.0
