"""Tests of the channel family (benches/channel/channel_gen.py FAMILY, benches/channel/
channel_family.py), of the training table (benches/train_channels.py) and of the lane
deck's channel option (benches/lane.py).

    python3 -m pytest tests/test_channel_family.py

  - the nominal member is benches/channel/channel.sp byte for byte, the generator's
    design inputs are left as they were, and the closed member is the text of
    benches/model.py closed_channel_sp();
  - each member's ladder loses its target at 2 GHz (IL0_DB x length) within the
    nominal's tolerance, 0.1 dB; the member with the impedance step a little more;
  - the impedance step is where FAMILY puts it: the netlist's sections 8 to 12 carry
    zr = 1.2 and no other does, and the reflection of the line (a TDR from the ladder's
    own S11) differs from the nominal one's from 2 x 0.14 ns on and not before;
  - with ngspice (a few seconds, one run at a time): every member passes the checks of
    benches/channel/channel_family.py (ac loss against its target, transient pulse
    response against the inverse FFT of its S21);
  - the table writer on a known input gives a known table; a missing file, garbled
    JSON, a row without a key or with a non-number fail;
  - lane.py's deck includes the channel netlist it is given, the nominal one by default.
"""
import json
import math
import os
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, os.path.join(BENCHES, "channel"))
sys.path.insert(0, BENCHES)
import channel_gen  # noqa: E402
import channel_family  # noqa: E402
import train_channels as tc  # noqa: E402

LOSS_TOL_DB = 0.1          # the nominal's tolerance (tests/test_channel.py)


# ---- the generator ----------------------------------------------------------------------
def test_nominal_member_is_channel_sp_and_inputs_kept():
    before = (channel_gen.TD_S, channel_gen.NSEC, channel_gen.IL0_DB)
    with open(os.path.join(BENCHES, "channel", "channel.sp")) as f:
        committed = f.read()
    _, text = channel_gen.member("nominal")
    assert text == committed
    for name in channel_gen.FAMILY:
        channel_gen.member(name)
    assert (channel_gen.TD_S, channel_gen.NSEC, channel_gen.IL0_DB) == before
    assert channel_gen.netlist(channel_gen.design()) == committed


def test_closed_member_is_the_models_closed_channel(tmp_path):
    import model
    model.closed_channel_sp(str(tmp_path / "closed.sp"))
    _, text = channel_gen.member("closed")
    assert text == (tmp_path / "closed.sp").read_text()
    assert channel_gen.FAMILY["closed"]["length"] == model.CLOSED_FACTOR


@pytest.mark.parametrize("name", list(channel_gen.FAMILY))
def test_member_loss_target(name):
    d, text = channel_gen.member(name)
    assert ".subckt channel np nn fp fn vss" in text
    target = channel_gen.member_loss_target_db(name)
    loss = channel_gen.member_loss_db(d)
    if "step" in channel_gen.FAMILY[name]:
        # the same elements as the nominal line, plus the step's mismatch loss
        assert target < loss < target + 0.5
    else:
        assert abs(loss - target) <= LOSS_TOL_DB
    # the section stays as fine as the nominal one's (20 ps)
    assert d["td"] / d["nsec"] == pytest.approx(channel_gen.TD_S / channel_gen.NSEC, rel=1e-9)


def test_family_targets():
    want = {"4db": 4.0, "nominal": 8.0, "12db": 12.0, "step60": 8.0, "closed": 20.0}
    assert {n: channel_gen.member_loss_target_db(n) for n in channel_gen.FAMILY} == want
    with pytest.raises(KeyError):
        channel_gen.member("no_such_channel")


def test_step_in_the_netlist_where_placed():
    d, text = channel_gen.member("step60")
    first, last, z = channel_gen.FAMILY["step60"]["step"]
    assert (first, last, z) == (7, 12, 60.0)
    m = re.search(r"^\.param zr = (\S+)", text, re.M)
    assert m and float(m.group(1)) == pytest.approx(1.2)
    stepped = {int(s) for s in re.findall(r"^la(\d+) \S+ \S+ \{l_ext/\(2\*nsec\)\*zr\}", text, re.M)}
    assert stepped == set(range(first + 1, last + 1))
    assert len(re.findall(r"^cm(\d+) \S+ vss \{c_inf/\(2\*nsec\)/zr\}", text, re.M)) == last - first
    # the nominal netlist has no step at all
    assert "zr" not in channel_gen.member("nominal")[1]


def tdr(name, df=10e6, nf=4000):
    """Reflected step (fraction of the incident one) of the line alone, from the ladder's
    own S11 (ABCD cascade), Hann-windowed to 40 GHz; (t, step)."""
    d, _ = channel_gen.member(name)
    f = np.arange(nf + 1) * df
    f[0] = 1.0                                   # the ladder's branches at exactly 0 Hz
    _, s11 = channel_gen.s_from_abcd(channel_gen.abcd_ladder(d, f, 0.0))
    w = np.hanning(2 * nf + 3)[nf + 1:-1]
    n = 2 * nf
    step = np.cumsum(np.fft.irfft(s11 * w, n))
    return np.arange(n) / (n * df), step


def test_step_seen_where_placed_by_its_reflection():
    t, s_step = tdr("step60")
    _, s_nom = tdr("nominal")
    dd = s_step - s_nom
    t_in = 2 * 7 * channel_gen.TD_S / channel_gen.NSEC       # 0.28 ns: round trip to its start
    t_out = 2 * 12 * channel_gen.TD_S / channel_gen.NSEC     # 0.48 ns: to its end
    at = lambda x: float(np.interp(x, t, dd))                # noqa: E731
    peak = float(np.max(dd[t < 1e-9]))
    t_peak = float(t[np.argmax(dd[t < 1e-9])])
    gamma = (60.0 - 50.0) / (60.0 + 50.0)
    assert 0.4 * gamma < peak < gamma                        # Z rises: a positive reflection
    assert abs(at(t_in - 0.08e-9)) < 0.1 * peak              # nothing before its start
    assert at(t_in - 0.04e-9) < 0.5 * peak < at(t_in + 0.04e-9)  # rises at 2 x 0.14 ns
    assert t_in < t_peak < t_out + 0.02e-9


def test_channel_family_script_fails_on_a_missed_target():
    good = dict(loss_2g_db=8.0, loss_target_db=8.05, peak_tran=1.0, peak_ifft=1.01,
                rms_diff_pct_of_peak=0.1, h_sum=1.0)
    assert channel_family.failures("x", good) == []
    assert channel_family.failures("x", dict(good, loss_2g_db=8.2))
    assert channel_family.failures("x", dict(good, peak_tran=0.9))
    assert channel_family.failures("x", dict(good, rms_diff_pct_of_peak=3.0))
    assert channel_family.failures("x", dict(good, h_sum=0.95))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")
def test_every_member_in_ngspice(tmp_path):
    fam = channel_gen.write_family(str(tmp_path))
    for name, (path, d) in fam.items():
        f = channel_family.check_member(name, path, d, str(tmp_path))
        assert channel_family.failures(name, f) == [], name
        assert abs(f["loss_2g_db"] - f["loss_target_db"]) <= LOSS_TOL_DB
        assert f["loss_cpad0_2g_db"] == pytest.approx(f["loss_2g_db"], abs=1e-3)
        assert f["h0"] > f["h1"] > f["h2"] > 0


# ---- the table ----------------------------------------------------------------------------
def row(channel="nominal", corner="tt_1v80_25C", **kw):
    r = dict(channel=channel, corner=corner, loss_line_2g_db=8.0, loss_pads_2g_db=8.0322,
             train_done=1, train_fail=0, fail_cause=0, train_timed_out=0, train_cycles=552,
             dcc_code=15, post_code=13, margin_mv=36, model_eye_mv=74.05, model_errors=0,
             model_bits=1016, pd_eye_mv=39.75, txout="schematic")
    r.update(kw)
    return r


KNOWN = [row(), row("closed", loss_line_2g_db=20.0, loss_pads_2g_db=20.035, train_done=0,
                    train_fail=1, fail_cause=2, train_cycles=532, post_code=15, margin_mv=0,
                    model_eye_mv=None, model_errors=None, model_bits=None, pd_eye_mv=None),
         row("4db", loss_line_2g_db=4.0, loss_pads_2g_db=4.0435, post_code=6, margin_mv=56,
             train_cycles=612, model_eye_mv=115.21, pd_eye_mv=96.68)]


def write_rows(base, corner, rows):
    os.makedirs(os.path.join(base, corner), exist_ok=True)
    p = os.path.join(base, corner, "rows.json")
    with open(p, "w") as f:
        json.dump(rows, f)
    return p


def test_table_known_input(tmp_path):
    write_rows(str(tmp_path), "tt_1v80_25C", KNOWN)
    text, rows = tc.write_table(["tt_1v80_25C"], str(tmp_path))
    lines = text.splitlines()
    assert lines[2] == ("| 4db | 4.00 / 4.04 | tt_1v80_25C | train_done | 612 | 15 | 6 | 56 | "
                        "115.2, 0 / 1016 | 96.7 |")
    assert lines[3] == ("| nominal | 8.00 / 8.03 | tt_1v80_25C | train_done | 552 | 15 | 13 | 36 | "
                        "74.0, 0 / 1016 | 39.8 |")
    assert lines[4] == ("| closed | 20.00 / 20.04 | tt_1v80_25C | train_fail, cause 2 (no post "
                        "code opens the eye) | 532 | 15 | 15 | 0 | - | - |")
    assert (tmp_path / "table.md").read_text() == text
    assert tc.closed_flagged(rows)
    assert not tc.closed_flagged([r for r in rows if r["channel"] != "closed"])
    assert not tc.closed_flagged([dict(r, fail_cause=3) for r in rows])
    # a far end that never locked is not a closed eye: not flagged, and said so
    assert not tc.closed_flagged([dict(r, fail_cause=4) for r in rows])
    closed4 = dict([r for r in rows if r["channel"] == "closed"][0], fail_cause=4)
    assert tc.outcome(closed4) == "train_fail, cause 4 (far end not locked)"


def test_table_corners_in_order(tmp_path):
    write_rows(str(tmp_path), "ff_1v89_0C", [row(corner="ff_1v89_0C")])
    write_rows(str(tmp_path), "tt_1v80_25C", [row()])
    text, _ = tc.write_table(["ff_1v89_0C", "tt_1v80_25C"], str(tmp_path))
    body = [l for l in text.splitlines() if l.startswith("| nominal")]
    assert [l.split(" | ")[2] for l in body] == ["tt_1v80_25C", "ff_1v89_0C"]


def test_table_missing_input_fails(tmp_path):
    with pytest.raises(tc.TableError, match="cannot read"):
        tc.write_table(["tt_1v80_25C"], str(tmp_path))
    write_rows(str(tmp_path), "tt_1v80_25C", KNOWN)
    with pytest.raises(tc.TableError, match="cannot read"):
        tc.write_table(["tt_1v80_25C", "ss_1v71_85C"], str(tmp_path))


@pytest.mark.parametrize("bad, match", [
    ("garbled", "garbled"),
    ("empty", "no rows"),
    ("lacks", "lacks margin_mv"),
    ("nan", "not a number"),
    ("string", "not a number"),
    ("none", "is empty"),
    ("both", "both"),
])
def test_table_garbled_input_fails(tmp_path, bad, match):
    p = write_rows(str(tmp_path), "tt_1v80_25C", KNOWN)
    if bad == "garbled":
        text = open(p).read()
        open(p, "w").write(text[: len(text) // 2])
    elif bad == "empty":
        write_rows(str(tmp_path), "tt_1v80_25C", [])
    else:
        r = row()
        if bad == "lacks":
            del r["margin_mv"]
        elif bad == "nan":
            r["margin_mv"] = math.nan
        elif bad == "string":
            r["post_code"] = "13"
        elif bad == "none":
            r["dcc_code"] = None
        elif bad == "both":
            r["train_fail"] = 1
        if bad == "nan":
            with open(p, "w") as f:
                f.write(json.dumps([r]))          # json writes NaN, which it also reads
        else:
            write_rows(str(tmp_path), "tt_1v80_25C", [r])
    with pytest.raises(tc.TableError, match=match):
        tc.read_rows(p)


# ---- the lane deck's channel ------------------------------------------------------------
def test_lane_deck_channel_option(tmp_path):
    import lane
    _, symbols = lane.sent_symbols(64)
    nominal = os.path.join(BENCHES, "channel", "channel.sp")
    d0 = lane.deck("h.spice", "c.spice", 1.8, 10e-9, symbols, standin=True)
    assert f".include {nominal}\n" in d0
    other = str(tmp_path / "channel_12db.sp")
    d1 = lane.deck("h.spice", "c.spice", 1.8, 10e-9, symbols, standin=True, channel_sp=other)
    assert f".include {other}\n" in d1 and nominal not in d1
    assert d1.replace(other, nominal) == d0
