import json
import math

import pytest

from bench_modules import ROOT, load


cosim = load("logic_cosim", "benches/logic_cosim.py")
bench = load("logic_bench", "benches/logic.py")
PERIOD = 4e-9


class Rows:
    """A Loop stand-in holding rows."""

    def __init__(self, rows):
        self.rows = rows

    frequency_error = cosim.Loop.frequency_error
    phase_errors = cosim.Loop.phase_errors


def row(cycle, **values):
    base = {"cycle": cycle, "time": cycle * PERIOD, "frequency": 4e9, "target_n": 16, "min_phase": math.inf,
            "rising": [], "gate_en": 0, "locked": 0, "dvfs_ack": 0, "req": 1, "req_n": 16, "div_n": 16,
            "gate_closed": 1}
    base.update(values)
    return base


def test_relock_time_runs_to_the_end_of_the_last_period_outside_one_percent():
    frequencies = [2.0e9] * 10 + [3.95e9] * 5 + [3.97e9] + [4.0e9] * 20
    rows = Rows([row(i, frequency=f) for i, f in enumerate(frequencies)])
    # 3.95 GHz is 1.25 % low, 3.97 GHz is 0.75 %
    assert cosim.relock_time(rows, 0) == pytest.approx(15 * PERIOD)
    assert cosim.relock_time(rows, 20) == 0.0
    high = Rows([row(i, frequency=f) for i, f in enumerate([6e9] * 3 + [4.05e9] * 2 + [4e9] * 5)])
    assert cosim.relock_time(high, 0) == pytest.approx(5 * PERIOD)


def test_every_step_takes_each_ordered_pair_once():
    order = cosim.every_step(list(range(8, 17)))
    pairs = list(zip(order, order[1:]))
    assert len(pairs) == 72 and len(set(pairs)) == 72
    assert all(a != b for a, b in pairs)


@pytest.mark.parametrize("values, good", [
    ({"dvfs_ack": 1, "locked": 1, "gate_en": 1}, True),
    ({"dvfs_ack": 1, "locked": 1, "gate_en": 1, "req_n": 9}, False),
    ({"dvfs_ack": 1, "locked": 1, "gate_en": 0}, False),
    ({"dvfs_ack": 1, "locked": 1, "gate_en": 1, "req": 0}, False),
    ({"dvfs_ack": 0, "locked": 0, "gate_en": 0, "req_n": 9}, True),
])
def test_ack_rule(values, good):
    check = cosim.Check()
    cosim.ack_rule(Rows([row(0), row(1, **values)]), check)
    assert check.items[0]["pass"] is good


@pytest.mark.parametrize("wait, good", [(64, True), (63, False)])
def test_gate_opens_after_64_cycles_of_lock(wait, good):
    rows = [row(i) for i in range(10)] + [row(10 + i, locked=1) for i in range(wait)]
    rows += [row(10 + wait + i, locked=1, gate_en=1) for i in range(5)]
    check = cosim.Check()
    cosim.gate_waits_for_lock(Rows(rows), check)
    assert [item["pass"] for item in check.items] == [True, good]


def test_gate_open_without_lock_fails():
    rows = [row(0), row(1, gate_en=1), row(2, locked=1, gate_en=1)]
    check = cosim.Check()
    cosim.gate_waits_for_lock(Rows(rows), check)
    assert check.items[0]["pass"] is False


def test_phase_errors_take_the_nearest_feedback_edge_either_side():
    rows = [row(0, rising=[0.2e-9])]
    rows += [row(i, rising=[i * PERIOD + 15e-12 * (-1) ** i]) for i in range(1, 6)]
    errors = Rows(rows).phase_errors(5)
    assert errors == pytest.approx([15e-12 * (-1) ** i for i in range(1, 6)], abs=1e-15)


def test_tally_counts_failed_checks_and_empty_cases():
    records = [
        {"case": "a", "corner": "tt", "checks": [{"check": "x", "pass": True, "detail": ""},
                                                  {"check": "y", "pass": False, "detail": "3 ps"},
                                                  {"check": "z", "pass": False, "detail": ""}],
         "cycles": 10, "cpu_s": 0.1},
        {"case": "b", "corner": "tt", "checks": [], "cycles": 0, "cpu_s": 0.0},
        {"case": "c", "corner": "tt", "checks": [{"check": "x", "pass": True, "detail": ""}], "cycles": 1, "cpu_s": 0.0},
    ]
    assert bench.tally(records) == 3


@pytest.mark.parametrize("text, value", [("reset_unknowns = 0\n", [0]), ("x\nreset_unknowns = 3\n", [3]),
                                         ("reset_unknowns = \n", []), ("done\n", [])])
def test_reset_line(text, value):
    assert [int(v) for v in bench.RESET_LINE.findall(text)] == value


def test_chosen_cases():
    assert bench.chosen_cases([]) == list(bench.CASES)
    assert bench.chosen_cases(["cooling_n8@tt", "heating_n8@ff_cold"]) == ["cooling_n8@tt", "heating_n8@ff_cold"]
    for bad in (["cooling_n8"], ["cooling_n8@nokit"], ["@tt"], ["a b@tt"], ["cooling_n8@tt@tt"]):
        with pytest.raises(bench.BenchError):
            bench.chosen_cases(bad)


def test_drift_cases_run_apart():
    assert bench.chosen_cases(["--drift"]) == ["heating_n16@tt", "drift@tt"]
    assert not set(bench.DRIFT_CASES) & set(bench.CASES)
    with pytest.raises(bench.BenchError):
        bench.chosen_cases(["--drift", "drift@tt"])


def test_chosen_cases_take_a_band_table_corner():
    assert bench.chosen_cases(["edge_band_n9@ff_hot"]) == ["edge_band_n9@ff_hot"]
    with pytest.raises(bench.BenchError):
        bench.chosen_cases(["edge_band_n9@ss_cold"])


def test_band_table_fit_takes_the_table_over_its_base():
    table = ROOT / "tests" / "cases" / "band_table_ff_hot.json"
    fit = bench.plant.parse_fit(bench.band_table_fit(table))
    base = bench.plant.load_fit(ROOT / "tests" / "cases" / "model_fit_ff_cold.json")
    assert fit.corner == "ff_hot"
    assert fit.code_frequency(0, 0) == pytest.approx(2.208e9)
    assert fit.code_frequency(0, 64) == pytest.approx(2.660e9)
    assert fit.code_frequency(15, 127) == pytest.approx(8.228e9)
    assert fit.measured == set(range(16))
    assert list(fit.dac_vc) == list(base.dac_vc)
    assert fit.r_l == base.r_l and fit.duty[15] == base.duty[11]


def test_band_table_fit_refuses_a_missing_band(tmp_path):
    table = json.loads((ROOT / "tests" / "cases" / "band_table_ff_hot.json").read_text())
    del table["bands_ghz"]["7"]
    (tmp_path / "model_fit_ff_cold.json").write_text((ROOT / "tests" / "cases" / "model_fit_ff_cold.json").read_text())
    (tmp_path / "table.json").write_text(json.dumps(table))
    with pytest.raises(bench.plant.FitError):
        bench.band_table_fit(tmp_path / "table.json")


def test_case_groups_start_the_longest_first():
    every = list(bench.CASES) + list(bench.DRIFT_CASES)
    groups = bench.case_groups(every, 4)
    assert groups[0] == ["heating_n16@tt"]
    assert groups[1][0] == "drift@tt"
    assert sorted(case for group in groups for case in group) == sorted(every)
    for group in groups:
        costs = [bench.CASE_CPU_S.get(case.split("@")[0], bench.SHORT_CASE_S) for case in group]
        assert costs == sorted(costs, reverse=True)


def test_case_groups_keep_the_order_of_equal_cases():
    assert bench.case_groups(["a@tt", "b@tt", "c@tt"], 4) == [["a@tt"], ["b@tt"], ["c@tt"]]
    assert bench.case_groups(["a@tt", "drift@tt", "b@tt"], 2) == [["drift@tt"], ["a@tt", "b@tt"]]


def test_run_cases_refuses_a_missing_fit(tmp_path):
    with pytest.raises(Exception) as caught:
        bench.run_cases(["startup_n16@tt"], {"tt": tmp_path / "absent.json"}, tmp_path)
    assert "absent" in str(caught.value) or "fit" in str(caught.value)
    with pytest.raises(bench.BenchError):
        bench.run_cases(["startup_n16@ss_hot"], {"tt": tmp_path / "absent.json"}, tmp_path)


def test_tap_word_packs_offsets_and_levels():
    start = 1000
    word = cosim.tap_word([(1.1e-9, 1), (1.6e-9, 0), (3.0e-9, 1)], start)
    fields = [(word >> (16 * index)) & 0xFFFF for index in range(3)]
    assert fields == [100 | 0x8000, 600, 2000 | 0x8000]
    assert word >> 48 == 0


def test_tap_word_keeps_edges_inside_the_period():
    word = cosim.tap_word([(0.5e-9, 1), (6.0e-9, 0)], 1000)
    assert word & 0xFFFF == 0x8000
    assert (word >> 16) & 0x7FFF == cosim.PERIOD_PS - 2


@pytest.mark.parametrize("taps", [[(float("nan"), 1)], [(1e-9, 2)], [("x", 1)], [(2e-9, 1), (1.5e-9, 0)],
                                  [(1e-9 + index * 1e-11, index % 2) for index in range(cosim.TAP_EDGES + 1)]])
def test_tap_word_refuses_garbled_or_too_many_edges(taps):
    with pytest.raises(ValueError):
        cosim.tap_word(taps, 0)


@pytest.mark.parametrize("last, flagged, fref, periods", [
    (1.0e-6, 1.026e-6, cosim.FREF, 6.5),
    (0.0, 8e-9, 1e9, 8.0),
])
def test_flag_periods(last, flagged, fref, periods):
    assert cosim.flag_periods(last, flagged, fref) == pytest.approx(periods, rel=1e-9)


@pytest.mark.parametrize("last, flagged, fref", [
    (1.026e-6, 1.0e-6, cosim.FREF), (1e-6, 1e-6, cosim.FREF), (None, 1e-6, cosim.FREF), ("0", 1e-6, cosim.FREF),
    (0.0, math.nan, cosim.FREF), (0.0, math.inf, cosim.FREF), (True, 1e-6, cosim.FREF), (0.0, 1e-6, 0.0),
])
def test_flag_periods_refuses_a_flag_before_the_edge_or_garbled_times(last, flagged, fref):
    with pytest.raises(ValueError):
        cosim.flag_periods(last, flagged, fref)


@pytest.mark.parametrize("frequencies, worst", [
    ([4.004e9, 3.98e9], 0.5), ([3.98e9, 4.004e9], 0.5),
    ([3.996e9, 4.02e9], 0.5), ([4.02e9, 3.996e9], 0.5),
    ([3.98e9], 0.5), ([4.0e9, 4.0e9], 0.0), ([0.0], 100.0),
])
def test_hold_error_takes_the_worst_of_either_sign(frequencies, worst):
    assert cosim.hold_error_pct(frequencies, 4e9) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("frequencies, target", [
    ([], 4e9), (None, 4e9), ("4e9", 4e9), ([4e9, math.nan], 4e9), ([4e9, None], 4e9), ([-4e9], 4e9),
    ([4e9], 0.0), ([4e9], math.inf),
])
def test_hold_error_refuses_missing_or_garbled_input(frequencies, target):
    with pytest.raises(ValueError):
        cosim.hold_error_pct(frequencies, target)


@pytest.mark.parametrize("celsius, scale", [(-40, 1.05005), (25, 1.0), (125, 0.923)])
def test_temperature_scale(celsius, scale):
    assert cosim.temperature_scale(celsius) == pytest.approx(scale, abs=1e-9)


def ramp_row(cycle, band, dac=64, locked=1, gate_en=1, gate_closed=0, error=0):
    return {"cycle": cycle, "fast": band // 8, "trim": band % 8, "dac": dac, "locked": locked, "gate_en": gate_en,
            "gate_closed": gate_closed, "error": error}


def lock_run(start, count, band, last_dac=64):
    return [ramp_row(start + i, band) for i in range(count - 1)] + [ramp_row(start + count - 1, band, last_dac)]


def relock_window(start, length, band, to_band, step_at=3):
    """length cycles out of lock, the gate reported closed from the second, the band moving at step_at."""
    rows = [ramp_row(start + i, band if i < step_at else to_band, locked=0, gate_en=0, gate_closed=int(i >= 1))
            for i in range(length)]
    return rows + [ramp_row(start + length, to_band)]


def two_steps(first, second, sense=1, band=10, edge=112, jump=1):
    """Lock, two relock windows of first and second cycles with a trim step each, lock."""
    middle, last = band + sense, band + sense + jump * sense
    rows = lock_run(0, 10, band, edge)
    rows += relock_window(10, first, band, middle)
    rows += lock_run(11 + first, 10, middle, edge)
    rows += relock_window(21 + first, second, middle, last)
    return rows + lock_run(22 + first + second, 5, last)


def judged(rows, sense=1, limit=cosim.RELOCK_LIMIT):
    watch = cosim.TrimWatch(sense)
    for row in rows:
        watch.see(row)
    check = cosim.Check()
    figures = watch.judge(check, limit)
    return figures, {item["check"]: item["pass"] for item in check.items}


@pytest.mark.parametrize("first, second", [(30, 50), (50, 30)])
def test_trim_watch_counts_steps_and_the_longest_relock(first, second):
    figures, checks = judged(two_steps(first, second))
    assert all(checks.values()), checks
    assert figures["trim_steps"] == 2
    assert figures["relock_us"] == pytest.approx(50 / cosim.FREF * 1e6)


def test_trim_watch_down():
    figures, checks = judged(two_steps(30, 40, sense=-1, edge=15), sense=-1)
    assert all(checks.values()), checks
    assert figures["trim_steps"] == 2


def failed(checks):
    return sorted(name for name, passed in checks.items() if not passed)


def test_trim_watch_wrong_direction():
    assert failed(judged(two_steps(30, 40, sense=-1, edge=112))[1]) == ["every trim step by one band up"]
    assert failed(judged(two_steps(30, 40, edge=15), sense=-1)[1]) == ["every trim step by one band down"]


@pytest.mark.parametrize("sense, edge, good", [(1, 112, True), (1, 111, False), (-1, 16, True), (-1, 17, False)])
def test_trim_watch_takes_a_lock_lost_only_at_the_dac_code_of_a_drift_step(sense, edge, good):
    checks = judged(two_steps(30, 40, sense=sense, edge=edge), sense=sense)[1]
    assert failed(checks) == ([] if good else [f"lock lost only for a code past {111 if sense > 0 else 16}"])


def test_trim_watch_relock_limit():
    assert failed(judged(two_steps(30, 41), limit=40)[1]) == ["every relock within 40 cycles"]
    assert not failed(judged(two_steps(30, 40), limit=40)[1])
    rows = two_steps(30, 40)[:-6]
    assert failed(judged(rows)[1]) == ["every relock within 20000 cycles"]


def test_trim_watch_error_flag():
    rows = two_steps(30, 40)
    rows[-1]["error"] = 1
    assert failed(judged(rows)[1]) == ["no error flag"]


def test_trim_watch_steps_by_two_or_in_lock_or_under_an_open_gate():
    assert failed(judged(two_steps(30, 40, jump=2))[1]) == ["every trim step by one band up"]
    rows = two_steps(30, 40) + [ramp_row(200, 13)]
    assert failed(judged(rows)[1]) == ["gate reported closed before every trim step",
                                       "one trim step in each relock window, none in lock"]
    rows = lock_run(0, 10, 10, 112) + relock_window(10, 30, 10, 11, step_at=1) + lock_run(41, 5, 11)
    assert failed(judged(rows)[1]) == ["gate reported closed before every trim step"]


def test_trim_watch_without_a_step_fails_only_where_one_is_needed():
    watch = cosim.TrimWatch(1)
    for row in lock_run(0, 10, 10):
        watch.see(row)
    check = cosim.Check()
    assert watch.judge(check)["trim_steps"] == 0
    assert failed({item["check"]: item["pass"] for item in check.items}) == [
        "the trim steps, since the start band cannot hold N over the ramp"]
    check = cosim.Check()
    watch.judge(check, needed=False)
    assert all(item["pass"] for item in check.items)


@pytest.mark.parametrize("band, n, holds", [(2, 8, True), (1, 8, True), (10, 16, False), (12, 16, False)])
def test_band_holds_over_the_ramp(band, n, holds):
    fit = cosim.plant.load_fit(ROOT / "tests" / "cases" / "model_fit_tt.json")
    scales = (cosim.temperature_scale(-40), cosim.temperature_scale(125))
    assert cosim.band_holds(fit, band, n, scales) is holds
    assert cosim.band_holds(fit, band, n, scales[::-1]) is holds
    # at 25 C alone both 16 bands reach their N
    assert cosim.band_holds(fit, band, n, [1.0]) is True


def test_band_holds_refuses_missing_or_garbled_scales():
    fit = cosim.plant.load_fit(ROOT / "tests" / "cases" / "model_fit_tt.json")
    for scales in ([], [0.0], [-1.0], [math.nan], ["1"]):
        with pytest.raises(ValueError):
            cosim.band_holds(fit, 2, 8, scales)


def test_trim_watch_refuses_a_start_out_of_lock_or_no_rows():
    with pytest.raises(ValueError):
        cosim.TrimWatch(1).see(ramp_row(0, 10, locked=0))
    with pytest.raises(ValueError):
        cosim.TrimWatch(0)
    with pytest.raises(ValueError):
        cosim.TrimWatch(1).judge(cosim.Check())
