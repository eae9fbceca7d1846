"""Tests of the short line deck against the whole line."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tools")]

import line  # noqa: E402

PORTS = {"dactap_mcbl": ["in", "out", "vpb", "b0", "b1", "b2", "vdd", "vss"],
         "dactap_phgen": ["set", "rst", "ph", "vdd", "vss"]}
INPUTS = {"dactap_mcbl": ("in",), "dactap_phgen": ("set", "rst")}
TAPS = ("t0", "t2", "t4")


def tap_loads(text):
    """Inputs that each tap drives, as sorted (cell, port) pairs."""
    loads = {tap: [] for tap in TAPS}
    for text_line in text.splitlines():
        words = text_line.split()
        if not words or words[0][:1].upper() != "X" or words[-1] not in PORTS:
            continue
        cell = words[-1]
        for port, node in zip(PORTS[cell], words[1:-1]):
            if node in loads and port in INPUTS[cell]:
                loads[node].append((cell, port))
    return {tap: sorted(found) for tap, found in loads.items()}


def short_deck():
    return line.line_deck(1e-9, ["0 0"] * 3, "0 0.35")


def test_whole_line_taps_are_read():
    print("reading the taps of the whole line")
    whole = tap_loads((ROOT / "circuits" / "dactap_vcdl.sp").read_text())
    expected = [("dactap_mcbl", "in"), ("dactap_phgen", "rst"), ("dactap_phgen", "set")]
    assert whole == {tap: expected for tap in TAPS}


def test_short_line_taps_carry_the_whole_line_loads():
    print("comparing the short line's taps with the whole line's")
    whole = tap_loads((ROOT / "circuits" / "dactap_vcdl.sp").read_text())
    assert tap_loads(short_deck()) == whole


def test_tap_zero_without_its_pair_is_caught():
    print("dropping the pair on tap 0")
    whole = tap_loads((ROOT / "circuits" / "dactap_vcdl.sp").read_text())
    cut = "\n".join(text_line for text_line in short_deck().splitlines()
                    if not text_line.startswith(("Xgc", "Xgd")))
    loads = tap_loads(cut)
    assert loads["t0"] == [("dactap_mcbl", "in")]
    assert loads != whole
