"""benches/run_block.py writes a block deck: the corner's header, the cells the
deck's '* cells:' line names, then the deck; --seed N switches the kit's
mismatch on with that seed (no ngspice run here)."""
import os

import run_block

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "blocks", "ckdly_tb.sp")


def test_deck_without_mismatch(tmp_path):
    text = open(run_block.build(DECK, "tt_1v80_25C", str(tmp_path))).read()
    assert "MC_MM_SWITCH=0" in text and "MC_MM_SWITCH=1" not in text
    for cell in ("ckbuf", "ckdly", "bias", "dccbias", "dcc"):
        assert f".subckt {cell} " in text
    assert text.index(".subckt ckdly ") < text.index("xdut di do")


def test_deck_with_mismatch_seed(tmp_path):
    text = open(run_block.build(DECK, "tt_1v80_25C", str(tmp_path), seed=4)).read()
    assert text.splitlines()[0].endswith("mismatch seed 4")
    assert "MC_MM_SWITCH=1" in text and ".option seed=4" in text
