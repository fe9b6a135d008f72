import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("settle", ROOT / "benches" / "settle.py")
settle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle)

SETTLED = ("ac", "noise", "psrr", "cmrr", "dc", "stability", "supply", "codestep")
HELD = ("tran", "tran_settings", "thd", "pinned", "range")


@pytest.mark.parametrize("bench", SETTLED + HELD)
def test_deck_carries_current_servo_blocks(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count("* begin settle") == (2 if bench in SETTLED else 1)
    assert text.count("* begin held") == (1 if bench in HELD else 0)
    assert settle.fill(text) == text


def test_settle_block_follows_the_chain_name():
    deck = "title\n* begin settle top\n* end settle\n.control\n  * begin settle x1\n  * end settle\n.endc\n"
    filled = settle.fill(deck)
    assert "bsettle_p xservo.p 0" in filled
    assert "  let settle_err = v(out) - v(x1.vref)" in filled


def test_held_block_stops_before_the_release():
    deck = "title\n.control\n* begin held x1\n* end held\n.endc\n"
    filled = settle.fill(deck)
    assert "alterparam settle_ru = $settle_trial" in filled
    assert "tran 1u 5000" not in filled


def test_settle_block_without_end_fails():
    with pytest.raises(ValueError):
        settle.fill("title\n* begin settle x1\n.end\n")
