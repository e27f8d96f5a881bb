import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def printed_figure(deck, name):
    """Run an ngspice deck in its folder and return the one value it prints as name."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(rf"^{name} = ([-+0-9.e]+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:]
    return float(found[0])
