import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("area", ROOT / "scripts" / "area.py")
area = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(area)

LEAF = """\
.subckt leaf vdd vss a y
Mn y a vss vss nmos_lvt l=20n nfin=4
Mp y a vdd vdd pmos_lvt l=40n nfin=2
R1 a vss {10k*rscale}
C1 y vss {1p*cscale}
Cw1 y vss {cwire*cscale}
.ends leaf
"""

TOP = """\
.subckt top vdd vss a y
X1 vdd vss a m leaf
X2 vdd vss m
+ y leaf
Cw1 m vss {cwire*cscale}
.ends top
"""


def write(folder, **files):
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / f"{name}.sp").write_text(text)
    return folder


def test_known_netlist(tmp_path):
    estimate = area.Estimate(area.load_blocks(write(tmp_path / "spice", leaf=LEAF, top=TOP)))
    # nmos 4 fins by 2 pitches, pmos 2 fins by 3 pitches, 10 kOhm and 1 pF
    leaf = (4 * 27 * 54 * 2 + 2 * 27 * 54 * 3) * 1e-6 + 10 * 0.02 + 1000 / 2
    top = estimate.count("top")
    assert top.area_um2 == pytest.approx(2 * leaf, rel=1e-9)
    assert top.device_um2 == pytest.approx(2 * 0.020412, rel=1e-9)
    assert (top.devices, top.fins, top.resistors, top.capacitors) == (4, 12, 2, 2)
    rows = area.table(estimate, "top")
    assert rows[0][:3] == ("leaf", 2, "")
    assert rows[-1][0] == "total" and rows[-1][-1] == pytest.approx(2 * leaf, rel=1e-9)


def test_gate_length_and_fins_scale():
    assert area.transistor_um2(2, 0.04) == pytest.approx(2 * area.transistor_um2(1, 0.04))
    assert area.transistor_um2(1, 0.04) == pytest.approx(1.5 * area.transistor_um2(1, 0.02))
    assert area.resistor_um2(625e3) == pytest.approx(12.5)
    assert area.capacitor_um2(10e-12) == pytest.approx(5000)


def test_values():
    assert area.passive_value("{4.6k*rscale}") == pytest.approx((4600, False))
    assert area.passive_value("{2meg*rscale}")[0] == pytest.approx(2e6)
    assert area.passive_value("{cwire*cscale}")[1] is True
    assert area.passive_value("0.62p")[0] == pytest.approx(0.62e-12)


def test_repository_hierarchy():
    estimate = area.Estimate(area.load_blocks(ROOT / "spice"))
    assert estimate.count("vco").devices == 9 * estimate.count("vco_stage").devices
    assert estimate.count("vco").cells == {"vco_stage": 9}
    assert estimate.count("dac").resistors == 7 + 2
    assert estimate.count("divider").cells["div23_cell"] == 4
    rows = area.table(estimate)
    assert sum(row[-1] for row in rows[:-1]) == pytest.approx(rows[-1][-1])


@pytest.mark.parametrize("text", [
    LEAF.replace(" nfin=4", ""),
    LEAF.replace("{10k*rscale}", "{tenk*rscale}"),
    LEAF.replace("R1 a vss", "V1 a vss"),
    LEAF.replace(".ends leaf\n", ""),
    LEAF.replace("nmos_lvt", "nokit_lvt"),
    LEAF.replace("C1 y vss {1p*cscale}", "C1 y vss"),
])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(area.NetlistError):
        area.load_blocks(write(tmp_path / "spice", leaf=text))


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(area.NetlistError):
        area.load_blocks(tmp_path)
    assert area.main(["--spice", str(tmp_path / "absent")]) == 1


def test_unknown_subcircuit_fails(tmp_path):
    blocks = area.load_blocks(write(tmp_path / "spice", top=TOP))
    with pytest.raises(area.NetlistError):
        area.Estimate(blocks, kit_cells={})


def test_multiplier_fails(tmp_path):
    text = TOP.replace("X1 vdd vss a m leaf", "X1 vdd vss a m leaf m=2")
    with pytest.raises(area.NetlistError):
        area.load_blocks(write(tmp_path / "spice", leaf=LEAF, top=text))
