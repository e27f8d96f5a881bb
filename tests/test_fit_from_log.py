import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
from test_plant import line_fit  # noqa: E402

_spec = importlib.util.spec_from_file_location("fit_from_log", ROOT / "scripts" / "fit_from_log.py")
fit_from_log = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fit_from_log)


def log_text(*fits, retry=False):
    lines = ["dac curve: 1.20 CPU minutes so far"]
    if retry:
        lines.append("ring_band9_32_96: ngspice reported 'Timestep too small' in ring_band9_32_96.log, run again at 2 ps")
    lines += ["fit = " + json.dumps(fit, separators=(",", ":")) for fit in fits]
    return "\n".join(lines + ["jitter_ps = 4.1"]) + "\n"


def test_case_file_from_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(log_text(line_fit(), retry=True))
    fit_from_log.main([str(log), "--out", str(tmp_path)])
    written = json.loads((tmp_path / "model_fit_tt.json").read_text())
    assert written["run"]["generator"] == "scripts/fit_from_log.py"
    assert "ring_band9_32_96 at 2 ps" in written["run"]["note"]
    assert plant.load_fit(tmp_path / "model_fit_tt.json").r_l == pytest.approx(10e3)


@pytest.mark.parametrize("text", [log_text(), log_text(line_fit(), line_fit()), "fit = {\"run\": 3\n"])
def test_a_log_without_exactly_one_good_fit_line_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(plant.FitError):
        fit_from_log.main([str(log), "--out", str(tmp_path)])
    assert not (tmp_path / "model_fit_tt.json").exists()


def test_missing_log_fails(tmp_path):
    with pytest.raises(plant.FitError):
        fit_from_log.main([str(tmp_path / "absent.log"), "--out", str(tmp_path)])
