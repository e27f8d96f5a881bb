"""The logic's pump gain rule on the band table's counts at codes 32 and 96.

gain_for is band_table.sv's gain_for, and table_count is what the
sequencer stores for a ring frequency: the div_clk edges in 400 reference
cycles at N = 16.
"""

import math

# gain_target's reset value in register_block.sv
GAIN_TARGET = 64

TABLE_N = 16
TABLE_CYCLES = 400
COUNT_MAX = 2047
TARGET_MAX = 255
SLOPE_MIN, SLOPE_MAX = -2048, 2047
GAIN_CODES = 8
MIDDLE_GAIN = 4


class GainError(ValueError):
    pass


def _whole(value, low, high, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise GainError(f"{what} {value!r} is not a whole number")
    if not low <= value <= high:
        raise GainError(f"{what} {value} is outside {low} to {high}")
    return value


def table_count(frequency, fref):
    """Count the table holds for a ring at frequency, the nearest whole count.

    The sequencer counts whole div_clk edges over exactly 400 reference
    cycles, so a count is floor(C + phase) for the ring's phase at the
    start, C = 400*f/(16*fref). That is floor(C) or the next count up, and
    the nearer of the two is the likelier.
    """
    for value, what in ((frequency, "ring frequency"), (fref, "reference frequency")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GainError(f"{what} {value!r} is not a positive frequency")
    exact = TABLE_CYCLES * frequency / (TABLE_N * fref)
    count = math.floor(exact + 0.5)
    if count > COUNT_MAX:
        raise GainError(f"a ring at {frequency / 1e9:.4f} GHz counts {count}, past the table's 11 bits")
    return count


def gain_for(slope, target=GAIN_TARGET):
    """Gain code k whose slope*(3 + k)/7 is nearest target; a slope of 0 or less keeps code 4."""
    _whole(slope, SLOPE_MIN, SLOPE_MAX, "slope")
    _whole(target, 0, TARGET_MAX, "gain target")
    if slope <= 0:
        return MIDDLE_GAIN
    return sum(1 for k in range(GAIN_CODES - 1) if 14 * target > slope * (2 * k + 7))


def band_gain(low_count, high_count, target=GAIN_TARGET):
    """Gain code for a band from its counts at codes 32 and 96."""
    _whole(low_count, 0, COUNT_MAX, "count at code 32")
    _whole(high_count, 0, COUNT_MAX, "count at code 96")
    return gain_for(high_count - low_count, target)


def ring_gain(f_low, f_high, fref, target=GAIN_TARGET):
    """Counts and gain code for a band from the ring's frequencies at codes 32 and 96."""
    counts = table_count(f_low, fref), table_count(f_high, fref)
    return {"counts": counts, "slope": counts[1] - counts[0], "gain": band_gain(*counts, target)}
