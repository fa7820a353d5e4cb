"""benches/decap_char.py reads the decap's counts from the block's own .param
lines (so the sizing figures follow the netlist), and refuses a block without
them."""
import pytest

import decap_char


def test_counts_of_the_block():
    assert decap_char.block_counts() == {"n1": 500, "n2": 2000, "nr": 43}


def test_counts_missing_fail(tmp_path):
    p = tmp_path / "decap.sp"
    p.write_text(".subckt decap vdd vss\n.param n1 = 5\n.param n2 = 7\n.ends decap\n")
    with pytest.raises(SystemExit, match="nr"):
        decap_char.block_counts(str(p))
    p.write_text(".subckt other vdd vss\n.ends other\n")
    with pytest.raises(SystemExit, match="no .subckt decap"):
        decap_char.block_counts(str(p))
