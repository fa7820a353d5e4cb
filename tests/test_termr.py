"""Bench termr's measurement (benches/termr.py): the pad resistance from the
run's voltages, its deck's connections, and the inputs that must fail."""
import pytest

import termr

FLAT = ".subckt txout m0 m0b p0 t0 vbn padp padn vdd vss\n.ends txout\n"


def figs(padp=0.4, padn=0.8):
    return {"v_vdd": 1.8, "drop_padp": padp, "drop_padn": padn}


def test_known_answer_and_factor_two():
    f = figs()
    assert termr.resistance(f, "padp") == pytest.approx(50.0)     # 0.4 V / 8 mA
    assert termr.resistance(f, "padn") == pytest.approx(100.0)    # twice the drop
    assert termr.resistance(f, "padp", i_pad=16e-3) == pytest.approx(25.0)


def test_report_reads_a_log_and_keeps_the_pads_apart():
    log = "noise line\nv_vdd = 1.8\ndrop_padp = 0.4\ndrop_padn = 0.8\n"
    out = termr.report(log)
    assert out[0] == "padp_ohm = 50.0000" and out[1] == "padn_ohm = 100.0000"
    swapped = termr.report("v_vdd = 1.8\ndrop_padp = 0.8\ndrop_padn = 0.4\n")
    assert swapped[0] == "padp_ohm = 100.0000" and swapped[1] == "padn_ohm = 50.0000"


def test_missing_or_wrong_signed_input_fails():
    with pytest.raises(termr.TermError, match="drop_padn missing"):
        termr.report("v_vdd = 1.8\ndrop_padp = 0.4\n")
    with pytest.raises(termr.TermError, match="drop_padp missing"):
        termr.resistance({"v_vdd": 1.8}, "padp")
    with pytest.raises(termr.TermError, match="not a termination"):
        termr.resistance(figs(padp=0.0), "padp")
    with pytest.raises(termr.TermError, match="not a termination"):
        termr.resistance(figs(padp=-0.1), "padp")
    with pytest.raises(termr.TermError, match="drop_padp missing"):
        termr.report("v_vdd = 1.8\ndrop_padp = garbled\ndrop_padn = 0.4\n")


def test_deck_ties_every_other_port_to_ground():
    p = termr.ports(FLAT)
    assert p == ["m0", "m0b", "p0", "t0", "vbn", "padp", "padn", "vdd", "vss"]
    d = termr.deck("h.spice", "n.spice", 1.71, p)
    assert "xtx 0 0 0 0 0 padp padn vdd 0 txout" in d
    assert "vsup vdd 0 1.71" in d and "ipadp padp 0 0.008" in d and "ipadn padn 0 0.008" in d
    assert "let drop_padn = v(vdd) - v(padn)" in d
    with pytest.raises(termr.TermError, match="no port padn"):
        termr.ports(FLAT.replace(" padn", ""))
    with pytest.raises(termr.TermError, match="no .subckt txout"):
        termr.ports(".subckt other a b\n.ends\n")
