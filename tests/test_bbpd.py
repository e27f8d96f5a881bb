import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bbpd  # noqa: E402


def sweep_text(flip_at, skew_shift=0.0, first=1):
    """A sweep log whose decision changes between cycles flip_at - 1 and flip_at."""
    lines = ["bbpd offset by a 1 ps vernier sweep, and clock to q"]
    for index in range(bbpd.CYCLES):
        skew = bbpd.FIRST_PS + index + skew_shift
        decision = first if index < flip_at else 1 - first
        lines.append(f"bbpd_point {index} {skew:.6e} {decision}")
    lines += ["clk_to_q_ps = 3.1e+01", "clk_to_q_min_ps = 3.0e+01", "q_swing_pct = 9.9e+01",
              "tend_ns = 1.02e+02"]
    return "\n".join(lines) + "\n"


# sweep

def test_a_flip_above_zero_gives_its_midpoint():
    # cycle 15 sits at +3 ps, so the change lies midway between +2 and +3
    figures = bbpd.measure(sweep_text(15, skew_shift=0.1))
    assert figures["offset_ps"] == pytest.approx(2.6)
    assert figures["flips"] == 1
    assert (figures["q_first"], figures["q_last"]) == (1, 0)


def test_a_flip_below_zero_keeps_its_sign():
    figures = bbpd.measure(sweep_text(9))
    assert figures["offset_ps"] == pytest.approx(-3.5)


def test_every_change_is_counted():
    skews, decisions = bbpd.parse_sweep(sweep_text(12))
    decisions[5] = 0
    figures = bbpd.sweep_figures(skews, decisions)
    assert figures["flips"] == 3
    assert figures["offset_ps"] == pytest.approx(-0.5)


def test_no_change_points_past_the_side_it_stayed_on():
    skews, _ = bbpd.parse_sweep(sweep_text(12))
    assert bbpd.sweep_figures(skews, [1] * bbpd.CYCLES) == {
        "offset_ps": bbpd.NO_FLIP_PS, "flips": 0, "q_first": 1, "q_last": 1}
    assert bbpd.sweep_figures(skews, [0] * bbpd.CYCLES)["offset_ps"] == -bbpd.NO_FLIP_PS


def test_points_in_any_order_are_sorted_by_cycle():
    lines = sweep_text(14).splitlines()
    shuffled = "\n".join(lines[:1] + lines[1:bbpd.CYCLES + 1][::-1] + lines[bbpd.CYCLES + 1:])
    assert bbpd.measure(shuffled)["offset_ps"] == pytest.approx(1.5)


# worst seed

def test_the_offset_farthest_from_zero_is_taken_with_its_sign():
    assert bbpd.worst_offset([0.4, -1.7]) == -1.7
    assert bbpd.worst_offset([-1.7, 0.4]) == -1.7
    assert bbpd.worst_offset([2.2, -0.3]) == 2.2
    assert bbpd.worst_offset([-0.3, 2.2]) == 2.2


def test_the_count_farthest_from_one_is_taken():
    assert bbpd.worst_flips([1, 3]) == 3
    assert bbpd.worst_flips([3, 1]) == 3
    assert bbpd.worst_flips([1, 0]) == 0
    assert bbpd.worst_flips([0, 1]) == 0


@pytest.mark.parametrize("values", [[], [0.2, float("nan")]])
def test_no_offset_fails(values):
    with pytest.raises(ValueError):
        bbpd.worst_offset(values)


def test_no_count_fails():
    with pytest.raises(ValueError):
        bbpd.worst_flips([])


# missing or garbled output

def drop_point(text, index):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"bbpd_point {index} "))


@pytest.mark.parametrize("edit", [
    lambda text: drop_point(text, 7),
    lambda text: text.replace("bbpd_point 3 -9.000000e+00 1", "bbpd_point 3 nan 1"),
    lambda text: text.replace("bbpd_point 3 -9.000000e+00 1", "bbpd_point 3 -9.000000e+00 0.5"),
    lambda text: text.replace("bbpd_point 3 -9.000000e+00 1", "bbpd_point 3 -9.000000e+00 x"),
    lambda text: text.replace("bbpd_point 3 -9.000000e+00 1", "bbpd_point 3 -1.000000e+00 1"),
    lambda text: text.replace("bbpd_point 3 -9.000000e+00 1", "bbpd_point 3 -9.900000e+00 1"),
    lambda text: text + "bbpd_point 3 -9.000000e+00 1\n",
    lambda text: text + "bbpd_point 25 1.300000e+01 0\n",
    lambda text: text.replace("tend_ns = 1.02e+02", "tend_ns = 7.0e+00"),
    lambda text: text.replace("q_swing_pct = 9.9e+01\n", ""),
    lambda text: text.replace("clk_to_q_ps = 3.1e+01", "clk_to_q_ps = nan"),
    lambda text: "",
])
def test_a_missing_or_garbled_sweep_fails(edit):
    text = edit(sweep_text(12))
    with pytest.raises(ValueError):
        bbpd.measure(text)


def test_a_sweep_twice_as_wide_fails():
    lines = sweep_text(12).splitlines()
    doubled = [line if not line.startswith("bbpd_point") else
               " ".join([line.split()[0], line.split()[1], f"{2 * float(line.split()[2]):.6e}", line.split()[3]])
               for line in lines]
    with pytest.raises(ValueError):
        bbpd.measure("\n".join(doubled))


# deck

def test_the_deck_takes_the_header_and_netlist_after_its_title():
    text = bbpd.deck_text(bbpd.DECK.read_text(), "h.sp", "n.sp")
    lines = text.splitlines()
    assert lines[1:3] == [".include h.sp", ".include n.sp"]
    assert "bbpd_point" in text
    with pytest.raises(ValueError):
        bbpd.deck_text(".include x\n", "h.sp", "n.sp")
