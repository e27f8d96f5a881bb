import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [str(ROOT / "benches" / "loop_logic.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run_bench(tmp_path):
    image = tmp_path / "loop_logic_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "loop_logic_tb", "-o", str(image),
         str(ROOT / "tests" / "loop_logic_tb.sv"), *SOURCES],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)


def test_wrapper_presets_the_tracking_state(tmp_path):
    run = run_bench(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    tally = re.search(r"^loop_logic_failures = (\d+)$", run.stdout, re.M)
    assert tally, run.stdout
    assert tally.group(1) == "0", run.stdout


def test_wrapper_checks_gear_and_gain(tmp_path):
    # iverilog sets no parameter below the top, so each case edits a copy of the testbench
    bench = (ROOT / "tests" / "loop_logic_tb.sv").read_text()
    for old, new in ((".KI         (12)", ".KI         (10)"), (".HIGH_COUNT (415)", ".HIGH_COUNT (405)")):
        assert old in bench
        case = tmp_path / "case_tb.sv"
        case.write_text(bench.replace(old, new))
        image = tmp_path / "case.vvp"
        compiled = subprocess.run([tool("iverilog"), "-g2012", "-s", "loop_logic_tb", "-o", str(image),
                                   str(case), *SOURCES], capture_output=True, text=True, timeout=120)
        assert compiled.returncode == 0, compiled.stderr
        run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
        assert run.returncode != 0, run.stdout
        assert "loop_logic_failures = 0" not in run.stdout
