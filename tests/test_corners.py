"""Model headers of the corners and of the cross corners."""
import pytest

import corners
import crosscorner


def test_corners_come_from_the_limits_file():
    assert set(corners.CORNERS) == {"tt_1v80_25C", "ss_1v71_85C", "ff_1v89_0C"}
    assert corners.CORNERS["ss_1v71_85C"][:4] == ("ss", 1.71, 85.0, "high")


def test_headers_and_cross_corners():
    h = corners.header("ss_1v71_85C", seed=3)
    assert "parameters_fet_ss" in h and "res_high__cap_high" in h and ".temp 85" in h
    assert ".option seed=3" in h and "MC_MM_SWITCH=0" in h
    assert "MC_MM_SWITCH=1" in corners.header("tt_1v80_25C", mismatch=True)
    x = crosscorner.header("ss_1v71_85C_rlow")
    assert "parameters_fet_ss" in x and "res_low__cap_low" in x and ".param vdd=1.71" in x
    y = crosscorner.header("ff_1v89_0C_rhigh")
    assert "parameters_fet_ff" in y and "res_high__cap_high" in y


def test_unknown_corners_fail():
    with pytest.raises(KeyError):
        corners.header("nokit_corner")
    with pytest.raises(KeyError):
        crosscorner.header("tt_1v80_25C_rlow")
