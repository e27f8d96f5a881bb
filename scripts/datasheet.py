"""Write doc/datasheet.rst from a sign-off report, the specification's rows, the pending list and the area estimate."""

import argparse
import csv
import fnmatch
import importlib.util
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = "farin"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

SOURCES = {
    "transistors": ("transistors", "schematic transistors, pre-layout, with estimated wire loads"),
    "settling": ("settling run", "the loop bench's settling run, with the ring and dividers behavioural and fitted "
                 "at the corner and every other block on transistors"),
    "against": ("transistors and model", "a transistor run compared with the model from the same start"),
    "model": ("model", "the loop model, fitted at the corner to block benches on transistors"),
    "estimate": ("estimate", "an estimate from simulated impulse sensitivities and device noise"),
    "rtl": ("RTL", "the logic's RTL in Icarus, closed around the model"),
    "layout": ("layout", "the logic's layout in the stock flow"),
}
BENCH_SOURCE = {
    "model": "model",
    "logic": "rtl",
    "logic_drift": "rtl",
    "flow": "layout",
}
ROW_SOURCE = {
    "jitter": "estimate",
    "jitter_stretch": "estimate",
    "jitter_every_corner": "estimate",
    "lock_typical_phase": "settling",
    "lock_typical_frequency": "settling",
    "lock_phase": "settling",
    "lock_frequency": "settling",
    "model_settling": "against",
    "model_overshoot": "against",
    "loop_pair_decay": "against",
}
GROUPS = {
    "ring": "Oscillator",
    "pump": "Charge pump and pulse guard",
    "pump_match": "Charge pump matching",
    "gate": "Clock gate and driver",
    "model": "Loop model",
    "loop": "Loop on transistors",
    "logic": "Logic bench",
    "logic_drift": "Logic bench",
    "flow": "Logic in the stock flow",
    "dac": "DAC and vc node",
    "pfd": "PFD",
    "bbpd": "Sampling flop",
    "bias": "Bias",
    "divider": "Divider",
}
PLOTS = {
    "lock_tt.png": ("Settling run at tt against the model",
                    "run C, loop bench settling run (ring and dividers behavioural, every other block on "
                    "transistors) and the model, drawn by scripts/plots.py"),
    "tuning_tt.png": ("Tuning curves at tt", "run C, ring bench, transistors, drawn by scripts/plots.py"),
    "phase_noise_ss_hot.png": ("Phase noise by source at ss_hot",
                               "an estimate from the model bench at ss_hot (2026-12-22), "
                               "drawn by model/plot_phase_noise.py"),
}
JITTER = (
    ("jitter_ring_thermal_ps", "ring, thermal noise"),
    ("jitter_ring_flicker_ps", "ring, flicker noise"),
    ("jitter_ring_ps", "ring, both"),
    ("jitter_bias_vc_ps", "noise on vc (DAC, R_L and bias)"),
    ("jitter_bias_vbn_ps", "bias noise on vbn"),
    ("jitter_bias_ps", "vc and vbn, both"),
    ("jitter_sd_ps", "sigma-delta quantisation"),
    ("jitter_pump_ps", "charge pump"),
    ("jitter_reference_ps", "reference edges"),
    ("jitter_flop_ps", "sampling flop"),
    ("jitter_ps", "total"),
)
BAND_CODES = (0, 64, 127)
BANDS = range(16)


class ReportError(ValueError):
    pass


# inputs

def load_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(report.get("figures"), dict):
        raise ReportError(f"{path}: no figures section")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ReportError(f"{path}: no checks.spec.items section")
    return report


def load_values(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no per-corner values at {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: not a table of row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise ReportError(f"{path}: {line['row']} at {line['where']}: value {line['value']!r}") from error
            if not math.isfinite(value):
                raise ReportError(f"{path}: {line['row']} at {line['where']}: value {line['value']!r}")
            values[line["row"], line["where"]] = value
    return values


def printed_values(run_folder, rows, corners, values):
    """values, with each row and corner that values.csv leaves out taken from its bench's log.

    signoff writes no per-corner values for a row whose bench stopped at some
    corner, so the other corners' figures are read where the bench printed them.
    """
    filled = dict(values)
    for row in rows:
        bench, _, key = row["figure"].partition(".")
        pattern = re.compile(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)\s*$", re.M)
        for corner in row.get("corners", corners):
            if (row["name"], corner) in filled:
                continue
            for log in ("command.log", "run.log"):
                path = Path(run_folder) / "spec" / bench / corner / log
                found = pattern.findall(path.read_text(errors="replace")) if path.is_file() else []
                if found:
                    value = float(found[-1])
                    if math.isfinite(value):
                        filled[row["name"], corner] = value
                    break
    return filled


def load_rows(config):
    """Corners and rows of the configuration, the included limits first."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    corners, rows = [], []
    include = data.get("include")
    if include:
        limits = tomllib.loads((config.parent.parent / include).read_text())
        corners += limits.get("corner", [])
        rows += [dict(row, project=False) for row in limits.get("spec", [])]
    corners += data.get("corner", [])
    rows += [dict(row, project=True) for row in data.get("spec", [])]
    if not corners or not rows:
        raise ReportError(f"{config}: no corners or rows")
    return corners, rows


def load_pending(path, rows):
    """Pending reasons of the specification's rows, by row name."""
    names = [row["name"] for row in rows]
    pending = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec" or not fnmatch.fnmatch(NAME, parts[0]):
            continue
        for name in fnmatch.filter(names, parts[2]):
            pending[name] = reason.strip()
    return pending


def printed_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_figures(run_folder, bench, corners):
    """Figures a bench printed in the run, by corner; corners without a log are left out."""
    found = {}
    for corner in corners:
        log = Path(run_folder) / "spec" / bench / corner / "command.log"
        if log.is_file():
            found[corner] = printed_figures(log)
    return found


def load_area():
    spec = importlib.util.spec_from_file_location("area", ROOT / "scripts" / "area.py")
    area = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(area)
    return area


# arithmetic

def margin(row, value):
    """Distance from value to the row's nearer limit, in its unit, positive when met."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise ReportError(f"row {row['name']} has no limit")
    return min(sides)


def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def signed(value):
    text = number(value, 3)
    return text if text.startswith("-") else "+" + text


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        if low == high:
            return f"= {number(low)}{unit}"
        return f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"≥ {number(low)}{unit}"
    return f"≤ {number(high)}{unit}"


def row_corners(row, corners):
    names = [corner["name"] for corner in corners]
    return row.get("corners", names)


def judge_rows(rows, corners, report, values, pending):
    """Each row with its values, margins and status as the datasheet gives them."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    names = [corner["name"] for corner in corners]
    judged = []
    for row in rows:
        name = row["name"]
        stretch = bool(row.get("stretch"))
        item = items.get(name)
        if item is None and not stretch:
            raise ReportError(f"the report has no item for row {name}")
        where = row_corners(row, corners)
        unknown = set(where) - set(names)
        if unknown:
            raise ReportError(f"row {name} names corners {', '.join(sorted(unknown))}, which are not defined")
        cells = {}
        for corner in names:
            if corner not in where:
                cells[corner] = None
                continue
            value = values.get((name, corner))
            cells[corner] = (value, margin(row, value)) if value is not None else ()
        figure = report["figures"].get(f"spec.{name}")
        if figure is not None and not any(cells[c] for c in where):
            raise ReportError(f"row {name}: the report gives {figure} but no value at any corner")
        missed = [c for c in where if cells[c] and cells[c][1] < 0]
        empty = [c for c in where if cells[c] == ()]
        judged.append({
            "row": row, "cells": cells, "missed": missed, "empty": empty, "stretch": stretch,
            "status": item["status"] if item else None, "text": item["text"] if item else "",
            "pending": pending.get(name),
        })
    return judged


def status_text(entry):
    parts = []
    if entry["missed"]:
        parts.append("missed" if entry["stretch"] else "unmet")
        parts[-1] += " at " + ", ".join(entry["missed"])
    if entry["empty"]:
        parts.append("no value at " + ", ".join(entry["empty"]))
    if not parts:
        parts.append("met")
    clean = not entry["missed"] and not entry["empty"]
    if entry["status"] and (entry["status"] == "pass") != clean:
        parts.append(f"the report's status is {entry['status']}")
    text = "; ".join(parts)
    if entry["stretch"]:
        text = "stretch goal, " + text
    if entry["pending"]:
        text += "; pending"
    return text


# restructured text

def escape(text):
    text = text.replace("\\", "\\\\").replace("*", "\\*").replace("|", "\\|")
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def inline(markdown):
    """Markdown's inline code to reStructuredText, the rest escaped."""
    pieces = re.split(r"(`[^`]+`)", markdown)
    return "".join(f"``{p[1:-1]}``" if p.startswith("`") and p.endswith("`") else escape(p) for p in pieces)


def heading(text, mark):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lead = "   * - " if index == 0 else "     - "
            lines.append((lead + str(cell)).rstrip())
    return lines + [""]


def paragraph(text):
    return [text, ""]


# readme

def markdown_sections(text):
    """Markdown by heading, {title: body lines}, with the lines before the first section under ''."""
    sections, title, body = {}, "", []
    fence = False
    for line in text.splitlines():
        if line.startswith("```"):
            fence = not fence
        if not fence and re.match(r"^#{1,6} ", line):
            sections[title] = body
            title, body = line.lstrip("#").strip(), []
        else:
            body.append(line)
    sections[title] = body
    return sections


def markdown_blocks(lines):
    """Paragraphs, pipe tables and fenced blocks as reStructuredText."""
    out, index = [], 0
    while index < len(lines):
        line = lines[index]
        if not line.strip():
            index += 1
        elif line.startswith("```"):
            end = index + 1
            while end < len(lines) and not lines[end].startswith("```"):
                end += 1
            if end == len(lines):
                raise ReportError("README: a fenced block has no end")
            out += ["::", ""] + ["   " + text for text in lines[index + 1:end]] + [""]
            index = end + 1
        elif line.startswith("|"):
            table = []
            while index < len(lines) and lines[index].startswith("|"):
                table.append([cell.strip() for cell in lines[index].strip().strip("|").split("|")])
                index += 1
            if len(table) < 2 or not all(re.match(r"^:?-+:?$", cell) for cell in table[1]):
                raise ReportError("README: a table without its rule line")
            width = len(table[0])
            if any(len(row) != width for row in table):
                raise ReportError(f"README: a table row without {width} cells")
            out += list_table([inline(c) for c in table[0]], [[inline(c) for c in row] for row in table[2:]])
        elif line.startswith("!["):
            index += 1
        else:
            text = []
            while index < len(lines) and lines[index].strip() and not lines[index].startswith(("|", "```")):
                text.append(lines[index].strip())
                index += 1
            out += paragraph(inline(" ".join(text)))
    return out


def readme_section(sections, title):
    if title not in sections:
        raise ReportError(f"README: no section {title!r}")
    return sections[title]


def design(readme):
    sections = markdown_sections(Path(readme).read_text())
    out = heading("Design", "=")
    out += markdown_blocks(readme_section(sections, "FARIN"))
    out += heading("Ports of the analog top", "-")
    out += markdown_blocks(readme_section(sections, "Ports of the analog top"))
    out += heading("Logic", "=")
    out += markdown_blocks(readme_section(sections, "Logic"))
    for title in ("Ports", "Register map"):
        out += heading(title if title != "Ports" else "Ports of the logic", "-")
        out += markdown_blocks(readme_section(sections, title))
    return out


# sections

def corner_table(corners):
    rows = []
    for corner in corners:
        params = corner.get("params", {})
        rows.append([corner["name"], corner.get("process", ""), f"{corner.get('vdd', ''):g} V",
                     f"{corner.get('temp', ''):g} °C", f"{params.get('rscale', 1):g}", f"{params.get('cscale', 1):g}"])
    return list_table(["Corner", "Process", "Supply", "Temperature", "rscale", "cscale"], rows)


def specification(judged, corners, run, pending):
    names = [corner["name"] for corner in corners]
    wire = {corner.get("params", {}).get("cwire") for corner in corners}
    sigma = {corner.get("params", {}).get("sigma_vt") for corner in corners}
    out = heading("Specification", "=")
    out += paragraph("Every row is judged at each of these corners unless it names fewer.")
    out += corner_table(corners)
    extras = []
    if len(wire) == 1 and None not in wire:
        extras.append(f"every local net carries {number(wire.pop() * 1e15)} fF of wire load before the spread")
    if len(sigma) == 1 and None not in sigma:
        extras.append(f"threshold mismatch is drawn at {number(sigma.pop() * 1e3)} mV a device")
    if extras:
        out += paragraph("At every corner " + " and ".join(extras) + ".")
    out += paragraph(f"Every value in this section comes from {run}. Each corner's cell gives the value and, in "
                     "parentheses, its margin to the limit in the row's unit, positive when the limit is met. "
                     "Rows marked as the project's own are kept beside the specification's rows, and a stretch "
                     "goal is printed but gates nothing. The last column names the source of the figures:")
    out += list_table(["Source", "Meaning"], [[short, meaning] for short, meaning in SOURCES.values()], [20, 80])

    groups = {}
    for entry in judged:
        bench = entry["row"]["figure"].split(".")[0]
        groups.setdefault(bench, []).append(entry)
    for bench, entries in groups.items():
        out += heading(GROUPS.get(bench, bench), "-")
        out += paragraph(f"From the {bench} bench in {run}.")
        rows = []
        for entry in entries:
            row = entry["row"]
            about = escape(row.get("about") or describe(row, judged))
            if row["project"]:
                about += " (project row)"
            cells = []
            for corner in names:
                cell = entry["cells"][corner]
                if cell is None:
                    cells.append("not judged")
                elif cell == ():
                    cells.append("no value")
                else:
                    cells.append(f"{number(cell[0])} ({signed(cell[1])})")
            source = SOURCES[source_of(row)][0]
            rows.append([f"``{row['name']}``", about, escape(limit_text(row))] + cells + [status_text(entry), source])
        out += list_table(["Row", "Description", "Limit"] + names + ["Status", "Source"], rows,
                          [13, 31, 9] + [9] * len(names) + [12, 8])

    restricted = [e for e in judged if e["row"].get("reason") and any(c is None for c in e["cells"].values())]
    if restricted:
        out += heading("Rows judged at fewer corners", "-")
        out += list_table(["Row", "Corners", "Reason"],
                          [[f"``{e['row']['name']}``", ", ".join(row_corners(e["row"], corners)),
                            escape(e["row"]["reason"])] for e in restricted], [20, 15, 65])

    empty = [e for e in judged if e["empty"]]
    if empty:
        out += heading("Rows without a value", "-")
        out += paragraph(f"The report of {run} gives no value for these rows at the corners named. "
                         "Its own account of each follows.")
        out += list_table(["Row", "Corners", "Report"],
                          [[f"``{e['row']['name']}``", ", ".join(e["empty"]), escape(e["text"])] for e in empty],
                          [20, 15, 65])

    listed = [e for e in judged if e["pending"]]
    if listed:
        out += heading("Pending rows", "-")
        out += paragraph("These rows stand in the pending list, with these reasons.")
        out += list_table(["Row", "Reason"], [[f"``{e['row']['name']}``", escape(e["pending"])] for e in listed],
                          [20, 80])
    return out


def source_of(row):
    return ROW_SOURCE.get(row["name"], BENCH_SOURCE.get(row["figure"].split(".")[0], "transistors"))


def describe(row, judged):
    for entry in judged:
        other = entry["row"]
        if other is not row and other["figure"] == row["figure"] and other.get("about"):
            about = other["about"]
            if row.get("stretch"):
                return about + ", stretch goal"
            return about
    return row["name"].replace("_", " ")


def band_tables(run_folder, corners, run):
    out = heading("Bands", "=")
    out += paragraph("Band b is taken with fast = (b >= 8), slow = !fast and trim = b % 8. The frequencies are "
                     f"those the ring bench printed in {run}, on transistors, with the ring loaded by its buffer, "
                     "the divider's first cell and the clock gate, and the ring power is its own supply's at "
                     "code 64.")
    figures = bench_figures(run_folder, "ring", [c["name"] for c in corners])
    for corner in corners:
        name = corner["name"]
        out += heading(f"Bands at {name}", "-")
        printed = figures.get(name)
        if printed is None:
            out += paragraph(f"The report of {run} holds no ring bench figures at {name}.")
            continue
        rows, gaps = [], 0
        for band in BANDS:
            cells = [f"{'fast' if band >= 8 else 'slow'}, {band % 8}"]
            for code in BAND_CODES:
                value = printed.get(f"f_b{band}_c{code}_ghz")
                gaps += value is None
                cells.append(f"{value:.3f}" if value is not None else "not printed")
            power = printed.get(f"power_b{band}_mw")
            cells.append(f"{power:.3f}" if power is not None else "not printed")
            rows.append([str(band)] + cells)
        out += list_table(["Band", "Group, trim"] + [f"Code {c}, GHz" for c in BAND_CODES] + ["Ring power, mW"],
                          rows)
        if gaps:
            out += paragraph(f"The ring bench printed no frequency for {gaps} of these cells at {name}.")
    return out


def power_table(run_folder, corners, values, run):
    names = [c["name"] for c in corners]
    loop = bench_figures(run_folder, "loop", names)
    ring = bench_figures(run_folder, "ring", names)
    out = heading("Power", "=")
    rows = []

    def cells(source, key, scale=1.0):
        found = []
        for corner in names:
            value = source.get(corner, {}).get(key)
            found.append(number(value * scale) if value is not None else "not in the run")
        return found

    rows.append(["Locked loop at 4.0 GHz, driver and 20 fF load included"] + cells(loop, "power_mw")
                + ["transistors, loop bench's transistor pair"])
    rows.append(["Ring, nine stages, at 4.0 GHz in the band whose window holds it"] + cells(ring, "ring_power_4ghz_mw")
                + ["transistors, ring bench"])
    bias = {c: {"bias_power": values[("bias_power", c)]} for c in names if ("bias_power", c) in values}
    rows.append(["Bias cell"] + cells(bias, "bias_power", 1e-3) + ["transistors, bias bench"])
    for bench, key in other_power(run_folder, names):
        rows.append([f"``{bench}.{key}``"] + cells(bench_figures(run_folder, bench, names), key)
                    + [f"{bench} bench, as printed"])
    out += paragraph(f"Supply power in mW from {run}. The loop's figure at tt is the specification's power row, "
                     "and the others are figures the benches printed in the same run.")
    out += list_table(["Block"] + names + ["Source"], rows, [40] + [10] * len(names) + [30])
    out += paragraph(f"The report of {run} holds no other power figure, so none is given for the buffer, divider, "
                     "PFD, charge pump, DAC, sampling flop, clock gate or driver alone.")
    return out


def other_power(run_folder, names):
    """Power figures printed by any bench in the run beyond those the table takes."""
    known = re.compile(r"^(power_mw|ring_power_4ghz_mw|power_b\d+_mw)$")
    found = set()
    folder = Path(run_folder) / "spec"
    for bench in sorted(p.name for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []:
        for corner, figures in bench_figures(run_folder, bench, names).items():
            found |= {(bench, key) for key in figures if "power" in key and not known.match(key)}
    return sorted(found)


def area_section(area, root):
    estimate = area.Estimate(area.load_blocks(root / "spice"))
    rows = []
    table = area.table(estimate)
    for block, times, contains, devices, fins, resistors, capacitors, um2 in table:
        rows.append([block, str(times), contains, str(devices), str(fins), str(resistors), str(capacitors),
                     area.format_area(um2)])
    total = table[-1][-1]
    largest = max(table[:-1], key=lambda row: row[-1])
    out = heading("Area (estimate)", "=")
    out += paragraph(escape(area.RULE) + " The figures are made by scripts/area.py from the netlists in spice/ "
                     "when this file was generated. No analog block is drawn, so no area is measured.")
    out += list_table(["Block", "Instances", "Contains", "Devices", "Fins", "Resistors", "Capacitors",
                       "Area, um², estimate"], rows)
    out += paragraph(f"By this estimate the analog top takes {area.format_area(total)} um², "
                     f"{100 * largest[-1] / total:.0f} % of it in the {largest[0]} block.")
    return out


def jitter_table(run_folder, corners, run):
    names = [c["name"] for c in corners]
    model = bench_figures(run_folder, "model", names)
    out = heading("Jitter by source (estimate)", "=")
    if not any(any(key in model.get(c, {}) for key, _ in JITTER) for c in names):
        return out + paragraph(f"The report of {run} holds no jitter figures by source.")
    out += paragraph("Random jitter from 10 kHz to 100 MHz at 4.0 GHz (N = 16), in ps rms, as the model bench "
                     f"printed it in {run}. It is an estimate from simulated impulse sensitivities and device noise "
                     "at the cycle's bias points, since ngspice's devices are silent in transient, and no loop run "
                     "gives random jitter. The sources add as powers, and the specification judges the total at "
                     "ss_hot alone.")
    rows = []
    for key, label in JITTER:
        rows.append([label] + [number(model[c][key]) if key in model.get(c, {}) else "not in the run"
                               for c in names])
    out += list_table(["Source"] + names, rows, [40] + [20] * len(names))
    return out


def plots(doc):
    out = heading("Plots", "=")
    files = sorted(Path(doc).glob("*.png"))
    if not files:
        return out + paragraph("No plot is kept beside this datasheet.")
    unknown = [f.name for f in files if f.name not in PLOTS]
    if unknown:
        raise ReportError(f"no caption and run for {', '.join(unknown)}")
    for path in files:
        title, source = PLOTS[path.name]
        out += [f".. figure:: {path.name}", f"   :alt: {title}", "", f"   {title}, {source}.", ""]
    return out


README_SOURCE = {
    "model": "model bench (model)",
    "estimate": "model bench (estimate)",
    "settling": "loop settling run (ring and divider behavioural)",
    "against": "loop (transistors and model)",
    "rtl": "logic bench (Icarus)",
    "layout": "stock flow",
}


def readme_status(entry):
    parts = []
    if entry["missed"]:
        parts.append("unmet at " + ", ".join(entry["missed"]))
    if entry["empty"]:
        parts.append("no figure at " + ", ".join(entry["empty"]))
    text = "; ".join(parts) or "met"
    return f"stretch: {text}" if entry["stretch"] else text


def readme_table(judged, corners):
    """The README's results table, one line a row of the specification and the project."""
    names = [corner["name"] for corner in corners]
    out = ["| Row | Limit | " + " | ".join(names) + " | Source | Status |",
           "|---|---|" + "---|" * len(names) + "---|---|"]
    for entry in judged:
        row = entry["row"]
        bench = row["figure"].split(".")[0]
        source = README_SOURCE.get(source_of(row), f"{bench} (transistors)")
        if bench == "logic_drift":
            source = "logic_drift (Icarus)"
        cells = []
        for corner in names:
            cell = entry["cells"][corner]
            cells.append("" if cell is None else "no figure" if cell == () else number(cell[0]))
        out.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                   + f" | {source} | {readme_status(entry)} |")
    return "\n".join(out) + "\n"


def judged_report(report_path, root=ROOT):
    """Run folder, corners, per-corner values, pending reasons and judged rows of a run's report."""
    run_folder = Path(report_path).parent
    report = load_report(report_path)
    values = load_values(run_folder / "spec" / "values.csv")
    corners, rows = load_rows(root / "signoff" / f"{NAME}.toml")
    values = printed_values(run_folder, rows, [c["name"] for c in corners], values)
    pending = load_pending(root / "signoff" / "pending", rows)
    return run_folder, corners, values, pending, judge_rows(rows, corners, report, values, pending)


def datasheet(report_path, run, commit, date, root=ROOT, note=""):
    run_folder, corners, values, pending, judged = judged_report(report_path, root)
    area = load_area()

    title = "FARIN datasheet"
    out = ["=" * len(title), title, "=" * len(title), ""]
    out += paragraph(f"Generated by scripts/datasheet.py from the sign-off report of {run} (commit {commit}, "
                     f"{date}), the specification's rows in signoff/, the pending list and scripts/area.py. "
                     "Edit the generator or its inputs, not this file." + (f" {note}" if note else ""))
    out += design(root / "README.md")
    out += specification(judged, corners, run, pending)
    out += band_tables(run_folder, corners, run)
    out += power_table(run_folder, corners, values, run)
    out += area_section(area, root)
    out += jitter_table(run_folder, corners, run)
    out += plots(root / "doc")
    while out and not out[-1]:
        out.pop()
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off report")
    parser.add_argument("report", help="build/signoff/farin/report.json of a run")
    parser.add_argument("--run", required=True, help='label of the run, such as "run E"')
    parser.add_argument("--commit", required=True)
    parser.add_argument("--date", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--note", default="", help="a sentence on figures that differ from the run's")
    parser.add_argument("--readme", action="store_true", help="print the README's results table instead")
    args = parser.parse_args(argv)
    if args.readme:
        try:
            _, corners, _, _, judged = judged_report(args.report)
        except (ValueError, OSError) as error:
            print(f"datasheet: {error}", file=sys.stderr)
            return 1
        print(readme_table(judged, corners), end="")
        return 0
    try:
        text = datasheet(args.report, args.run, args.commit, args.date, note=args.note)
    except (ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
