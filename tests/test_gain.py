import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import gain  # noqa: E402

FREF = 250e6


def reset_branch(text):
    match = re.search(r"if \(!rst_n\) begin(.*?)end else begin", text, re.S)
    if not match:
        raise AssertionError("no reset branch in the register block")
    return match.group(1)


# the logic's own constants

def test_target_is_the_register_reset_value():
    branch = reset_branch((ROOT / "rtl" / "register_block.sv").read_text())
    values = re.findall(r"gain_target\s*<=\s*8'd(\d+)\s*;", branch)
    assert len(values) == 1
    assert int(values[0]) == gain.GAIN_TARGET


def test_table_length_and_divide_are_the_sequencer_ones():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    cycles = re.search(r"TABLE_CYCLES\s*=\s*\d+'d(\d+)\s*;", text)
    divide = re.search(r"TABLE_N\s*=\s*\d+'d(\d+)\s*;", text)
    assert cycles and divide
    assert int(cycles.group(1)) == gain.TABLE_CYCLES
    assert int(divide.group(1)) == gain.TABLE_N


# gain rule, the cases of the logic's unit testbench

@pytest.mark.parametrize("slope, target, expected", [
    (25, 35, 7), (35, 35, 4), (49, 35, 2), (82, 35, 0), (70, 35, 0), (40, 35, 3),
    (1, 35, 7), (0, 35, 4), (-5, 35, 4), (35, 70, 7), (35, 10, 0),
])
def test_gain_rule_matches_the_testbench(slope, target, expected):
    assert gain.gain_for(slope, target) == expected


def test_gain_is_nearest_to_target():
    for slope in range(1, 200):
        for target in (10, 35, 64, 120):
            chosen = gain.gain_for(slope, target)
            errors = [abs(slope * (3 + k) / 7 - target) for k in range(8)]
            assert errors[chosen] <= min(errors) + 1e-9


def test_default_target_is_64():
    assert gain.gain_for(31) == 7
    assert gain.gain_for(31, 35) == 5
    assert gain.gain_for(64) == 4
    assert gain.gain_for(150) == 0


@pytest.mark.parametrize("slope, target", [(2.5, 35), (True, 35), ("31", 35), (None, 35), (3000, 35),
                                           (31, 256), (31, -1), (31, 35.0)])
def test_garbled_slope_or_target_fails(slope, target):
    with pytest.raises(gain.GainError):
        gain.gain_for(slope, target)


# counts

def test_count_known_answers():
    # band 11 at tt: 385 and 416 in the design notes
    assert gain.table_count(3.8491e9, FREF) == 385
    assert gain.table_count(4.1555e9, FREF) == 416
    assert gain.table_count(4.0e9, FREF) == 400
    assert gain.table_count(4.0e9, 2 * FREF) == 200
    assert gain.table_count(3.2049e9, FREF) == 320
    assert gain.table_count(3.2051e9, FREF) == 321


def test_band_gain_order():
    assert gain.band_gain(385, 416) == 7
    assert gain.band_gain(385, 416, 35) == 5
    # swapped counts give a falling band, which keeps the middle code
    assert gain.band_gain(416, 385, 35) == 4
    assert gain.band_gain(300, 349, 35) == 2
    assert gain.band_gain(349, 300, 35) == 4


def test_ring_gain_from_frequencies():
    result = gain.ring_gain(3.8491e9, 4.1555e9, FREF)
    assert result == {"counts": (385, 416), "slope": 31, "gain": 7}
    assert gain.ring_gain(3.0e9, 4.0e9, FREF)["gain"] == 1
    assert gain.ring_gain(3.0e9, 4.5e9, FREF)["gain"] == 0
    assert gain.ring_gain(4.0e9, 3.0e9, FREF)["gain"] == 4


@pytest.mark.parametrize("low, high", [(385, 416.0), (-1, 416), (385, 2048), (None, 416), ("385", 416),
                                       (385, math.nan)])
def test_garbled_count_fails(low, high):
    with pytest.raises(gain.GainError):
        gain.band_gain(low, high)


@pytest.mark.parametrize("frequency, fref", [(math.nan, FREF), (-4e9, FREF), (0.0, FREF), (4e9, 0.0),
                                             (21e9, FREF), (math.inf, FREF), ("4e9", FREF), (None, FREF)])
def test_garbled_frequency_fails(frequency, fref):
    with pytest.raises(gain.GainError):
        gain.table_count(frequency, fref)
