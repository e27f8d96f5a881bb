#!/usr/bin/env python3
"""Write tests/cases/model_fit_<corner>.json from a model bench log's fit line.

    python3 scripts/fit_from_log.py build/signoff/farin.sim.model/spec/model/tt/command.log

The file is generated: its run field names the bench, corner and date of the
run that made it, and notes any ring deck that the run had to repeat at a
finer step.
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import plant  # noqa: E402

FIT_LINE = re.compile(r"^(?:\S+:\s*)?fit = (\{.*\})\s*$")
RETRY_LINE = re.compile(r"^(?:\S+:\s*)?(ring_\S+): .*run again at (\d+) ps")


def read_fit(text):
    """The one fit line of a model bench log, with the ring decks it reran."""
    fits = [FIT_LINE.match(line) for line in text.splitlines()]
    fits = [match.group(1) for match in fits if match]
    if len(fits) != 1:
        raise plant.FitError(f"the log holds {len(fits)} fit lines, not one")
    try:
        fit = json.loads(fits[0])
    except json.JSONDecodeError as error:
        raise plant.FitError(f"the fit line is not JSON: {error}") from error
    retries = [f"{match.group(1)} at {match.group(2)} ps"
               for match in map(RETRY_LINE.match, text.splitlines()) if match]
    return fit, retries


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "tests" / "cases")
    parser.add_argument("--note", default="", help="words added to the run field")
    args = parser.parse_args(argv)
    if not args.log.is_file():
        raise plant.FitError(f"no log {args.log}")
    fit, retries = read_fit(args.log.read_text(errors="replace"))
    plant.parse_fit(fit)
    notes = []
    if retries:
        notes.append("ring decks rerun at a finer step after 'timestep too small': " + ", ".join(retries))
    if args.note:
        notes.append(args.note)
    fit["run"]["note"] = "; ".join(notes)
    fit["run"]["generator"] = "scripts/fit_from_log.py"
    corner = fit["run"]["corner"]
    if not re.fullmatch(r"[a-z_]+", corner):
        raise plant.FitError(f"corner {corner!r} is not a corner name")
    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / f"model_fit_{corner}.json"
    path.write_text(json.dumps(fit, indent=1) + "\n")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


if __name__ == "__main__":
    try:
        main()
    except plant.FitError as error:
        print(f"fit_from_log: {error}", file=sys.stderr)
        sys.exit(1)
