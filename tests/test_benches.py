import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

SMALL_SIGNAL = ("ac", "noise", "psrr", "cmrr", "dc", "stability")


@pytest.mark.parametrize("bench", SMALL_SIGNAL)
def test_deck_carries_current_settle_block(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count("* begin settle") == 2
    assert settle.fill(text) == text


def test_settle_block_follows_the_chain_name():
    deck = "title\n* begin settle top\n* end settle\n.control\n  * begin settle x1\n  * end settle\n.endc\n"
    filled = settle.fill(deck)
    assert "bsettle_p xservo.p 0" in filled
    assert "  let settle_err = v(out) - v(x1.vref)" in filled


def test_settle_block_without_end_fails():
    with pytest.raises(ValueError):
        settle.fill("title\n* begin settle x1\n.end\n")
