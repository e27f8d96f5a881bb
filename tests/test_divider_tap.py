from pathlib import Path

import pytest

from bench_modules import printed_figure

ROOT = Path(__file__).resolve().parents[1]
F_IN = 4.8e9


def tap_block():
    text = (ROOT / "benches" / "divider.sp").read_text()
    start = text.index("* tap at N = 16")
    return text[start:text.index("let bad = bad + runs_short", start)]


def tap_errors(tmp_path, source):
    deck = tmp_path / "tap.sp"
    deck.write_text(
        "tap check on a pulse\n"
        f"{source}\n"
        "Rtap tap 0 1k\n"
        ".control\n"
        "tran 1p 40n\n"
        "let vh = 0.35\n"
        "let nseg = 10\n"
        f"let fl = vector(nseg)*0 + {F_IN}\n"
        "let ts = vector(nseg + 1)*0\n"
        "let ts[9] = 20n\n"
        "let ts[10] = 40n\n"
        "let runs_short = 0\n"
        f"{tap_block()}"
        "print tap_errors\n"
        ".endc\n"
        ".end\n")
    return printed_figure(deck, "tap_errors")


def pulse(cycles):
    period = cycles / F_IN
    return f"Vtap tap 0 pulse(0 0.7 0.1n 5p 5p {period / 2 - 5e-12:.6e} {period:.6e})"


def test_tap_every_four_input_periods_passes(tmp_path):
    assert tap_errors(tmp_path, pulse(4)) == 0


@pytest.mark.parametrize("cycles", [2, 8, 3])
def test_tap_at_another_ratio_fails(tmp_path, cycles):
    assert tap_errors(tmp_path, pulse(cycles)) > 0


def test_still_tap_fails(tmp_path):
    assert tap_errors(tmp_path, "Vtap tap 0 0") == 16


def test_tap_that_stops_before_the_second_segment_fails(tmp_path):
    period = 4 / F_IN
    source = f"Vtap tap 0 pulse(0 0.7 0.1n 5p 5p {period / 2 - 5e-12:.6e} {period:.6e} 20)"
    assert tap_errors(tmp_path, source) == 8
