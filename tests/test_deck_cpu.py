import re
import resource
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["divider", "pfd", "bbpd", "gate", "bias"]


def cpu_line(name):
    lines = [line for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
             if line.startswith("shell python3") and "cpu_minutes" in line]
    assert len(lines) == 1, f"{name}.sp has {len(lines)} cpu lines"
    return lines[0]


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def printed_minutes(text):
    found = re.findall(r"^cpu_minutes = ([0-9.]+)$", text, re.MULTILINE)
    assert len(found) == 1, text[-2000:]
    return float(found[0])


def test_every_deck_has_the_same_line():
    assert len({cpu_line(name) for name in DECKS}) == 1


def test_printed_minutes_match_the_process(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc load for cpu time\n"
        "V1 a 0 pulse(0 1 0 10p 10p 100p 200p)\n"
        "R1 a b 1k\n"
        "C1 b 0 1p\n"
        ".control\n"
        "tran 0.1p 100n\n"
        f"{cpu_line('gate')}\n"
        ".endc\n"
        ".end\n"
    )
    before = children_seconds()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    spent = children_seconds() - before
    assert result.returncode == 0
    minutes = printed_minutes(result.stdout)
    assert spent > 1.0
    assert 0.85 * spent / 60 <= minutes <= 1.02 * spent / 60 + 0.001


def test_no_ngspice_parent_prints_nothing():
    command = cpu_line("gate").removeprefix("shell ")
    result = subprocess.run(["sh", "-c", command], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "cpu_minutes" not in result.stdout


@pytest.mark.parametrize("name", DECKS)
def test_line_sits_in_the_control_section(name):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    control = text[text.index("\n.control\n"):text.index("\n.endc\n")]
    assert cpu_line(name) in control
