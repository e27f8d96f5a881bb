import csv
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")


def test_margin_of_a_max_row():
    row = {"name": "spur", "max": -35.0}
    assert datasheet.margin(row, -57.0) == pytest.approx(22.0)
    assert datasheet.margin(row, -30.0) == pytest.approx(-5.0)


def test_margin_of_a_min_row():
    row = {"name": "range_high", "min": 4.0}
    assert datasheet.margin(row, 4.25) == pytest.approx(0.25)
    assert datasheet.margin(row, 3.5) == pytest.approx(-0.5)


def test_margin_of_a_window_takes_the_nearer_side():
    row = {"name": "iu_rl", "min": 6.2, "max": 7.5}
    assert datasheet.margin(row, 6.5) == pytest.approx(0.3)
    assert datasheet.margin(row, 7.3) == pytest.approx(0.2)
    assert datasheet.margin(row, 8.0) == pytest.approx(-0.5)
    assert datasheet.margin(row, 6.0) == pytest.approx(-0.2)


def test_a_row_without_a_limit_fails():
    with pytest.raises(datasheet.ReportError):
        datasheet.margin({"name": "loose"}, 1.0)


def passing_value(row):
    if "min" in row and "max" in row:
        return (row["min"] + row["max"]) / 2
    return row["min"] + 1.5 if "min" in row else row["max"] - 0.5


def make_run(folder, drop=()):
    """A report and its per-corner values where every row is met."""
    corners, rows = datasheet.load_rows(ROOT / "signoff" / "farin.toml")
    spec = folder / "spec"
    spec.mkdir(parents=True)
    figures, items = {}, []
    with open(spec / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for row in rows:
            value = passing_value(row)
            for corner in row.get("corners", CORNERS):
                writer.writerow([row["name"], corner, value, row.get("unit", ""), "schematic"])
            figures[f"spec.{row['name']}"] = value
            if not row.get("stretch"):
                items.append({"name": row["name"], "status": "pass", "text": f"{value} at tt"})
    report = {"verdict": "PASS", "figures": figures, "checks": {"spec": {"status": "pass", "items": items}}}
    for key in drop:
        report.pop(key)
    (folder / "report.json").write_text(json.dumps(report))
    return folder / "report.json", rows


def test_datasheet_gives_values_and_margins(tmp_path):
    report, rows = make_run(tmp_path)
    text = datasheet.datasheet(report, "run T", "abc1234", "2026-12-23")
    assert "from the sign-off report of run T (commit abc1234, 2026-12-23)" in text
    # range_high is a min row at 4.0 GHz given 5.5, bandwidth_high a max row at 8 MHz given 7.5
    assert "5.5 (+1.5)" in text
    assert "7.5 (+0.5)" in text
    assert "The report of run T holds no ring bench figures at tt." in text
    assert "The report of run T holds no jitter figures by source." in text
    assert "Area (estimate)" in text


def test_note_follows_the_source_line(tmp_path):
    report, rows = make_run(tmp_path)
    text = datasheet.datasheet(report, "run T", "abc1234", "2026-12-23", note="Two figures come from later runs.")
    assert "not this file. Two figures come from later runs." in text
    assert "not this file.\n" in datasheet.datasheet(report, "run T", "abc1234", "2026-12-23")


def test_unmet_row_is_marked(tmp_path):
    report, rows = make_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines = [line.replace("range_high,ss_hot,5.5", "range_high,ss_hot,3.75") for line in lines]
    path.write_text("\n".join(lines) + "\n")
    data = json.loads(report.read_text())
    for item in data["checks"]["spec"]["items"]:
        if item["name"] == "range_high":
            item["status"] = "fail"
    judged = datasheet.judge_rows(rows, [{"name": c} for c in CORNERS], data, datasheet.load_values(path), {})
    entry = next(e for e in judged if e["row"]["name"] == "range_high")
    assert entry["missed"] == ["ss_hot"]
    assert entry["cells"]["ss_hot"][1] == pytest.approx(-0.25)
    assert datasheet.status_text(entry) == "unmet at ss_hot"


def test_ring_figures_fill_the_band_table(tmp_path):
    report, _ = make_run(tmp_path)
    log = tmp_path / "spec" / "ring" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("f_b3_c0_ghz = 1.9876\nf_b3_c64_ghz = 2.1\nf_b3_c127_ghz = 2.25\npower_b3_mw = 0.8751\n")
    text = datasheet.datasheet(report, "run T", "abc1234", "2026-12-23")
    assert "     - 1.988\n     - 2.100\n     - 2.250\n     - 0.875" in text
    assert "holds no ring bench figures at ss_hot" not in text


@pytest.mark.parametrize("section", ["figures", "checks"])
def test_missing_report_section_fails(tmp_path, section):
    report, _ = make_run(tmp_path, drop=(section,))
    with pytest.raises(datasheet.ReportError):
        datasheet.datasheet(report, "run T", "abc1234", "2026-12-23")


def test_missing_row_item_fails(tmp_path):
    report, _ = make_run(tmp_path)
    data = json.loads(report.read_text())
    data["checks"]["spec"]["items"] = [i for i in data["checks"]["spec"]["items"] if i["name"] != "vc_pole"]
    report.write_text(json.dumps(data))
    with pytest.raises(datasheet.ReportError, match="vc_pole"):
        datasheet.datasheet(report, "run T", "abc1234", "2026-12-23")


def test_missing_or_garbled_inputs_fail(tmp_path):
    assert datasheet.main([str(tmp_path / "absent.json"), "--run", "run T", "--commit", "a", "--date", "d",
                           "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
    report, _ = make_run(tmp_path / "run")
    values = tmp_path / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("range_low,tt,1.5", "range_low,tt,fast"))
    with pytest.raises(datasheet.ReportError):
        datasheet.datasheet(report, "run T", "abc1234", "2026-12-23")
    values.unlink()
    with pytest.raises(datasheet.ReportError):
        datasheet.datasheet(report, "run T", "abc1234", "2026-12-23")
    report.write_text("{not json")
    with pytest.raises(datasheet.ReportError):
        datasheet.load_report(report)


def test_plot_without_a_caption_fails(tmp_path):
    (tmp_path / "stray.png").write_bytes(b"")
    with pytest.raises(datasheet.ReportError):
        datasheet.plots(tmp_path)


def test_status_disagreeing_with_the_report_is_said():
    entry = {"missed": [], "empty": [], "stretch": False, "status": "fail", "pending": None}
    assert datasheet.status_text(entry) == "met; the report's status is fail"
    entry.update(missed=["ff_cold"], status="fail", pending="unmet at ff_cold")
    assert datasheet.status_text(entry) == "unmet at ff_cold; pending"


def test_a_row_left_out_of_values_is_read_from_its_bench_log(tmp_path):
    report, rows = make_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("range_low,")]
    path.write_text("\n".join(lines) + "\n")
    log = tmp_path / "spec" / "ring" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("f_low_ghz = 1.2292\nf_low_ghz_band = 3\n")
    values = datasheet.printed_values(tmp_path, rows, list(CORNERS), datasheet.load_values(path))
    assert values[("range_low", "ss_hot")] == pytest.approx(1.2292)
    assert ("range_low", "tt") not in values
    garbled = tmp_path / "spec" / "ring" / "tt" / "command.log"
    garbled.parent.mkdir(parents=True)
    garbled.write_text("f_low_ghz = nan\n")
    assert ("range_low", "tt") not in datasheet.printed_values(tmp_path, rows, list(CORNERS), datasheet.load_values(path))


def readme_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_readme_table_gives_each_corner_and_status(tmp_path):
    report, rows = make_run(tmp_path)
    path = tmp_path / "spec" / "values.csv"
    lines = [line.replace("range_high,ss_hot,5.5", "range_high,ss_hot,3.75") for line in path.read_text().splitlines()]
    lines = [line for line in lines if not line.startswith("range_low,ff_cold,")]
    path.write_text("\n".join(lines) + "\n")
    _, corners, _, _, judged = datasheet.judged_report(report)
    text = datasheet.readme_table(judged, corners)
    assert text.splitlines()[0] == "| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Source | Status |"
    assert readme_line(text, "range_high") == (
        "| range_high | ≥ 4 GHz | 5.5 | 3.75 | 5.5 | 5.5 | 5.5 | ring (transistors) | unmet at ss_hot |")
    assert readme_line(text, "range_low").endswith("| 1.5 | 1.5 | no figure | 1.5 | 1.5 | ring (transistors) "
                                                   "| no figure at ff_cold |")
    # a row judged at tt alone leaves the other corners blank
    assert readme_line(text, "power") == "| power | ≤ 12 mW | 11.5 |  |  |  |  | loop (transistors) | met |"
    assert "| model bench (estimate) | stretch: met |" in readme_line(text, "jitter_stretch")
    assert "| loop settling run (ring and divider behavioural) | met |" in readme_line(text, "lock_typical_phase")
    assert "| loop (transistors and model) | met |" in readme_line(text, "model_settling")


def test_readme_table_of_a_missing_report_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "report.json"), "--run", "r", "--commit", "c", "--date", "d",
                           "--readme"]) == 1
    assert "no report" in capsys.readouterr().err
