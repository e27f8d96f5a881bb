from pathlib import Path

import pytest

from bench_modules import printed_figure

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 0.25e-9
VDD = 0.7
# the enable's edges in the gate bench, in clk periods, starting low
ENABLE_EDGES = (8.5, 16.52, 24.75, 33.25, 41.0, 48.98, 56.48, 64.5)


def report_block():
    text = (ROOT / "benches" / "gate.sp").read_text()
    start = text.index("* closed report high")
    end = text.index("print report_errors", start)
    return text[start:end]


def report_errors(tmp_path, source):
    deck = tmp_path / "report.sp"
    deck.write_text(
        "closed report check on a source\n"
        f"{source}\n"
        "Rclosed closed 0 1k\n"
        ".control\n"
        f"tran 5p {76 * PERIOD:.6e}\n"
        f"let t0 = {PERIOD:.6e}\n"
        f"let vsup = {VDD}\n"
        "let vlo = 0.1*vsup\n"
        "let vhi = 0.9*vsup\n"
        f"{report_block()}"
        "print report_errors\n"
        ".endc\n"
        ".end\n")
    return printed_figure(deck, "report_errors")


def report(lag, inverted=False):
    """The closed report as a PWL source, following the enable lag clk periods late."""
    high, low = (0, VDD) if inverted else (VDD, 0)
    corners = [(0, high)]
    level = high
    for edge in ENABLE_EDGES:
        other = low if level == high else high
        corners += [((edge + lag) * PERIOD, level), ((edge + lag) * PERIOD + 10e-12, other)]
        level = other
    return "Vclosed closed 0 pwl(" + " ".join(f"{time:.6e} {value}" for time, value in corners) + ")"


def test_report_three_cycles_late_passes(tmp_path):
    assert report_errors(tmp_path, report(3.0)) == 0


def test_inverted_report_fails_every_window(tmp_path):
    assert report_errors(tmp_path, report(3.0, inverted=True)) == 9


@pytest.mark.parametrize("level, errors", [(0, 5), (VDD, 4)])
def test_stuck_report_fails(tmp_path, level, errors):
    assert report_errors(tmp_path, f"Vclosed closed 0 {level}") == errors


def test_report_five_cycles_late_fails(tmp_path):
    assert report_errors(tmp_path, report(5.0)) > 0
