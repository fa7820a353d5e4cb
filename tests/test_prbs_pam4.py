"""PRBS7 and the Gray PAM4 bus map: known answers, both orders, bad input."""
import pytest

from lanemeas import pam4, prbs


def test_prbs7_period_and_balance():
    b = prbs.prbs7(254)
    assert b[:127] == b[127:]
    assert sum(b[:127]) == 64
    # no shorter period
    for p in range(1, 127):
        if 127 % p == 0 and p < 127:
            assert b[:p] * (127 // p) != b[:127]


def test_prbs7_known_start_and_recurrence():
    b = prbs.prbs7(20, seed=0x7F)
    assert b[:7] == [1] * 7
    # b[n] = b[n-7] xor b[n-6]: from all ones the 8th..10th bits are 0
    assert b[7:10] == [0, 0, 0]
    assert prbs.check_prbs7(prbs.prbs7(300)) == 0


def test_prbs7_check_counts_a_flipped_bit():
    b = prbs.prbs7(100)
    b[50] ^= 1
    assert 1 <= prbs.check_prbs7(b) <= 3


def test_prbs7_bad_seed_and_short_input():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)
    with pytest.raises(ValueError):
        prbs.check_prbs7([1, 0, 1])


def test_gray_levels_and_drives():
    assert [pam4.gray_level(s) for s in [(0, 0), (0, 1), (1, 1), (1, 0)]] == [-3, -1, 1, 3]
    for s in [(0, 0), (0, 1), (1, 1), (1, 0)]:
        m, l = pam4.drives(s)
        assert pam4.level_of_drives(m, l) == pam4.gray_level(s)
        assert pam4.level_bits(pam4.gray_level(s)) == s
    # a swapped MSB/LSB would map 01 to +1: caught
    assert pam4.level_of_drives(*pam4.drives((0, 1))) == -1


def test_bus_order():
    # symbol s has level index s % 4 so every position is distinguishable
    pairs = [(0, 0), (0, 1), (1, 1), (1, 0)]
    syms = [pairs[s % 4] for s in range(16)]
    syms[5] = (1, 0)  # symbol 5: MSB 1, LSB 1
    (w,) = pam4.bus_words(syms)
    assert w[5] == 1 and w[16 + 5] == 1
    assert w[1] == 0 and w[16 + 1] == 1      # symbol 1 = 01: MSB 0, LSB 1
    assert w[2] == 1 and w[16 + 2] == 0      # symbol 2 = 11: MSB 1, LSB 0
    assert pam4.serialiser_inputs(w, 1) == [w[1], w[5], w[9], w[13]]
    assert pam4.serialiser_inputs(w, 3, lsb=True) == [w[19], w[23], w[27], w[31]]


def test_bus_bad_input():
    with pytest.raises(ValueError):
        pam4.bus_words([(0, 0)] * 15)
    with pytest.raises(ValueError):
        pam4.bits_to_symbols([1, 0, 1])
    with pytest.raises(ValueError):
        pam4.bits_to_symbols([1, 2])
    with pytest.raises(KeyError):
        pam4.level_bits(2)
