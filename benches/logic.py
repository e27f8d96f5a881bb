"""Logic bench: the RTL in closed loop with the plant, and its reset test.

The plant is fitted from tests/cases/model_fit_<corner>.json, the files that
scripts/fit_from_log.py wrote from the model bench's runs, and at ff_hot it
takes the band table of tests/cases/band_table_ff_hot.json. Every check of
every case is logged; a failed check counts in logic.failures and the bench
still exits 0, while a simulation that cannot run makes it exit non-zero.
The cases on the analog top as built are judged by their own figures and
stay out of logic.failures. Cases named on the command line (name@corner)
run in place of the list, and --drift runs the two long drift cases alone.
"""

import concurrent.futures
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from farin import slots  # noqa: E402
from model import plant  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
CASES = (
    [f"{name}@{corner}" for corner in CORNERS
     for name in ("startup_n8", "startup_n12", "startup_n16", "n_range", "n_group", "n_low", "table_loss")]
    + [f"{name}@tt" for name in ("failed_search", "reference_loss", "reject",
                                 "second_request", "railed", "lock_loss", "residual", "stale_table",
                                 "reset_states")]
    + ["edge_band_n9@ff_hot", "rail_band0_n9@ff_hot", "rail_band15_n16@tt", "group_edge_n13@tt"]
)
# the two long cases run as a bench of their own (logic_drift), so that
# neither bench waits on them alone, under a planted fault above all
DRIFT_CASES = ("heating_n16@tt", "drift@tt")
# corners without a fit, whose plant takes the band table of a case file
TABLE_CORNERS = {"ff_hot": "band_table_ff_hot.json"}
TOP = "logic_cosim_top"
LOGIC_TOP = "farin_logic"
COSIM_TOP = ROOT / "benches" / "logic_cosim_top.sv"
RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
RESET_LINE = re.compile(r"^\s*(?:logic\.)?reset_unknowns\s*=\s*(\d+)\s*$", re.M)
SIM_TIMEOUT = 1800
# simulator processes side by side
GROUPS = 4
# CPU seconds of the longest cases (logic bench on issue26@b7aa94c, 2026-12-26), which start first
CASE_CPU_S = {"heating_n16": 735, "drift": 301, "relock_sweep": 150, "group_edge_n13": 86, "rail_band0_n9": 80,
              "rail_band15_n16": 61, "reset_states": 58}
SHORT_CASE_S = 25
RESET_TIMEOUT = 120
# each logic input from its port on the analog top, or tied low without one
TOP_CASES = ("reference_loss_top@tt",)


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(f.stem == LOGIC_TOP for f in files):
        raise BenchError(f"no rtl/{LOGIC_TOP}.sv")
    return files


def cosim_sources():
    if not COSIM_TOP.is_file():
        raise BenchError(f"no {COSIM_TOP.relative_to(ROOT)}")
    return [str(Path(f).resolve()) for f in sources() + [COSIM_TOP]]


def band_table_fit(path):
    """A fit from a band table case file: its bands' frequencies over its base fit's other figures.

    Each band's points take the base fit's vc at the table's codes, and its
    duty from the nearest band the base fit measured.
    """
    path = Path(path)
    try:
        table = json.loads(path.read_text())
        base = json.loads((path.parent / table["base"]).read_text())
        codes = [int(code) for code in table["codes"]]
        frequencies = {int(band): [float(f) * 1e9 for f in row] for band, row in table["bands_ghz"].items()}
        measured = {int(band): sum(point[3] for point in rows) / len(rows) for band, rows in base["bands"].items()}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise plant.FitError(f"{path.name}: {error}") from error
    if sorted(frequencies) != list(range(plant.BANDS)):
        raise plant.FitError(f"{path.name}: the table does not give every band from 0 to {plant.BANDS - 1}")
    if any(len(row) != len(codes) for row in frequencies.values()) or not all(0 <= c <= 127 for c in codes):
        raise plant.FitError(f"{path.name}: a band's frequencies do not match the codes {codes}")
    if not measured:
        raise plant.FitError(f"{table['base']} holds no band")
    bands = {}
    for band, row in frequencies.items():
        duty = measured[min(measured, key=lambda b: (abs(b - band), b))]
        bands[str(band)] = [[code, base["dac_vc"][code], f, duty] for code, f in zip(codes, row)]
    fit = {key: value for key, value in base.items() if key != "lock"}
    fit.update(run=table["run"], bands=bands)
    plant.parse_fit(fit)
    return fit


def fit_files(workdir):
    """Every corner's fit file: the case files' fits, and the band tables' made in workdir."""
    fits = {corner: ROOT / "tests" / "cases" / f"model_fit_{corner}.json" for corner in CORNERS}
    for corner, name in TABLE_CORNERS.items():
        path = workdir / f"band_table_fit_{corner}.json"
        path.write_text(json.dumps(band_table_fit(ROOT / "tests" / "cases" / name), indent=1))
        fits[corner] = path
    return fits


def work_dir():
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) / "logic" if base else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_cases(cases, fits, workdir, timeout=SIM_TIMEOUT):
    """Build the RTL and run cases (name@corner) under cocotb; their records, in order.

    fits maps each corner named in cases to a fit file. A build or simulator
    failure, a time-out or a case missing from the records raises BenchError.
    """
    for corner in {case.split("@")[1] for case in cases}:
        if corner not in fits:
            raise BenchError(f"no fit for corner {corner}")
        plant.load_fit(fits[corner])
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "cases.json"
    results.unlink(missing_ok=True)
    build = workdir / "sim_build"
    env = dict(os.environ, LOGIC_FITS=json.dumps({corner: str(Path(path).resolve()) for corner, path in fits.items()}),
               PYTHONPATH=os.pathsep.join([str(ROOT / "benches"), os.environ.get("PYTHONPATH", "")]))

    # one build, then the cases in groups side by side
    script = workdir / "build_cocotb.py"
    script.write_text(BUILD.format(top=TOP, build=str(build), sources=cosim_sources()))
    run_script(script, workdir, env, workdir / "build.log", timeout)
    script = workdir / "run_cocotb.py"
    script.write_text(RUNNER.format(top=TOP, build=str(build), sources=cosim_sources()))
    groups = case_groups(cases, GROUPS)

    def run_group(index):
        group_results = workdir / f"cases_{index}.json"
        group_results.unlink(missing_ok=True)
        group_env = dict(env, LOGIC_CASES=",".join(groups[index]), LOGIC_RESULTS=str(group_results),
                         LOGIC_TEST_DIR=str(build / f"group{index}"))
        with slots.slot():
            run_script(script, workdir, group_env, workdir / f"cocotb_{index}.log", timeout)
        if not group_results.is_file():
            raise BenchError(f"case group {index} wrote no case records")
        return json.loads(group_results.read_text())

    with concurrent.futures.ThreadPoolExecutor(len(groups)) as pool:
        by_group = list(pool.map(run_group, range(len(groups))))
    by_case = {f"{r['case']}@{r['corner']}": r for records in by_group for r in records}
    results.write_text(json.dumps([by_case[case] for case in cases if case in by_case], indent=1))
    records = json.loads(results.read_text())
    done = [f"{r['case']}@{r['corner']}" for r in records]
    if done != list(cases):
        missing = [case for case in cases if case not in done]
        raise BenchError("cases without a record: " + ", ".join(missing))
    return records


def case_groups(cases, count):
    """Cases dealt longest first, each to the group with the least CPU time so far."""
    groups = [[] for _ in range(min(count, len(cases)))]
    loads = [0] * len(groups)
    for case in sorted(cases, key=lambda c: -CASE_CPU_S.get(c.split("@")[0], SHORT_CASE_S)):
        index = loads.index(min(loads))
        groups[index].append(case)
        loads[index] += CASE_CPU_S.get(case.split("@")[0], SHORT_CASE_S)
    return groups


def run_script(script, workdir, env, log_path, timeout):
    try:
        with open(log_path, "w") as handle:
            status = subprocess.run([sys.executable, str(script)], cwd=workdir, env=env, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{script.name} took over {timeout} s") from error
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"{script.name} exited {status}: " + " | ".join(tail))


BUILD = """from cocotb_tools.runner import get_runner

get_runner("icarus").build(sources={sources!r}, hdl_toplevel="{top}", build_dir="{build}", always=True,
                           timescale=("1ps", "1ps"), build_args=["-g2012"])
"""

# each case runs in a simulator of its own, since the band register keeps its
# value through rst_n until the gate reports closed, so a case would otherwise
# start from the band that the one before it left
RUNNER = """import concurrent.futures
import json
import os
import sys
import xml.etree.ElementTree as tree
from cocotb_tools.runner import get_runner

# the build is the one made before the groups started, so this finds it up to date
runner = get_runner("icarus")
runner.build(sources={sources!r}, hdl_toplevel="{top}", build_dir="{build}", always=False,
             timescale=("1ps", "1ps"), build_args=["-g2012"])
records = []
failed = False
results = os.environ["LOGIC_RESULTS"]
test_dir = os.environ["LOGIC_TEST_DIR"]
for index, case in enumerate(os.environ["LOGIC_CASES"].split(",")):
    part = results + f".{{index}}"
    os.environ.update(LOGIC_CASES=case, LOGIC_RESULTS=part)
    result = runner.test(hdl_toplevel="{top}", test_module="logic_cosim", build_dir="{build}",
                         test_dir=test_dir, results_xml=f"results_{{index}}.xml")
    failed = failed or any(True for _ in tree.parse(result).getroot().iter("failure"))
    if os.path.isfile(part):
        records += json.load(open(part))
with open(results, "w") as handle:
    json.dump(records, handle, indent=1)
sys.exit(1 if failed else 0)
"""


def reset_test(workdir, timeout=RESET_TIMEOUT):
    """Compile and run the reset bench in Icarus; its reset_unknowns figure."""
    if not RESET_BENCH.is_file():
        raise BenchError(f"no {RESET_BENCH.relative_to(ROOT)}")
    binary = workdir / "logic_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "logic_reset_tb",
                               str(RESET_BENCH)] + [str(f) for f in sources()],
                              capture_output=True, text=True, timeout=timeout)
    if compiled.returncode != 0:
        raise BenchError("the reset bench does not compile: " + compiled.stderr.strip()[-500:])
    try:
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=timeout, cwd=workdir)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"the reset bench ran over {timeout} s") from error
    (workdir / "logic_reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the reset bench exited {ran.returncode}")
    found = RESET_LINE.findall(ran.stdout)
    if len(found) != 1:
        raise BenchError(f"the reset bench printed {len(found)} reset_unknowns lines, not one")
    return int(found[0])


def tally(records):
    """Failed checks and cases run, with a log line for each case and each failed check."""
    failures = 0
    for record in records:
        failed = [c for c in record["checks"] if not c["pass"]]
        if not record["checks"]:
            failed = [{"check": "case made no check", "detail": ""}]
        failures += len(failed)
        log(f"case {record['case']}@{record['corner']}: {'fail' if failed else 'pass'} "
            f"({len(record['checks'])} checks, {record['cycles']} reference cycles, {record['cpu_s']:.1f} CPU s)")
        if record.get("figures"):
            log("  figures: " + ", ".join(f"{name} {value:.4g}" if isinstance(value, float) else f"{name} {value}"
                                          for name, value in record["figures"].items()))
        for item in failed:
            log(f"  failed: {item['check']}" + (f" ({item['detail']})" if item["detail"] else ""))
    return failures


def top_flags(records):
    """lor_top_flags of the top's loss-of-reference case, or None where it did not run or gave none."""
    found = [r for r in records if f"{r['case']}@{r['corner']}" in TOP_CASES]
    if not found:
        return None
    value = found[0]["figures"].get("lor_top_flags")
    if value is None:
        log(f"no lor_top_flags: {found[0]['case']} stopped before its figure")
        return None
    if isinstance(value, bool) or value not in (0, 1):
        raise BenchError(f"lor_top_flags = {value!r} is not 0 or 1")
    return int(value)


def every_case():
    """The bench's own list, the cases on the analog top as built last."""
    return list(CASES) + list(TOP_CASES)


def chosen_cases(argv):
    """The cases named on the command line (name@corner), or the bench's own list."""
    if argv == ["--drift"]:
        return list(DRIFT_CASES)
    for case in argv:
        name, _, corner = case.partition("@")
        if not re.fullmatch(r"\w+", name) or (corner not in CORNERS and corner not in TABLE_CORNERS):
            raise BenchError(f"{case!r} is not a case as name@corner, with a corner of "
                             + ", ".join(CORNERS + tuple(TABLE_CORNERS)))
    return list(argv) or list(CASES)


def main(argv):
    started = time.time()
    cases = chosen_cases(argv) if argv else every_case()
    workdir = work_dir()
    fits = fit_files(workdir)
    for corner, path in fits.items():
        fit = plant.load_fit(path)
        source = f"tests/cases/{TABLE_CORNERS[corner]}" if corner in TABLE_CORNERS else path.relative_to(ROOT)
        log(f"fit {corner}: {source}, from the {fit.run['bench']} bench at "
            f"{fit.run['corner']} on {fit.run['date']}" + (f" ({fit.run['note']})" if fit.run.get("note") else ""))
    records = run_cases(cases, fits, workdir)
    top = [r for r in records if f"{r['case']}@{r['corner']}" in TOP_CASES]
    failures = tally([r for r in records if r not in top])
    if top:
        log("on the analog top as built, not counted in failures:")
        tally(top)
    flags = top_flags(records)
    unknowns = reset_test(workdir)
    print(f"failures = {failures}")
    print(f"cases = {len(records)}")
    print(f"reset_unknowns = {unknowns}")
    if flags is not None:
        print(f"lor_top_flags = {flags}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    log(f"wall minutes {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, plant.FitError, OSError, json.JSONDecodeError) as error:
        log(f"logic bench failed: {error}")
        sys.exit(1)
