import math

import numpy as np

SEEDS = (1, 2, 3, 4, 5)


def subckt_span(lines, name):
    start = stop = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            start = index
        elif start is not None and fields[0].lower() == ".ends":
            stop = index
            break
    if start is None or stop is None:
        raise ValueError(f"no complete .subckt {name} in the netlist")
    return start, stop


def with_mismatch(text, seed, sigma_vt, cell="dac"):
    """The netlist text with delvtrand on every transistor of cell.

    Each fin draws sigma_vt, so a device of n fins gets sigma_vt/sqrt(n).
    Returns (text, {device: delvtrand}).
    """
    if not (sigma_vt > 0 and math.isfinite(sigma_vt)):
        raise ValueError(f"sigma_vt {sigma_vt} is not a positive number")
    rng = np.random.default_rng(seed)
    lines = text.splitlines()
    start, stop = subckt_span(lines, cell)
    # fold continuation lines so a device's parameters sit on one line
    body = []
    for line in lines[start + 1:stop]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:].strip()
        else:
            body.append(line)
    shifts = {}
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0][0].lower() not in "mn":
            continue
        if any(field.lower().startswith("delvtrand=") for field in fields):
            raise ValueError(f"{fields[0]} already carries delvtrand")
        fins = [field for field in fields if field.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise ValueError(f"{fields[0]} has no single nfin")
        count = float(fins[0].split("=", 1)[1])
        shift = float(rng.normal(0.0, sigma_vt / math.sqrt(count)))
        shifts[fields[0]] = shift
        body[index] = f"{line} delvtrand={shift:.6e}"
    if not shifts:
        raise ValueError(f"no transistor in .subckt {cell}")
    return "\n".join(lines[:start + 1] + body + lines[stop:]) + "\n", shifts
