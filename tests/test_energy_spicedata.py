"""Energy per bit and the ngspice table reader."""
import numpy as np
import pytest

from lanemeas import energy, spicedata


def test_energy_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    i = np.full_like(t, 0.1)          # 100 mA at 1.8 V = 180 mW
    vref = np.full_like(t, 0.8)
    e = energy.energy_pj_per_bit(t, i, 1.8, vref, 100e-6, 1e-9, 9e-9)
    assert e == pytest.approx((0.18 + 80e-6) / 8e9 * 1e12, rel=1e-9)   # 22.51 pJ
    # a current that steps from 50 to 150 mA halfway averages to 100 mA over
    # the window, and only over the window: outside it the current is ignored
    step = np.where(t < 5e-9, 0.05, 0.15)
    assert energy.mean_over(t, step, 3e-9, 7e-9) == pytest.approx(0.1, rel=1e-2)
    assert energy.mean_over(t, step, 6e-9, 9e-9) == pytest.approx(0.15, rel=1e-9)


def test_energy_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        energy.energy_pj_per_bit(t, -np.ones_like(t), 1.8, t * 0, 0, 0, 1e-9)
    with pytest.raises(ValueError):
        energy.energy_pj_per_bit(t, np.ones_like(t), 1.8, t * 0, 0, 0, 2e-9)


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(a) i(vdd)\n 0 1 2\n 1e-12 1.5 2.5\n 2e-12 2 3\n")
    d = spicedata.read_wrdata(p, need=["v(a)"])
    assert list(d["v(a)"]) == [1, 1.5, 2]
    assert d["time"][2] == 2e-12


@pytest.mark.parametrize("text", [
    "",                                           # empty
    " time v(a)\n 0 1\n",                         # one row only
    " 0 1\n 1 2\n 2 3\n",                         # no header
    " time v(a)\n 0 1\n 1 x\n 2 3\n",              # garbled number
    " time v(a)\n 0 1\n 1 2 3\n 2 3\n",            # wrong column count
    " time v(a)\n 0 1\n 0 2\n 1 3\n",              # scale does not increase
    " time v(a)\n 0 1\n 1 nan\n 2 3\n",            # non-finite
])
def test_read_wrdata_rejects(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(spicedata.DataError):
        spicedata.read_wrdata(p)


def test_read_wrdata_missing_file_and_vector(tmp_path):
    with pytest.raises(spicedata.DataError):
        spicedata.read_wrdata(tmp_path / "none.txt")
    p = tmp_path / "w.txt"
    p.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    with pytest.raises(spicedata.DataError):
        spicedata.read_wrdata(p, need=["v(b)"])


def test_farend_share_known_value_and_sign():
    from lanemeas import energy
    t = np.linspace(0, 10e-9, 1001)
    # each pad at 1.5 V, each far-end node at 1.6 V below a 1.8 V supply through
    # 50 ohm: 4 mA a leg, 2 x 1.5 V x 4 mA = 12 mW, / 8 Gb/s = 1.5 pJ/bit
    one = np.ones_like(t)
    e = energy.farend_share_pj_per_bit(t, 1.5 * one, 1.5 * one, 1.6 * one, 1.6 * one,
                                       1.8, 50.0, 1e-9, 9e-9)
    assert abs(e - 1.5) < 1e-9
    # unequal legs in both orders give the same sum
    a = energy.farend_share_pj_per_bit(t, 1.5 * one, 1.4 * one, 1.6 * one, 1.7 * one, 1.8, 50.0, 1e-9, 9e-9)
    b = energy.farend_share_pj_per_bit(t, 1.4 * one, 1.5 * one, 1.7 * one, 1.6 * one, 1.8, 50.0, 1e-9, 9e-9)
    assert abs(a - b) < 1e-12 and abs(a - (1.5 * 4e-3 + 1.4 * 2e-3) / 8e9 * 1e12) < 1e-9
    # current flowing the wrong way (far end above its own supply) is refused
    import pytest
    with pytest.raises(ValueError):
        energy.farend_share_pj_per_bit(t, 1.5 * one, 1.5 * one, 1.9 * one, 1.9 * one, 1.8, 50.0, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        energy.farend_share_pj_per_bit(t, 1.5 * one, 1.5 * one, 1.6 * one, 1.6 * one, 1.8, 50.0, 9e-9, 20e-9)
