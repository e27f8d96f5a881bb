import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINE = re.compile(r"^reset_unknowns = (\d+)$", re.M)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run_bench(tmp_path, bench):
    image = tmp_path / "logic_reset_tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", "logic_reset_tb", "-o", str(image),
         *sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")), str(bench)],
        capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)],
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_reset_leaves_no_unknown_output(tmp_path):
    output = run_bench(tmp_path, ROOT / "benches" / "logic_reset_tb.sv")
    found = LINE.findall(output)
    assert found == ["0"], output


def test_gate_never_closed_leaves_band_and_code_unknown(tmp_path):
    # band and code take their reset values only once the gate reports
    # closed, so with the report held low the bench must count them
    text = (ROOT / "benches" / "logic_reset_tb.sv").read_text()
    assert "gate_closed = 1'b1;" in text
    bench = tmp_path / "logic_reset_open_tb.sv"
    bench.write_text(text.replace("gate_closed = 1'b1;", "gate_closed = 1'b0;"))
    found = LINE.findall(run_bench(tmp_path, bench))
    # fast, slow, trim (5 bits) and dac (7 bits) at least
    assert len(found) == 1 and int(found[0]) >= 12
