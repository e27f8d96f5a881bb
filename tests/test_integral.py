import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECKS = 36


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_integral_path_bench(tmp_path):
    image = tmp_path / "integral_path_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "integral_path_tb", "-o", str(image),
         str(ROOT / "rtl" / "integral_path.sv"), str(ROOT / "tests" / "integral_path_tb.sv")],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr

    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    tally = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert tally, run.stdout
    assert int(tally.group(2)) == 0, run.stdout
    # every check of the bench, so a dropped check shows too
    assert int(tally.group(1)) == CHECKS, run.stdout
