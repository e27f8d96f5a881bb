"""The logic in closed loop with the plant, under cocotb on Icarus.

benches/logic.py builds and runs this module. LOGIC_CASES names the cases
as case@corner, LOGIC_FITS maps each corner to its fit file, and every
case's checks go to the JSON file LOGIC_RESULTS.
"""

import dataclasses
import json
import math
import os
import re
import sys
import time
import traceback
from collections import deque
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import cocotb  # noqa: E402
from cocotb.triggers import Timer  # noqa: E402
from cocotb.utils import get_sim_time  # noqa: E402

from model import plant  # noqa: E402

PERIOD_PS = 4000
FREF = 1e12 / PERIOD_PS
DECISION_LEAD_PS = 2
# tap edges the top takes in one reference period
TAP_EDGES = 32
OUTPUTS = ("dvfs_ack", "dvfs_nack", "locked", "error", "lor", "reject", "gate_en", "fast", "slow", "trim",
           "div_n", "pump_gain", "dac", "pump_en", "guard")
RESET_CYCLES = 8
LOCK_LIMIT = 40000
RELOCK_LIMIT = 20000
GATE_DELAY = 64
MIN_PULSE = 90e-12
LOCK_PHASE = 20e-12
FREQUENCY_TOLERANCE = 0.01
HOLD_TIME = 10e-6
LOR_FLAG_PERIODS = 8
# 12 us of stopped reference in the top's case
TOP_STOP_CYCLES = 3000
ANALOG_TOP = ROOT / "spice" / "farin_analog.sp"
# logic inputs that only the analog top can drive, each with its port there
TOP_PORTS = {"div_clk": "fb", "bb_q": "q", "tap_clk": "tap_clk", "pfd_dn": "pfd_dn", "gate_closed": "gate_closed"}
# half way through band 0's count at code 32, which runs from about cycle 27 to 427
TABLE_LOSS_CYCLE = 220
BAD_N = (0, 7, 17, 31)
DRIFT_RATE = 2.5e-7
LOSS_WINDOW = 4000
DRIFT_LIMIT = 500000
REG_N = 0
# the kit ring's drift against 25 C, -0.077 %/C (R8): a scale of 1.05005 at -40 C and 0.92300 at 125 C
TEMPERATURE_COEFFICIENT = -7.7e-4
# frequency scale a reference cycle, 71.4 C/us, 577,500 cycles from end to end; at N = 16 and
# 4.33 GHz in bands 12 and 13 the code must climb 2.0e-4 LSB a cycle, 0.81 of the tracking gear's 1/4096
RAMP_RATE = 2.2e-7
# 16 us, more than ten of the 1.44 us drift-step searches that kept the gate shut at ff_hot
EDGE_HOLD_CYCLES = 4000
# the ring's drift in lock by band, 0.5 to 0.7 of the tracking gear's slew: 4.3e-7 a cycle in band 0
# at ff_hot and N = 9, 2.8e-7 in band 8 at tt and N = 13, 2.4e-7 in band 15 at tt and N = 16
RAIL_RATES = {0: 3.0e-7, 8: 2.0e-7, 15: 1.5e-7}
RAIL_LIMIT = 100000
# slows the slow group so that none of its bands reaches N = 13 at tt
GAP_FACTOR = 0.85
# a trim step comes once the integral code's whole part leaves 16 to 111; the dac shows the
# modulator's floor or floor + 1, so 16 (code 15.x) or 112 and above
DRIFT_CODES = (16, 112)


class Check:
    def __init__(self):
        self.items = []

    def __call__(self, name, passed, detail=""):
        self.items.append({"check": name, "pass": bool(passed), "detail": detail})
        return bool(passed)


class Loop:
    """One reference period at a time: clocks and decisions in, the logic's outputs to the plant."""

    def __init__(self, dut, fit, check):
        self.dut = dut
        self.fit = fit
        self.plant = plant.Plant(fit, vc=fit.dac_vc[0])
        self.check = check
        self.now_ps = 0
        self.reference = True
        self.cycle = 0
        self.rows = []
        self.unknown = set()
        self.last_reference_s = 0.0
        self.target_n = 16
        self.requested = (0, 16)
        self.out = {}
        # rows older than this many are dropped, for long runs
        self.keep = None
        self.shortest = math.inf
        # rise time of the lor flag, while the reference is stopped
        self.lor_time = None
        self.tap_start = 0
        self.origin_ps = 0
        # first cycle with the flag up while the reference has never stopped
        self.stopped = False
        self.false_flag = None
        # unknowns count once rst_n has been low for four reference cycles
        self.watch_unknowns = False
        # sees every row as it is made, for runs too long to keep
        self.watch = None
        # inputs the plant drives; one without a port on the analog top is tied low, as on the chip
        self.wired = set(TOP_PORTS)

    async def start(self):
        dut = self.dut
        for name, value in (("ref_clk", 0), ("div_clk", 0), ("rst_n", 0), ("pfd_dn", 0), ("bb_q", 0),
                            ("gate_closed", self.fed("gate_closed", 1)), ("dvfs_req", 0), ("dvfs_n", 16),
                            ("reg_addr", 0), ("reg_wdata", 0), ("reg_we", 0), ("tap_edges", 0), ("tap_count", 0),
                            ("tap_start", 0)):
            getattr(dut, name).value = value
        await Timer(PERIOD_PS, unit="ps")
        self.now_ps = 0
        # the top's times count from the simulator's start
        self.origin_ps = int(get_sim_time(unit="ps"))

    def fed(self, name, level):
        """The level the logic input name sees: the plant's, or low without a port on the analog top."""
        return int(level) if name in self.wired else 0

    def read(self):
        out = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            try:
                out[name] = int(value)
            except ValueError:
                if self.watch_unknowns:
                    self.unknown.add(name)
                out[name] = 0
        return out

    def inputs(self, out):
        return plant.Inputs(band=8 * out["fast"] + out["trim"], code=out["dac"], pump_en=bool(out["pump_en"]),
                            gain=out["pump_gain"], div_n=out["div_n"], guard=bool(out["guard"]),
                            gate_en=bool(out["gate_en"]))

    async def _wait_until(self, at_ps):
        if at_ps > self.now_ps:
            await Timer(at_ps - self.now_ps, unit="ps")
            self.now_ps = at_ps

    async def step(self):
        """One reference period from its rising edge, or one period's time with the reference stopped."""
        dut = self.dut
        edge_ps = self.now_ps
        if self.reference:
            dut.ref_clk.value = 1
            self.last_reference_s = edge_ps * 1e-12
        else:
            self.stopped = True
        await self._wait_until(edge_ps + 1)
        out = self.read()
        self.out = out
        if out["lor"] and not self.stopped and self.false_flag is None:
            self.false_flag = self.cycle
        inputs = self.inputs(out)
        if self.reference:
            self.plant.reference_edge(inputs)
        interval = self.plant.advance((edge_ps + PERIOD_PS) * 1e-12, inputs)
        events = [(int(round(t * 1e12)), level) for t, level in interval.edges]
        dn, q = self.plant.decisions()
        self._taps(interval.taps if "tap_clk" in self.wired else [], edge_ps + 1)

        # falling reference edge half way, divider edges where the plant put them
        fall_ps = edge_ps + PERIOD_PS // 2
        schedule = sorted([(t, "div", level) for t, level in events] + [(fall_ps, "ref", 0)])
        rising = []
        for at_ps, kind, level in schedule:
            await self._wait_until(at_ps)
            if kind == "ref":
                dut.ref_clk.value = 0
            else:
                dut.div_clk.value = self.fed("div_clk", level)
                if level:
                    rising.append(at_ps * 1e-12)
        await self._wait_until(edge_ps + PERIOD_PS - DECISION_LEAD_PS)
        self._see_lor()
        dut.pfd_dn.value = self.fed("pfd_dn", dn)
        dut.bb_q.value = self.fed("bb_q", q)
        dut.gate_closed.value = self.fed("gate_closed", interval.gate_closed)
        await self._wait_until(edge_ps + PERIOD_PS)

        self.rows.append({
            "cycle": self.cycle, "time": edge_ps * 1e-12, "frequency": interval.frequency,
            "min_phase": interval.min_phase, "gate_closed": interval.gate_closed, "rising": rising,
            "reference": self.reference, "target_n": self.target_n, "req": self.requested[0],
            "req_n": self.requested[1], **out,
        })
        self.cycle += 1
        self.shortest = min(self.shortest, interval.min_phase)
        if self.watch is not None:
            self.watch.see(self.rows[-1])
        if self.keep is not None and len(self.rows) > 2 * self.keep:
            del self.rows[:-self.keep]

    def _see_lor(self):
        """The flag's rise time, taken by the top, once it shows with the reference stopped."""
        if self.reference or self.lor_time is not None:
            return
        if str(self.dut.lor.value) == "1":
            self.lor_time = (int(self.dut.lor_time.value) - self.origin_ps) * 1e-12

    def _taps(self, taps, start_ps):
        """The period's tap edges to the top's schedule."""
        self.dut.tap_edges.value = tap_word(taps, start_ps)
        self.dut.tap_count.value = len(taps)
        self.tap_start ^= 1
        self.dut.tap_start.value = self.tap_start

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def until(self, condition, limit):
        """Step until condition(row) holds; the row, or None after limit periods."""
        for _ in range(limit):
            await self.step()
            if condition(self.rows[-1]):
                return self.rows[-1]
        return None

    async def reset(self, cycles=RESET_CYCLES):
        self.dut.rst_n.value = 0
        await self.run(4)
        self.watch_unknowns = True
        await self.run(cycles - 4)
        self.dut.rst_n.value = 1

    async def request(self, n):
        self.dut.dvfs_n.value = n
        self.dut.dvfs_req.value = 1
        self.requested = (1, n)
        if 8 <= n <= 16:
            self.target_n = n

    def drop_request(self):
        self.dut.dvfs_req.value = 0
        self.requested = (0, self.requested[1])

    async def write(self, address, value):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value
        self.dut.reg_we.value = 1
        await self.step()
        self.dut.reg_we.value = 0
        await self.step()

    # figures over the rows

    def frequency_error(self, row):
        return abs(row["frequency"] / (row["target_n"] * FREF) - 1)

    def min_phase(self, start=0, stop=None):
        return min((row["min_phase"] for row in self.rows[start:stop]), default=math.inf)

    def phase_errors(self, last):
        """Feedback rising edge less reference edge over the last periods, nearest edge each."""
        errors = []
        rows = self.rows[-last - 1:]
        edges = [t for row in rows for t in row["rising"]]
        for row in rows[1:]:
            if edges:
                errors.append(min((t - row["time"] for t in edges), key=abs))
        return errors


# figures

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a number")
    return float(value)


def flag_periods(last_edge, flagged, fref=FREF):
    """Reference periods from the last reference edge to the lor flag, times in s."""
    last_edge, flagged, fref = (_number(v, k) for v, k in ((last_edge, "last edge"), (flagged, "flag"), (fref, "fref")))
    if fref <= 0:
        raise ValueError(f"fref = {fref} is not positive")
    if flagged <= last_edge:
        raise ValueError(f"the flag at {flagged} s is not after the last reference edge at {last_edge} s")
    return (flagged - last_edge) * fref


def top_ports(path=ANALOG_TOP, name="farin_analog"):
    """Port names of the subcircuit name in the netlist at path, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no netlist at {path}")
    lines = [line.split() for line in re.sub(r"\n\+", " ", path.read_text()).splitlines()]
    heads = [i for i, fields in enumerate(lines) if fields[:1] and fields[0].lower() == ".subckt"
             and fields[1:2] and fields[1].lower() == name]
    if len(heads) != 1:
        raise ValueError(f"{path.name}: {len(heads)} .subckt lines for {name}, not one")
    fields = lines[heads[0]]
    ends = [i for i, f in enumerate(lines) if i > heads[0] and f[:1] and f[0].lower() == ".ends"]
    if not ends:
        raise ValueError(f"{path.name}: no .ends after .subckt {name}")
    ports = []
    for field in fields[2:]:
        if "=" in field or field.lower() == "params:":
            break
        if not re.fullmatch(r"[A-Za-z_]\w*", field):
            raise ValueError(f"{path.name}: port {field!r} of {name} is not a net name")
        ports.append(field.lower())
    if not ports or len(set(ports)) != len(ports):
        raise ValueError(f"{path.name}: .subckt {name} has no ports or a port twice: {ports}")
    return ports


def wired_inputs(ports):
    """The logic inputs whose port the analog top has."""
    if isinstance(ports, (str, bytes)):
        raise ValueError(f"ports {ports!r} are not a list")
    return {name for name, port in TOP_PORTS.items() if port in set(ports)}


def tap_word(taps, start_ps):
    """Tap edges (time in s, level) packed for the top: 16 bits an edge, ps after start_ps and the level on top.

    An edge before start_ps goes at start_ps, and one past the period at its
    end, so that the top's schedule ends before the next period starts.
    """
    if len(taps) > TAP_EDGES:
        raise ValueError(f"{len(taps)} tap edges in one reference period, over {TAP_EDGES}")
    word = 0
    last = 0
    for index, (time_s, level) in enumerate(taps):
        time_s = _number(time_s, "tap edge time")
        if level not in (0, 1, False, True):
            raise ValueError(f"tap level {level!r} is not 0 or 1")
        offset = min(max(int(round(time_s * 1e12)) - start_ps, 0), PERIOD_PS - 2)
        if offset < last:
            raise ValueError(f"tap edge at {time_s} s is out of order")
        last = offset
        word |= (offset | (int(level) << 15)) << (16 * index)
    return word


def hold_error_pct(frequencies, target):
    """Worst frequency error over the hold, either sign, in percent of target."""
    target = _number(target, "target")
    if target <= 0:
        raise ValueError(f"target = {target} is not positive")
    if frequencies is None or isinstance(frequencies, (str, bytes)):
        raise ValueError(f"frequencies {frequencies!r} are not a list")
    values = [_number(f, "frequency") for f in frequencies]
    if not values:
        raise ValueError("no periods in the hold")
    if min(values) < 0:
        raise ValueError(f"frequency {min(values)} is negative")
    return 100 * max(abs(f / target - 1) for f in values)


def temperature_scale(celsius):
    """The ring's frequency at a temperature, against its frequency at 25 C."""
    return 1 + TEMPERATURE_COEFFICIENT * (_number(celsius, "temperature") - 25)


def band_holds(fit, band, n, scales):
    """Whether the band reaches N*fref with its code from 16 to 111 at every scale of the ring."""
    low, high = fit.code_frequency(band, DRIFT_CODES[0]), fit.code_frequency(band, DRIFT_CODES[1] - 1)
    scales = [_number(scale, "scale") for scale in scales]
    if not scales or min(scales) <= 0:
        raise ValueError(f"scales {scales} are not positive")
    return all(low * scale <= n * FREF <= high * scale for scale in scales)


class TrimWatch:
    """Trim steps and relock windows of a run that starts in lock, one row at a time.

    sense is +1 for a ring that slows, whose code climbs past 111 so the trim
    steps up, and -1 for one that speeds up.
    """

    def __init__(self, sense):
        if sense not in (1, -1):
            raise ValueError(f"sense {sense!r} is not +1 or -1")
        self.sense = sense
        self.steps = []
        self.windows = []
        self.errors = 0
        self.rows = 0
        self.previous = None
        # the code leaves its range a cycle or two before locked falls
        self.codes = deque(maxlen=4)

    def see(self, row):
        band = 8 * row["fast"] + row["trim"]
        last = self.previous
        if last is None and not (row["locked"] and row["gate_en"]):
            raise ValueError(f"the watch starts at cycle {row['cycle']} out of lock")
        stepped = last is not None and band != 8 * last["fast"] + last["trim"]
        if stepped:
            self.steps.append({"cycle": row["cycle"], "from": 8 * last["fast"] + last["trim"], "to": band,
                               "closed": bool(last["gate_closed"])})
        if last is not None and last["locked"] and not row["locked"]:
            low, high = DRIFT_CODES
            drift = any(code >= high if self.sense > 0 else code <= low for code in self.codes)
            self.windows.append({"start": row["cycle"], "end": None, "drift": drift, "steps": 0,
                                 "codes": list(self.codes)})
        if self.windows and self.windows[-1]["end"] is None:
            window = self.windows[-1]
            window["steps"] += stepped
            if row["locked"] and row["gate_en"]:
                window["end"] = row["cycle"]
        self.errors += bool(row["error"])
        self.codes.append(row["dac"])
        self.rows += 1
        self.previous = row

    def relocks(self):
        """Cycles from lock lost to lock with the gate open, each window; None for one still open."""
        return [None if w["end"] is None else w["end"] - w["start"] for w in self.windows]

    def judge(self, check, limit=RELOCK_LIMIT, needed=True):
        """The ramp's checks; needed when the start band cannot hold N over the whole ramp."""
        if not self.rows:
            raise ValueError("the watch saw no rows")
        sense = "up" if self.sense > 0 else "down"
        edge = "111" if self.sense > 0 else "16"
        if needed:
            check("the trim steps, since the start band cannot hold N over the ramp", self.steps,
                  f"{len(self.steps)} steps")
        check("no error flag", not self.errors, f"{self.errors} cycles with error")
        lost = [w for w in self.windows if not w["drift"]]
        check(f"lock lost only for a code past {edge}", not lost,
              f"lost at cycle {lost[0]['start']} after dac codes {lost[0]['codes']}" if lost else "")
        relocks = self.relocks()
        late = [w["start"] for w, cycles in zip(self.windows, relocks) if cycles is None or cycles > limit]
        worst = max((c for c in relocks if c is not None), default=0)
        check(f"every relock within {limit} cycles", not late,
              f"from cycle {late[0]}, longest {worst} cycles" if late else f"longest {worst} cycles")
        wrong = [s for s in self.steps if s["to"] - s["from"] != self.sense]
        check(f"every trim step by one band {sense}", not wrong,
              f"band {wrong[0]['from']} to {wrong[0]['to']} at cycle {wrong[0]['cycle']}" if wrong else "")
        alone = all(w["steps"] == 1 for w in self.windows) and sum(w["steps"] for w in self.windows) == len(self.steps)
        check("one trim step in each relock window, none in lock", alone,
              "steps a window " + str([w["steps"] for w in self.windows]) + f", {len(self.steps)} steps")
        open_steps = [s["cycle"] for s in self.steps if not s["closed"]]
        check("gate reported closed before every trim step", not open_steps,
              f"open at cycle {open_steps[0]}" if open_steps else "")
        return {"trim_steps": len(self.steps), "relock_us": worst / FREF * 1e6}


# shared checks

def no_unknowns(loop, check):
    check("no output unknown after reset", not loop.unknown, ", ".join(sorted(loop.unknown)))


def no_false_flag(loop, check):
    check("no lor flag while the reference runs", loop.false_flag is None,
          f"first at cycle {loop.false_flag}" if loop.false_flag is not None else "")


def band_bits(loop, check, start=4):
    """From the fourth cycle of reset on, when no output may be unknown."""
    bad = [row["cycle"] for row in loop.rows[start:] if row["fast"] == row["slow"]]
    check("fast and slow are complements", not bad, f"first at cycle {bad[0]}" if bad else "")


def pulse(loop, check, start=0, stop=None):
    shortest = loop.min_phase(start, stop)
    check("no output phase under 90 ps", shortest >= MIN_PULSE, f"{shortest * 1e12:.1f} ps")
    return shortest


def gate_waits_for_lock(loop, check, start=0):
    """The gate opens only after 64 reference cycles of lock, and never while unlocked."""
    rows = loop.rows[start:]
    early = [row["cycle"] for row in rows if row["gate_en"] and not row["locked"]]
    check("gate closed while not locked", not early, f"gate_en without lock at cycle {early[0]}" if early else "")
    opened = next((i for i, row in enumerate(rows) if row["gate_en"]), None)
    if opened is None:
        return check("gate opens after lock", False, "gate never opened")
    locked_from = opened
    while locked_from > 0 and rows[locked_from - 1]["locked"]:
        locked_from -= 1
    return check("gate opens after 64 cycles of lock", opened - locked_from >= GATE_DELAY,
                 f"{opened - locked_from} cycles")


def locked_at(loop, check, n, label="locked"):
    row = loop.rows[-1]
    errors = loop.phase_errors(32)
    worst_phase = max((abs(e) for e in errors), default=math.inf)
    mean_f = sum(r["frequency"] for r in loop.rows[-32:]) / 32
    check(f"{label}: locked, gate open, no error", row["locked"] and row["gate_en"] and not row["error"],
          f"locked {row['locked']} gate_en {row['gate_en']} error {row['error']}")
    check(f"{label}: divider at N = {n}", row["div_n"] == n, f"div_n {row['div_n']}")
    check(f"{label}: dvfs_ack", row["dvfs_ack"] == 1, f"ack {row['dvfs_ack']}")
    check(f"{label}: mean frequency within 0.1 %", abs(mean_f / (n * FREF) - 1) < 1e-3,
          f"{(mean_f / (n * FREF) - 1) * 100:+.4f} %")
    check(f"{label}: phase error within 20 ps", worst_phase <= LOCK_PHASE, f"{worst_phase * 1e12:.1f} ps")
    check(f"{label}: pump on, guard on", row["pump_en"] and row["guard"], f"pump_en {row['pump_en']} guard {row['guard']}")


async def start_up(loop, n=16, limit=LOCK_LIMIT, done=lambda row: row["gate_en"] and row["locked"]):
    """Reset with the request for n held, then run to the gate opening."""
    await loop.start()
    await loop.request(n)
    await loop.reset()
    return await loop.until(done, limit)


def ack_rule(loop, check):
    """dvfs_ack only when locked, gate open, locked N equal to dvfs_n and the request held (R14)."""
    bad = [row["cycle"] for row in loop.rows if row["dvfs_ack"]
           and not (row["locked"] and row["gate_en"] and row["req"] and row["div_n"] == row["req_n"])]
    check("dvfs_ack only for the locked, requested N", not bad, f"first at cycle {bad[0]}" if bad else "")


async def settle(loop, cycles=200):
    await loop.run(cycles)


def relock_time(loop, start):
    """Time from the request's cycle to the last period outside 1 % of the target."""
    rows = loop.rows[start:]
    last_out = None
    for row in rows:
        if loop.frequency_error(row) > FREQUENCY_TOLERANCE:
            last_out = row
    if last_out is None:
        return 0.0
    return last_out["time"] + 1 / FREF - rows[0]["time"]


async def step_n(loop, check, n, label):
    """Request n in lock; the gate closes before N changes, then relock and ack."""
    start = len(loop.rows)
    old_n = loop.rows[-1]["div_n"]
    await loop.request(n)
    row = await loop.until(lambda r: r["gate_en"] and r["locked"] and r["div_n"] == n, RELOCK_LIMIT)
    rows = loop.rows[start:]
    moved = next((i for i, r in enumerate(rows) if r["div_n"] != old_n), None)
    closed = next((i for i, r in enumerate(rows) if r["gate_closed"]), None)
    check(f"{label}: gate closed before N moves", moved is None or (closed is not None and closed <= moved),
          f"N moved at {moved}, gate closed at {closed}")
    check(f"{label}: relocks within {RELOCK_LIMIT} cycles", row is not None)
    if row is None:
        return None
    await settle(loop, 100)
    locked_at(loop, check, n, label)
    pulse(loop, check, start)
    return relock_time(loop, start)


# cases

async def case_startup(loop, check, n):
    row = await start_up(loop, n)
    no_unknowns(loop, check)
    check(f"locks from reset at N = {n}", row is not None, "" if row else f"no lock in {LOCK_LIMIT} cycles")
    first = loop.rows[RESET_CYCLES] if len(loop.rows) > RESET_CYCLES else loop.rows[-1]
    check("reset values: band 0, pump off, guard off, gate shut",
          (8 * first["fast"] + first["trim"], first["pump_en"], first["guard"], first["gate_en"]) == (0, 0, 0, 0),
          f"band {8 * first['fast'] + first['trim']} pump_en {first['pump_en']} guard {first['guard']} gate_en {first['gate_en']}")
    if row is None:
        return
    gate_waits_for_lock(loop, check)
    await settle(loop)
    locked_at(loop, check, n)
    band_bits(loop, check)
    pulse(loop, check)
    check("no error, lor or reject", not any(loop.rows[-1][k] for k in ("error", "lor", "reject")))


async def case_n_steps(loop, check, steps):
    row = await start_up(loop, steps[0])
    if not check(f"start-up lock at N = {steps[0]}", row is not None):
        return
    await settle(loop)
    times = []
    for n in steps[1:]:
        result = await step_n(loop, check, n, f"step to {n}")
        if result is None:
            return
        times.append(result)
    worst = max(times)
    check("relock to 1 % within 2 us", worst <= 2e-6, f"worst {worst * 1e6:.3f} us")


async def case_failed_search(loop, check):
    # every band at 0.6 of its frequency, so nothing reaches 4.0 GHz
    loop.plant.scale = 0.6
    await start_up(loop, 16, done=lambda r: r["error"] or r["gate_en"])
    await loop.run(20)
    row = loop.rows[-1]
    check("error raised", row["error"] == 1)
    check("gate stays closed", not any(r["gate_en"] for r in loop.rows))
    check("dvfs_nack while the request is held", row["dvfs_nack"] == 1)
    check("no dvfs_ack", not any(r["dvfs_ack"] for r in loop.rows))
    loop.drop_request()
    await loop.run(8)
    check("dvfs_nack drops with the request", loop.rows[-1]["dvfs_nack"] == 0)


async def case_reference_loss(loop, check, figures):
    row = await start_up(loop, 16)
    if not check("start-up lock", row is not None):
        return
    await settle(loop)
    code = loop.rows[-1]["dac"]
    loop.reference = False
    stopped = len(loop.rows)
    last_edge = loop.last_reference_s
    flag = await loop.until(lambda r: r["lor"], 40)
    if not check("lor flag raised", flag is not None):
        return
    periods = flag_periods(last_edge, loop.lor_time if loop.lor_time is not None else flag["time"])
    figures["lor_flag_periods"] = periods
    check("flag within 8 reference periods", periods <= LOR_FLAG_PERIODS, f"{periods:.2f} periods")
    await hold(loop, check, figures, flag, code)
    await reference_return(loop, check, stopped)


async def hold(loop, check, figures, flag, code):
    """10 us from the flag's row with the reference stopped: pump off, code frozen, frequency held."""
    check("pump off with the flag", flag["pump_en"] == 0)
    hold_start = len(loop.rows) - 1
    await loop.run(int(HOLD_TIME * FREF) - 1)
    held = loop.rows[hold_start:]
    worst = hold_error_pct([r["frequency"] for r in held], held[0]["target_n"] * FREF)
    figures["lor_hold_pct"] = worst
    check("frequency held within 1 % for 10 us", worst <= 1.0, f"{worst:.3f} %")
    check("code frozen", all(r["dac"] == code for r in held), f"codes {sorted({r['dac'] for r in held})[:5]}")
    check("output keeps running", all(not r["gate_closed"] for r in held))
    check("flag sticky", all(r["lor"] for r in held))


async def reference_return(loop, check, stopped):
    """The reference back at another phase: the gate closes, the flag clears and the loop relocks."""
    await Timer(1234, unit="ps")
    loop.now_ps += 1234
    loop.reference = True
    back = len(loop.rows)
    row = await loop.until(lambda r: r["gate_en"] and r["locked"] and not r["lor"], RELOCK_LIMIT)
    rows = loop.rows[back:]
    cleared = next((i for i, r in enumerate(rows) if not r["lor"]), None)
    closed = next((i for i, r in enumerate(rows) if r["gate_closed"]), None)
    check("flag cleared only after the gate closed", cleared is not None and closed is not None and closed <= cleared,
          f"gate closed at {closed}, flag cleared at {cleared}")
    check("relocks after the reference returns", row is not None)
    if row is not None:
        await settle(loop, 100)
        locked_at(loop, check, 16, "after return")
    pulse(loop, check, stopped)


async def case_reference_loss_top(loop, check, figures):
    """The reference stops for 12 us in lock at N = 16, each logic input taken from its port on the analog top."""
    loop.wired = wired_inputs(top_ports())
    figures["tied_low"] = " ".join(name for name in TOP_PORTS if name not in loop.wired) or "none"
    row = await start_up(loop, 16)
    last = loop.rows[-1]
    locked = check("start-up lock", row is not None, "" if row else
                   f"no lock in {LOCK_LIMIT} cycles: band {8 * last['fast'] + last['trim']} code {last['dac']} "
                   f"pump_en {last['pump_en']} gate_en {last['gate_en']} error {last['error']}")
    if locked:
        await settle(loop)

    # the watchdog runs whatever the sequencer's state, so the reference stops without a lock too
    code = loop.rows[-1]["dac"]
    loop.reference = False
    stopped = len(loop.rows)
    last_edge = loop.last_reference_s
    flag = await loop.until(lambda r: r["lor"], TOP_STOP_CYCLES)
    periods = math.inf
    if flag is not None:
        periods = flag_periods(last_edge, loop.lor_time if loop.lor_time is not None else flag["time"])
    figures["lor_top_flags"] = int(locked and periods <= LOR_FLAG_PERIODS)
    missing = f"no flag in {TOP_STOP_CYCLES} reference periods"
    if not check("lor flag raised", flag is not None, "" if flag else missing):
        return
    check("flag within 8 reference periods", periods <= LOR_FLAG_PERIODS, f"{periods:.2f} periods")
    if not locked:
        return
    figures["lor_flag_periods"] = periods
    await hold(loop, check, figures, flag, code)
    await loop.run(max(0, TOP_STOP_CYCLES - (len(loop.rows) - stopped)))
    await reference_return(loop, check, stopped)


async def case_table_loss(loop, check, figures):
    """The reference stops while band 0 is counted at code 32, the table's slowest state (X6)."""
    await loop.start()
    await loop.request(16)
    await loop.reset()
    row = await loop.until(lambda r: r["cycle"] >= TABLE_LOSS_CYCLE, TABLE_LOSS_CYCLE + 1)
    band = 8 * row["fast"] + row["trim"]
    check("band 0 counted at code 32 with the pump off", (band, row["dac"], row["pump_en"]) == (0, 32, 0),
          f"band {band} code {row['dac']} pump_en {row['pump_en']}")
    loop.reference = False
    stopped = len(loop.rows)
    last_edge = loop.last_reference_s
    flag = await loop.until(lambda r: r["lor"], 40)
    if not check("lor flag raised", flag is not None):
        return
    periods = flag_periods(last_edge, loop.lor_time if loop.lor_time is not None else flag["time"])
    figures["lor_flag_periods"] = periods
    check("flag within 8 reference periods", periods <= LOR_FLAG_PERIODS, f"{periods:.2f} periods")
    await loop.run(100)
    held = loop.rows[stopped:]
    check("flag sticky", all(r["lor"] for r in loop.rows[-100:]))
    check("pump off and gate shut", not any(r["pump_en"] or r["gate_en"] for r in held))

    loop.reference = True
    row = await loop.until(lambda r: r["gate_en"] and r["locked"] and not r["lor"], LOCK_LIMIT)
    check("table built again and locked after the reference returns", row is not None)
    if row is not None:
        await settle(loop, 100)
        locked_at(loop, check, 16, "after return")
    pulse(loop, check, stopped)


async def case_reject(loop, check):
    row = await start_up(loop, 12)
    if not check("start-up lock", row is not None):
        return
    await settle(loop)
    before = dict(loop.rows[-1])
    for n in BAD_N:
        await loop.request(n)
        await loop.run(20)
        row = loop.rows[-1]
        check(f"DVFS N = {n} rejected", row["reject"] and row["dvfs_nack"], f"reject {row['reject']} nack {row['dvfs_nack']}")
        check(f"DVFS N = {n} leaves N, band, code and gate",
              all(row[k] == before[k] for k in ("div_n", "fast", "trim", "gate_en", "locked")),
              f"div_n {row['div_n']} gate_en {row['gate_en']}")
        check(f"DVFS N = {n} gives no ack", row["dvfs_ack"] == 0)
        loop.drop_request()
        await loop.run(4)
        check(f"DVFS N = {n}: nack drops with the request", loop.rows[-1]["dvfs_nack"] == 0)
    for n in BAD_N:
        await loop.write(REG_N, n)
        await loop.run(20)
        row = loop.rows[-1]
        check(f"register N = {n} rejected", row["reject"] == 1)
        check(f"register N = {n} leaves N and lock",
              all(row[k] == before[k] for k in ("div_n", "fast", "trim", "gate_en", "locked")),
              f"div_n {row['div_n']} gate_en {row['gate_en']}")
    # mid-search: a good request, then a bad one while it runs
    await loop.request(16)
    await loop.run(20)
    loop.drop_request()
    await loop.step()
    await loop.request(31)
    await loop.run(20)
    check("N = 31 mid-search rejected", loop.rows[-1]["reject"] == 1)
    loop.drop_request()
    loop.target_n = 16
    row = await loop.until(lambda r: r["gate_en"] and r["locked"], RELOCK_LIMIT)
    check("search after the rejected request locks N = 16", row is not None and row["div_n"] == 16)
    pulse(loop, check)


async def case_second_request(loop, check):
    row = await start_up(loop, 16)
    if not check("start-up lock", row is not None):
        return
    await settle(loop)
    await loop.request(12)
    await loop.run(30)
    check("no ack during the search for 12", not any(r["dvfs_ack"] for r in loop.rows[-30:]))
    await loop.request(9)
    row = await loop.until(lambda r: r["gate_en"] and r["locked"] and r["div_n"] == 9 and r["dvfs_ack"], RELOCK_LIMIT)
    check("locks the second request, N = 9, with its ack", row is not None)
    pulse(loop, check)


async def case_railed(loop, check):
    """The ring drops out of the chosen band's reach as acquisition starts, so the code rails at 127 (R7)."""
    await loop.start()
    await loop.request(16)
    await loop.reset()
    row = await loop.until(lambda r: r["pump_en"], LOCK_LIMIT)
    if not check("acquisition starts", row is not None):
        return
    band = 8 * row["fast"] + row["trim"]
    top = loop.fit.code_frequency(band, 127)
    loop.plant.scale = 0.98 * 16 * FREF / top
    row = await loop.until(lambda r: 8 * r["fast"] + r["trim"] != band or r["error"], RELOCK_LIMIT)
    check("railed code moves to the neighbour band or raises error", row is not None)
    if row is None:
        return
    check("neighbour band is the faster one", 8 * row["fast"] + row["trim"] == band + 1 or row["error"],
          f"band {band} to {8 * row['fast'] + row['trim']}")
    row = await loop.until(lambda r: (r["gate_en"] and r["locked"]) or r["error"], RELOCK_LIMIT)
    check("relocks in the neighbour band", row is not None and row["locked"] and not row["error"])
    if row is not None and row["locked"]:
        await settle(loop, 100)
        locked_at(loop, check, 16, "after the neighbour band")
    pulse(loop, check)


async def case_lock_loss(loop, check):
    """A 9 % frequency step in lock must end the lock or be pulled back, never stay locked off frequency."""
    row = await start_up(loop, 16)
    if not check("start-up lock", row is not None):
        return
    await settle(loop)
    loop.plant.scale = 0.91
    await loop.run(LOSS_WINDOW)
    after = loop.rows[-LOSS_WINDOW // 2:]
    wrong = [r for r in after if r["locked"] and r["gate_en"] and loop.frequency_error(r) > FREQUENCY_TOLERANCE]
    check("no lock with the gate open while 1 % off", not wrong,
          f"{len(wrong)} of the last {len(after)} cycles, {100 * loop.frequency_error(after[-1]):.2f} % off" if wrong else "")
    row = await loop.until(lambda r: r["gate_en"] and r["locked"] and loop.frequency_error(r) < 1e-3, RELOCK_LIMIT)
    check("relocks at N = 16", row is not None)
    pulse(loop, check)


async def case_residual(loop, check):
    """The ring moves 5 % as acquisition starts, so the gears start 5 % off."""
    await loop.start()
    await loop.request(16)
    await loop.reset()
    # the confirming count ends where the pump comes on
    row = await loop.until(lambda r: r["pump_en"], LOCK_LIMIT)
    if not check("acquisition starts", row is not None):
        return
    loop.plant.scale = 1.05
    start = len(loop.rows)
    row = await loop.until(lambda r: r["gate_en"] and r["locked"], RELOCK_LIMIT)
    check("locks from a 5 % residual", row is not None)
    if row is None:
        return
    codes = [r["dac"] for r in loop.rows[start:start + 50]]
    check("code first moves down, the right sense for a fast ring", codes[-1] < codes[0], f"{codes[0]} to {codes[-1]}")
    await settle(loop)
    locked_at(loop, check, 16)


async def case_drift(loop, check):
    """Drift in lock walks the code past 111: the trim steps like a group crossing (S1)."""
    row = await start_up(loop, 16)
    if not check("start-up lock", row is not None):
        return
    await settle(loop)
    start_row = loop.rows[-1]
    band = 8 * start_row["fast"] + start_row["trim"]
    # slow the ring at about half the tracking gear's slew until the lock code must pass 111
    floor = loop.fit.code_frequency(band, start_row["dac"]) / loop.fit.code_frequency(band, 116)
    loop.keep = 3000
    ramp = 0
    row = start_row
    while 8 * row["fast"] + row["trim"] == band and ramp < DRIFT_LIMIT:
        loop.plant.scale = max(floor, loop.plant.scale - DRIFT_RATE)
        await loop.step()
        row = loop.rows[-1]
        ramp += 1
    check("trim steps once the code passes 111", 8 * row["fast"] + row["trim"] != band,
          f"code {row['dac']} after {ramp} cycles")
    rows = loop.rows[-loop.keep:]
    moved = next((i for i, r in enumerate(rows) if 8 * r["fast"] + r["trim"] != band), None)
    closed = next((i for i, r in enumerate(rows) if r["gate_closed"]), None)
    if moved is not None:
        check("trim steps by one in its group", 8 * rows[moved]["fast"] + rows[moved]["trim"] == band + 1,
              f"band {band} to {8 * rows[moved]['fast'] + rows[moved]['trim']}")
        check("gate closed before the trim step", closed is not None and closed <= moved,
              f"closed at {closed}, moved at {moved}")
        check("guard released for the step", rows[moved]["guard"] == 0)
    loop.keep = None
    row = await loop.until(lambda r: r["gate_en"] and r["locked"], RELOCK_LIMIT)
    check("relocks after the trim step", row is not None)
    if row is not None:
        await settle(loop, 100)
        locked_at(loop, check, 16, "after the step")
    check("no output phase under 90 ps", loop.shortest >= MIN_PULSE, f"{loop.shortest * 1e12:.1f} ps")


async def case_stale_table(loop, check):
    """Drift after the table was made: the confirming count must correct the whole table (S3)."""
    row = await start_up(loop, 16)
    if not check("start-up lock", row is not None):
        return
    await settle(loop)
    loop.plant.scale = 0.96
    result = await step_n(loop, check, 11, "step to 11 with the table 4 % stale")
    check("relocks with a stale table", result is not None)


async def case_edge_band(loop, check, figures, old_n, new_n):
    """A step to an N that one band alone reaches, at a code outside 16 to 111: it must lock and hold."""
    row = await start_up(loop, old_n)
    if not check(f"start-up lock at N = {old_n}", row is not None):
        return
    await settle(loop)
    start = len(loop.rows)
    result = await step_n(loop, check, new_n, f"step {old_n} to {new_n}")
    rows = loop.rows[start:]
    locks = sum(1 for before, after in zip(rows, rows[1:]) if after["locked"] and not before["locked"])
    acked = next((r for r in rows if r["dvfs_ack"]), None)
    figures["locks"] = locks
    if acked is not None:
        figures["ack_us"] = (acked["time"] - rows[0]["time"]) * 1e6
    # the 2 us limit is on the relock to 1 %, not on the ack, which waits for lock and 64 cycles more
    check(f"dvfs_ack within {RELOCK_LIMIT} cycles of the request", acked is not None,
          f"{figures['ack_us']:.3f} us" if acked is not None else
          f"no ack in {len(rows)} cycles, {locks} locks, gate open in {sum(r['gate_en'] for r in rows)} cycles, "
          f"error {rows[-1]['error']}, nack {rows[-1]['dvfs_nack']}, band {8 * rows[-1]['fast'] + rows[-1]['trim']}")
    if result is None:
        return
    figures["relock_us"] = result * 1e6
    check("relock to 1 % within 2 us", result <= 2e-6, f"{result * 1e6:.3f} us")

    # the held lock
    band = 8 * loop.rows[-1]["fast"] + loop.rows[-1]["trim"]
    figures["band"] = band
    figures["code"] = loop.rows[-1]["dac"]
    held_from = len(loop.rows)
    await loop.run(EDGE_HOLD_CYCLES)
    held = loop.rows[held_from:]
    lost = next((r for r in held if not (r["locked"] and r["gate_en"]) or r["error"]
                 or 8 * r["fast"] + r["trim"] != band), None)
    check(f"lock held {EDGE_HOLD_CYCLES} cycles in band {band}, gate open, no error", lost is None,
          "" if lost is None else f"at cycle {lost['cycle']}: locked {lost['locked']} gate_en {lost['gate_en']} "
          f"error {lost['error']} band {8 * lost['fast'] + lost['trim']} code {lost['dac']}")
    figures["held_codes"] = f"{min(r['dac'] for r in held)} to {max(r['dac'] for r in held)}"
    locked_at(loop, check, new_n, "after the hold")


def slowed_group(fit, group, factor):
    """The fit with every band of one group slowed by factor."""
    bands = {band: (vcs, fs * factor if band // plant.GROUP == group else fs) for band, (vcs, fs) in fit.bands.items()}
    return dataclasses.replace(fit, bands=bands)


def band_of(row):
    return 8 * row["fast"] + row["trim"]


def in_window(code):
    return DRIFT_CODES[0] <= code < DRIFT_CODES[1]


async def hold_lock(loop, check, band, label):
    """EDGE_HOLD_CYCLES more periods, all locked in band with the gate open and no error."""
    start = len(loop.rows)
    await loop.run(EDGE_HOLD_CYCLES)
    lost = next((r for r in loop.rows[start:] if not (r["locked"] and r["gate_en"] and r["dvfs_ack"])
                 or r["error"] or band_of(r) != band), None)
    check(f"{label}: lock and ack held {EDGE_HOLD_CYCLES} cycles in band {band}", lost is None,
          "" if lost is None else f"at cycle {lost['cycle']}: locked {lost['locked']} gate_en {lost['gate_en']} "
          f"ack {lost['dvfs_ack']} error {lost['error']} band {band_of(lost)} code {lost['dac']}")


async def case_held_rail(loop, check, figures, start_n, n, band, code, sense):
    """N reached by one band alone, locked at a code outside 16 to 111, then the ring drifts until the code rails.

    The lock must hold with the gate open, and the rail must end in error and
    dvfs_nack with the gate closed (R7). sense is +1 for a ring that slows,
    whose code climbs to 127. N is reached from start_n by a request.
    """
    loop.plant.scale = n * FREF / loop.fit.code_frequency(band, code)
    row = await start_up(loop, start_n)
    if not check(f"start-up lock at N = {start_n}", row is not None):
        return
    await settle(loop)
    if n != start_n and await step_n(loop, check, n, f"step {start_n} to {n}") is None:
        return
    row = loop.rows[-1]
    figures["band"], figures["code"] = band_of(row), row["dac"]
    check(f"locked in band {band} outside 16 to 111", band_of(row) == band and not in_window(row["dac"]),
          f"band {band_of(row)} code {row['dac']}")
    await hold_lock(loop, check, band_of(row), "at the start")

    # drift to the rail
    rail = 127 if sense > 0 else 0
    start = len(loop.rows)
    raised = None
    for _ in range(RAIL_LIMIT):
        loop.plant.scale -= sense * RAIL_RATES[band]
        await loop.step()
        if loop.rows[-1]["error"]:
            raised = loop.rows[-1]
            break
    rows = loop.rows[start:]
    check("error raised once the code rails", raised is not None,
          f"code {rows[-1]['dac']} locked {rows[-1]['locked']} after {len(rows)} cycles")
    if raised is None:
        return
    figures["error_cycles"] = len(rows)
    # the dac shows the modulator's floor or floor + 1
    railed = next((i for i, r in enumerate(rows) if abs(r["dac"] - rail) <= 1), None)
    closed = next((i for i, r in enumerate(rows) if not r["gate_en"]), None)
    check(f"gate open until the code is at {rail}", railed is not None and closed is not None and closed >= railed,
          f"code at {rail} from cycle {railed}, gate shut at {closed}")
    check(f"band {band} kept on the way to the error", all(band_of(r) == band for r in rows))
    await loop.run(200)
    after = loop.rows[-200:]
    wrong = next((r for r in after if not (r["error"] and r["dvfs_nack"]) or r["gate_en"] or r["dvfs_ack"]), None)
    check("error and dvfs_nack held, gate closed, no ack", wrong is None,
          "" if wrong is None else f"at cycle {wrong['cycle']}: error {wrong['error']} nack {wrong['dvfs_nack']} "
          f"gate_en {wrong['gate_en']} ack {wrong['dvfs_ack']}")
    loop.drop_request()
    await loop.run(8)
    check("dvfs_nack drops with the request", loop.rows[-1]["dvfs_nack"] == 0)


async def case_group_edge(loop, check, figures, n, band, code):
    """The code passes 16 at a group's edge whose other group cannot reach N: one search, then a hold."""
    loop.fit = slowed_group(loop.fit, 1 - band // plant.GROUP, GAP_FACTOR)
    loop.plant = plant.Plant(loop.fit, vc=loop.fit.dac_vc[0])
    loop.plant.scale = n * FREF / loop.fit.code_frequency(band, code)
    row = await start_up(loop, n)
    if not check(f"start-up lock at N = {n}", row is not None):
        return
    await settle(loop)
    row = loop.rows[-1]
    check(f"locked in band {band} inside 16 to 111", band_of(row) == band and in_window(row["dac"]),
          f"band {band_of(row)} code {row['dac']}")

    # a faster ring until the drift step closes the gate
    start = len(loop.rows)
    row = None
    for _ in range(RAIL_LIMIT):
        loop.plant.scale += RAIL_RATES[band]
        await loop.step()
        if not loop.rows[-1]["gate_en"]:
            row = loop.rows[-1]
            break
    check("gate closes once the code passes 16", row is not None and loop.rows[-2]["dac"] <= DRIFT_CODES[0],
          f"code {loop.rows[-2]['dac']}")
    if row is None:
        return
    figures["drift_cycles"] = len(loop.rows) - start
    row = await loop.until(lambda r: r["gate_en"] and r["locked"], RELOCK_LIMIT)
    check(f"relocks in band {band}, the search's only band", row is not None and band_of(row) == band,
          "no relock" if row is None else f"band {band_of(row)} code {row['dac']}")
    if row is None:
        return
    figures["code"] = row["dac"]
    await hold_lock(loop, check, band, "after the search")
    locked_at(loop, check, n, "after the hold")


async def case_reset_states(loop, check):
    """Reset in each state of the sequencer, the gate closing before band and code move (R13)."""
    await loop.start()
    await loop.request(16)
    states = [
        ("table", lambda r: not r["pump_en"] and r["cycle"] > 2000),
        ("acquisition", lambda r: r["pump_en"] and not r["locked"]),
        ("locked, gate shut", lambda r: r["locked"] and not r["gate_en"]),
        ("gate open", lambda r: r["gate_en"] and r["cycle"] > 0),
    ]
    for name, condition in states:
        await loop.reset()
        first = len(loop.rows)
        row = await loop.until(lambda r, c=condition, f=first: r["cycle"] > loop.rows[f]["cycle"] and c(r), LOCK_LIMIT)
        if not check(f"reaches {name}", row is not None):
            continue
        if name == "gate open":
            await loop.run(100)
        before = loop.rows[-1]
        loop.dut.rst_n.value = 0
        at = len(loop.rows)
        await loop.run(RESET_CYCLES)
        rows = loop.rows[at:]
        closed = next((i for i, r in enumerate(rows) if r["gate_closed"]), None)
        moved = next((i for i, r in enumerate(rows)
                      if (r["fast"], r["trim"], r["dac"]) != (before["fast"], before["trim"], before["dac"])), None)
        check(f"reset in {name}: band and code hold until the gate is closed",
              moved is None or (closed is not None and closed <= moved), f"moved at {moved}, closed at {closed}")
        pulse(loop, check, at)
        loop.dut.rst_n.value = 1
    no_unknowns(loop, check)


def every_step(values):
    """An order of values that steps once between every ordered pair (an Euler circuit)."""
    remaining = {a: [b for b in values if b != a] for a in values}
    stack, circuit = [values[0]], []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop(0))
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


async def case_relock_sweep(loop, check, figures):
    """Start-up at N = 8, then every N step from 8 to 16 with its relock time."""
    order = every_step(list(range(8, 17)))
    row = await start_up(loop, order[0])
    if not check(f"start-up lock at N = {order[0]}", row is not None):
        return
    await settle(loop)
    worst = 0.0
    for old, new in zip(order, order[1:]):
        result = await step_n(loop, check, new, f"step {old} to {new}")
        if result is None:
            figures["relock_failed"] = f"no relock from {old} to {new}"
            break
        worst = max(worst, result)
    else:
        figures["relock_us"] = worst * 1e6
    figures["seq_min_pulse_ps"] = loop.shortest * 1e12
    check("relock to 1 % within 2 us", worst <= 2e-6 and "relock_failed" not in figures,
          f"worst {worst * 1e6:.3f} us")


async def case_temperature_ramp(loop, check, figures, n, start_c, stop_c):
    """A temperature ramp in lock: every code past 16 or 111 steps the trim and relocks (R8)."""
    start, stop = temperature_scale(start_c), temperature_scale(stop_c)
    loop.plant.scale = start
    row = await start_up(loop, n)
    if not check(f"start-up lock at N = {n} and {start_c} C", row is not None):
        return
    await settle(loop)
    band = 8 * loop.rows[-1]["fast"] + loop.rows[-1]["trim"]
    figures["start_band"] = band

    # a slowing ring climbs past code 111, so its trim steps up
    watch = TrimWatch(1 if stop < start else -1)
    loop.keep = 64
    loop.watch = watch
    cycles = math.ceil(abs(stop - start) / RAMP_RATE)
    for cycle in range(1, cycles + 1):
        loop.plant.scale = start + (stop - start) * min(1.0, cycle * RAMP_RATE / abs(stop - start))
        await loop.step()
    row = await loop.until(lambda r: r["locked"] and r["gate_en"], RELOCK_LIMIT)
    check(f"locked at {stop_c} C after the ramp", row is not None)
    await settle(loop, 100)
    loop.watch = None

    figures.update(watch.judge(check, needed=not band_holds(loop.fit, band, n, (start, stop))))
    figures["end_band"] = 8 * loop.rows[-1]["fast"] + loop.rows[-1]["trim"]
    figures["ramp_cycles"] = cycles
    figures["min_phase_ps"] = loop.shortest * 1e12
    locked_at(loop, check, n, f"at {stop_c} C")
    check("no output phase under 90 ps", loop.shortest >= MIN_PULSE, f"{loop.shortest * 1e12:.1f} ps")


def group_steps(fit):
    """N values either side of the group boundary, from the fit's lock bands."""
    lock = {}
    for n in range(8, 17):
        target = n * FREF
        best = min(fit.bands, key=lambda b: abs(fit.code_frequency(b, 64) - target))
        lock[n] = best
    slow = [n for n in lock if lock[n] < 8]
    fast = [n for n in lock if lock[n] >= 8]
    if not slow or not fast:
        return [16, 8, 16]
    return [max(fast), max(slow), min(fast), min(slow), max(fast)]


def trace(path, rows):
    columns = ["cycle", "time", "frequency", "target_n", "min_phase"] + list(OUTPUTS)
    lines = [",".join(columns)]
    for row in rows:
        lines.append(",".join(f"{row[c]:.6g}" if isinstance(row[c], float) else str(row[c]) for c in columns))
    path.write_text("\n".join(lines) + "\n")


CASES = {
    "startup_n8": lambda loop, check, figures: case_startup(loop, check, 8),
    "startup_n12": lambda loop, check, figures: case_startup(loop, check, 12),
    "startup_n16": lambda loop, check, figures: case_startup(loop, check, 16),
    "n_range": lambda loop, check, figures: case_n_steps(loop, check, [16, 8, 16, 12, 8]),
    "n_group": lambda loop, check, figures: case_n_steps(loop, check, group_steps(loop.fit)),
    "n_low": lambda loop, check, figures: case_n_steps(loop, check, [16, 9, 10, 9]),
    "failed_search": lambda loop, check, figures: case_failed_search(loop, check),
    "reference_loss": case_reference_loss,
    "reference_loss_top": case_reference_loss_top,
    "table_loss": case_table_loss,
    "reject": lambda loop, check, figures: case_reject(loop, check),
    "second_request": lambda loop, check, figures: case_second_request(loop, check),
    "railed": lambda loop, check, figures: case_railed(loop, check),
    "lock_loss": lambda loop, check, figures: case_lock_loss(loop, check),
    "residual": lambda loop, check, figures: case_residual(loop, check),
    "drift": lambda loop, check, figures: case_drift(loop, check),
    "stale_table": lambda loop, check, figures: case_stale_table(loop, check),
    "reset_states": lambda loop, check, figures: case_reset_states(loop, check),
    "relock_sweep": case_relock_sweep,
    "edge_band_n9": lambda loop, check, figures: case_edge_band(loop, check, figures, 16, 9),
    "rail_band0_n9": lambda loop, check, figures: case_held_rail(loop, check, figures, 16, 9, 0, 6, -1),
    "rail_band15_n16": lambda loop, check, figures: case_held_rail(loop, check, figures, 16, 16, 15, 122, 1),
    "group_edge_n13": lambda loop, check, figures: case_group_edge(loop, check, figures, 13, 8, 26),
    "heating_n16": lambda loop, check, figures: case_temperature_ramp(loop, check, figures, 16, -40, 125),
    "cooling_n16": lambda loop, check, figures: case_temperature_ramp(loop, check, figures, 16, 125, -40),
    "heating_n8": lambda loop, check, figures: case_temperature_ramp(loop, check, figures, 8, -40, 125),
    "cooling_n8": lambda loop, check, figures: case_temperature_ramp(loop, check, figures, 8, 125, -40),
}


@cocotb.test()
async def cases(dut):
    fits = {corner: plant.load_fit(path) for corner, path in json.loads(os.environ["LOGIC_FITS"]).items()}
    results = []
    out = Path(os.environ["LOGIC_RESULTS"])
    for entry in os.environ["LOGIC_CASES"].split(","):
        name, corner = entry.split("@")
        check = Check()
        figures = {}
        loop = Loop(dut, fits[corner], check)
        started = time.process_time()
        try:
            await CASES[name](loop, check, figures)
        except Exception as error:  # a case that crashes is a failed check, and the rest still run
            check("case ran to its end", False, f"{type(error).__name__}: {error}; "
                  + traceback.format_exc(limit=3).replace("\n", " | "))
        ack_rule(loop, check)
        no_false_flag(loop, check)
        loop.dut.rst_n.value = 0
        loop.dut.dvfs_req.value = 0
        results.append({"case": name, "corner": corner, "checks": check.items, "figures": figures,
                        "cycles": loop.cycle, "cpu_s": time.process_time() - started,
                        "min_phase_s": loop.shortest})
        out.write_text(json.dumps(results, indent=1, default=str))
        if os.environ.get("LOGIC_TRACE"):
            trace(Path(os.environ["LOGIC_TRACE"]) / f"{name}_{corner}.csv", loop.rows)
        dut._log.info("%s@%s: %s", name, corner, "pass" if all(c["pass"] for c in check.items) else "FAIL")
