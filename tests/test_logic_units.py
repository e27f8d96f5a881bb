import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECKS = 83


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_logic_units_bench(tmp_path):
    image = tmp_path / "logic_units_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "logic_units_tb", "-o", str(image),
         *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")),
         str(ROOT / "tests" / "logic_units_tb.sv")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    assert "warning" not in compiled.stderr, compiled.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    tally = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert tally, run.stdout
    assert int(tally.group(2)) == 0, run.stdout
    # every check of the bench, so a dropped check shows too
    assert int(tally.group(1)) == CHECKS, run.stdout
