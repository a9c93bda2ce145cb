# ------------------------------------------------------------------
# test_retime_deck.py  retime deck against the blocks it copies
# ------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "retime.sp"


def cards(text):
    """Element lines with continuations joined, comments and spacing dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"[$;].*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [" ".join(line.split()) for line in lines]


def subckt(text, name):
    body = []
    inside = False
    for card in cards(text):
        if card.lower().startswith(f".subckt {name} "):
            inside = True
            continue
        if inside and card.lower().startswith(".ends"):
            return body
        if inside:
            body.append(card)
    raise AssertionError(f"no subcircuit {name}")


def top(text):
    depth = 0
    found = []
    for card in cards(text)[1:]:
        word = card.split()[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            found.append(card)
    return found


def deck():
    return DECK.read_text()


def test_reference_is_clock_chain_with_its_own_cmos_reset():
    chain = subckt((ROOT / "ip" / "clock_chain.sp").read_text(), "clock_chain")
    expected = [re.sub(r"^(xcmosdiv \S+) rst ", r"\1 rstcmos ", card) for card in chain]
    assert subckt(deck(), "retime_reference") == expected


def test_copy_holds_clock_chain_without_its_cmos_divider():
    chain = [card for card in subckt((ROOT / "ip" / "clock_chain.sp").read_text(), "clock_chain")
             if not card.startswith("xcmosdiv ")]
    copy = subckt(deck(), "retime_copy")
    for card in chain:
        assert card in copy
    assert not any(card.startswith("xcmosdiv ") for card in copy)


def test_delay_rppd_as_in_the_serializer():
    serializer = [card for card in cards((ROOT / "ip" / "serializer.sp").read_text()) if card.startswith("xrd84")]
    assert len(serializer) == 2
    assert [card for card in subckt(deck(), "retime_copy") if card.startswith("xrd84")] == serializer
    grounded = [card.replace(" vss ", " 0 ") for card in serializer]
    assert [card for card in top(deck()) if card.startswith("xrd84")] == grounded


def test_shift_moves_the_copy_feed_and_reset_only():
    cards_top = top(deck())
    shifted = [card.split()[0] for card in cards_top if "copy_start" in card and not card.startswith(".")]
    assert sorted(shifted) == ["bclk1", "vrst1"]
    assert not any("shift" in card for card in cards_top if not card.startswith("."))
    assert not any(re.match(r"\.param\s+shift\s*=", card) for card in cards(deck()))
    assert ".include retime_shift.spi" in cards(deck())
    assert ".include retime_start.spi" in cards(deck())


def test_blocks_come_from_their_files():
    included = [card.split()[1] for card in cards(deck()) if card.startswith(".include ../ip/")]
    for path in included:
        assert (ROOT / "bench" / path).exists()
    names = {Path(path).stem for path in included}
    assert names == {"clock_receiver", "cml_latch", "cml_divider", "cml_to_cmos", "cmos_divider",
                     "mux4_cmos", "cmos_to_cml", "ser2"}


def test_bit_check_vectors_are_saved_and_written():
    text = deck()
    control = text[text.index(".control"):text.index(".endc")]
    control = re.sub(r"\n\s*\+", " ", control)
    saved = set(re.search(r"^\s*save (.*)$", control, re.M).group(1).split())
    written = re.search(r"^\s*wrdata waves.dat (.*)$", control, re.M).group(1).split()
    assert saved == set(written)
    needed = {"ck1g25", "ck312", "d1g25p", "d1g25n"}
    needed |= {f"xc1.{net}" for net in ("ck1g25", "qa", "qb", "cmlap", "cmlan", "cmlbp", "cmlbn", "halfp", "halfn",
                                        "ck2g5p", "ck2g5n", "x84.a1p", "x84.a1n", "x84.b1p", "x84.b1n",
                                        "x42.a1p", "x42.a1n", "xcella.h0", "xcella.f0", "xcella.m")}
    assert {f"v({net})" for net in needed} <= saved
