#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    self-checking logic bench around the loop plant
# ----------------------------------------------------------------------------

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.window import searched_bands  # noqa: E402
from model.logic_loop import (BAND_IN_USE, CASES, CONTROL, DITHER_EN, FORCE_OFF, FORCE_ON,  # noqa: E402
                              OUTPUT_CONTROL, RATIO_INTEGER, STATUS, TRACKING, TRACKING_EN, TREF, TRIM_IN_USE,
                              TRIM_OVERRIDE, TRIM_OVERRIDE_EN, LogicLoopError, case, load_hold, load_tuning,
                              run_cases, write_ratio)
from model.plant import TRIM_MID, read_tracking  # noqa: E402

FREF        = 250e6
WINDOW      = (0.2, 0.45)
COUNT_HZ    = FREF / 8
LOCK_LIMIT  = 2000          # 8 us in reference cycles
SOAK        = 20000
RECORD      = 65536
RECORD_SKIP = 16
SETTLED     = 64
SLIP_AFTER  = 500
REFUSED_RUN = 1000
MEAN_SLACK  = 3

# The moduli of a run sum to their count times L + K/256 only to within the
# residue of the first accumulator and the counts left in the differentiators,
# which MEAN_SLACK allows.

# status register bits
LOCKED, LOSS_OF_LOCK, CAL_FAIL, SEARCHING, RATIO_ERROR, OUTPUT_EN, TRIM_AT_END = (1 << bit for bit in range(7))

# trim and window detector figures of the plant, and the folder of the ring
# tables at the temperature and supply ends
TRACKING_FIGURES = CASES / "plant_tracking.txt"
EXTREME_TABLES   = CASES

# Corner settings of the plant for each tuning table. The pump current stays
# at its typical figure, because the bench has no pump run of its own. Each
# table brings the hold buffer's table of its corner.
CORNER = {
    "slow":    {"vdd": 0.665, "rscale": 1.2, "cscale": 1.2},
    "typical": {"vdd": 0.70,  "rscale": 1.0, "cscale": 1.0},
    "fast":    {"vdd": 0.735, "rscale": 0.8, "cscale": 0.8},
}


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    name:    str
    tuning:  object
    steps:   list
    check:   Callable
    corner:  str = "typical"
    tunings: dict = field(default_factory=dict)
    holds:   dict = field(default_factory=dict)
    forced:  bool = False
    hold:    str | None = None
    vdd:     float | None = None

    def spec(self, tracking):
        figures = {**CORNER[self.corner], **tracking}
        if self.vdd is not None:
            figures["vdd"] = self.vdd
        return case(self.name, self.tuning, self.steps, figures, self.tunings, self.hold or self.corner, self.holds)


def until(signal, value, cycles, label):
    return {"op": "until", "signal": signal, "value": value, "cycles": cycles, "label": label}


def run(cycles):
    return {"op": "run", "cycles": cycles}


def mark(label):
    return {"op": "mark", "label": label}


def read(address, label):
    return {"op": "read", "address": address, "label": label}


def target_hz(L, K):
    return (L + K / 256) * FREF


# ----------------------------------------------------------------------------
# Checks shared by the cases
# ----------------------------------------------------------------------------
# Each check returns a list of problems; an empty list is a pass.

def started(record):
    if record.crashed:
        lines = record.error.strip().splitlines()
        return [f"crashed: {lines[-1] if lines else 'no message'}"]
    late = [entry for entry in record.unknown if entry[0] > record.marks["reset_release"] + 1]
    return [f"unknown output at cycle {late[0][0]}: {late[0][1]}"] if late else []


def output_problems(record, start=0, end=None):
    """output_en must equal locked at every reference cycle in [start, end)
    while it is not forced, so it never rises before lock."""
    end = record.cycles + 1 if end is None else end
    cycles = {when for when, _ in record.changes["output_en"]} | {when for when, _ in record.changes["locked"]}
    for cycle in sorted(cycles | {start}):
        if start <= cycle < end:
            enabled, locked = record.value_at("output_en", cycle), record.value_at("locked", cycle)
            if enabled != locked:
                return [f"output_en {enabled} with locked {locked} at cycle {cycle}"]
    return []


def band_problem(tuning, target, band, vmid):
    """The kept band must reach the target inside the control window, and
    its frequency at vmid must lie within half a band step plus one count."""
    low, high = (tuning.frequency(band, v) for v in WINDOW)
    if not min(low, high) <= target <= max(low, high):
        return f"band {band} spans {low / 1e9:.3f} to {high / 1e9:.3f} GHz, not {target / 1e9:.4f}"
    steps = [abs(tuning.frequency(neighbour, vmid) - tuning.frequency(band, vmid))
             for neighbour in (band - 1, band + 1) if 0 <= neighbour <= 31]
    residual = abs(tuning.frequency(band, vmid) - target)
    if residual > max(steps) / 2 + COUNT_HZ:
        return f"band {band} is {residual / 1e6:.0f} MHz from the target at vmid"
    return None


def lock_problems(record, start, target, tuning, L, K, end=None, label="lock"):
    """Lock within LOCK_LIMIT of start and held to end with the right ratio."""
    end = record.cycles if end is None else end
    problems = []
    locked = record.rises("locked", 1, after=start, before=end)
    if locked is None or locked - start > LOCK_LIMIT:
        return [f"{label}: locked not asserted within {LOCK_LIMIT * TREF * 1e6:.0f} us"]
    if record.ever("locked", 0, after=locked + 1, before=end):
        problems.append(f"{label}: lock lost at cycle {record.rises('locked', 0, after=locked + 1, before=end)}")
    if record.ever("cal_fail", 1, after=start, before=end):
        problems.append(f"{label}: cal_fail set")

    # the search counts where the hold buffer in use holds vcp
    band = record.value_at("band", end - 1)
    issue = band_problem(tuning, target, band, record.hold_point)
    if issue:
        problems.append(f"{label}: {issue}")
    settled = float(np.mean(record.vctrl[end - SETTLED:end]))
    if not WINDOW[0] <= settled <= WINDOW[1]:
        problems.append(f"{label}: settled vctrl {settled:.3f} V outside {WINDOW[0]} to {WINDOW[1]} V")

    # one divider edge a reference cycle, at the mean ratio asked for
    moduli = record.moduli_between(locked + 1, end)
    edges = len(moduli)
    if abs(edges - (end - locked - 1)) > 1:
        problems.append(f"{label}: {edges} divider edges in {end - locked - 1} reference cycles")
    excess = int(np.sum(moduli, dtype=np.int64)) - edges * (L + K / 256)
    if abs(excess) > MEAN_SLACK:
        problems.append(f"{label}: moduli sum {excess:+.2f} away from {edges} x {L + K / 256:.4f}")
    return problems


def summary(record, start=None):
    start = record.marks["reset_release"] if start is None else start
    locked = record.rises("locked", 1, after=start)
    if locked is None:
        return "no lock"
    end = record.cycles
    return (f"lock {(locked - start) * TREF * 1e6:.2f} us, band {record.value_at('band', end - 1)}, "
            f"vctrl {np.mean(record.vctrl[end - SETTLED:end]):.3f} V")


# ----------------------------------------------------------------------------
# Lock at L = 14 on each tuning, and at the ends of the range
# ----------------------------------------------------------------------------

def lock_case(name, tuning, corner, L, K, soak=SOAK):
    table = load_tuning(tuning)
    steps = [] if (L, K) == (14, 128) else write_ratio(L, K)
    steps += [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(soak)]

    def check(record):
        problems = started(record)
        if not problems:
            problems = lock_problems(record, record.marks["reset_release"], target_hz(L, K), table, L, K)
        if not problems and K == 0 and set(record.moduli_between(record.marks["lock"])) != {L}:
            problems.append("integer mode: modulus not constant")
        return problems, summary(record)

    return Case(name, table, steps, check, corner)


# ----------------------------------------------------------------------------
# Bands at the ends of the bank and targets outside the ring's range
# ----------------------------------------------------------------------------
# The typical table is scaled so that the target falls in an end band at a
# given vctrl. At 0.25 V in band 0 or 0.42 V in band 31 the next band may be
# nearer at vmid and is then the right choice. At the hold buffer's hold
# point, where the search counts, the end band must be kept. Beyond the range,
# the target lies 200 MHz past the fastest or slowest band with vctrl at a
# rail.

def end_band_case(name, band, vctrl, L, K, held=False):
    typical = load_tuning("typical")
    table = typical.scaled(target_hz(L, K) / typical.frequency(band, vctrl))
    steps = write_ratio(L, K) + [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(2000)]

    def check(record):
        problems = started(record)
        if not problems:
            problems = lock_problems(record, record.marks["reset_release"], target_hz(L, K), table, L, K)
        kept = record.value_at("band", record.cycles - 1)
        if not problems and held and kept != band:
            problems.append(f"kept band {kept}, not {band}")
        return problems, summary(record)

    return Case(name, table, steps, check)


def outside_case(name, L, K, beyond):
    typical = load_tuning("typical")
    vdd = CORNER["typical"]["vdd"]
    target = target_hz(L, K)
    if beyond > 0:
        band, edge = 31, typical.frequency(31, 0.0)
    else:
        band, edge = 0, typical.frequency(0, vdd)
    table = typical.scaled((target + beyond) / edge)
    steps = write_ratio(L, K) + [until("cal_fail", 1, 8000, "cal_fail"), run(1000)]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        start = record.marks["reset_release"]
        if record.marks["cal_fail"] is None:
            problems.append("cal_fail not set")
        if record.ever("locked", 1, after=start):
            problems.append(f"locked asserted at cycle {record.rises('locked', 1, after=start)}")
        if record.ever("output_en", 1, after=start):
            problems.append(f"output_en set at cycle {record.rises('output_en', 1, after=start)}")
        kept = record.value_at("band", record.cycles - 1)
        if kept != band:
            problems.append(f"kept band {kept}, not the end band {band}")
        failed = record.marks["cal_fail"]
        text = f"cal_fail after {(failed - start) * TREF * 1e6:.2f} us, band {kept}" if failed else "no cal_fail"
        return problems, text

    return Case(name, table, steps, check)


# ----------------------------------------------------------------------------
# Supply step during the search, and a band step after lock
# ----------------------------------------------------------------------------
# The slow table gives way to the fast one after three trials of the first
# search, so the search ends in an inner band that is far too fast. The ring
# gains about 130%/V, so a band can reach the target below the window while
# it cannot inside it, and both cases judge their setup at the window's low
# end.

TRIAL = 72


def supply_case():
    slow, fast = load_tuning("slow"), load_tuning("fast")
    target = target_hz(14, 128)
    steps = [until("searching", 1, 200, "search"), run(3 * TRIAL + 4),
             {"op": "retune", "tuning": "fast", "vdd": CORNER["fast"]["vdd"], "hold": "fast"}, mark("retuned"),
             until("hold", 0, 1000, "release"), until("searching", 1, 3000, "retry"),
             until("locked", 1, 3000, "lock"), run(2000)]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        release, retry = record.marks["release"], record.marks["retry"]
        if release is None or retry is None:
            return [f"first search released at {release}, retried at {retry}"], "no retry"
        first = record.value_at("band", release)
        if first in (0, 31):
            problems.append(f"first search kept end band {first}")
        if fast.frequency(first, WINDOW[0]) <= target:
            problems.append(f"case setup: band {first} of the fast table reaches the target inside the window")
        if record.ever("locked", 1, after=release, before=retry):
            problems.append("locked asserted in the wrong band")
        problems += lock_problems(record, retry, target, fast, 14, 128)
        wait = (retry - release) * TREF * 1e6
        return problems, f"first band {first}, retry after {wait:.2f} us, {summary(record, retry)}"

    return Case("supply_step", slow, steps, check, "slow", {"fast": fast}, {"fast": "fast"})


def band_step_case(vmid):
    typical = load_tuning("typical")
    target = target_hz(14, 128)

    # The step makes the slowest band the search can end on 5% fast at the
    # window's low end, so no band it can lock in reaches the target inside
    # the window. The same step at 0 V would double every band.
    bands = searched_bands(typical, 14, 128, vmid)
    stepped = typical.scaled(1.05 * target / typical.frequency(max(bands), WINDOW[0]))
    steps = [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(SLIP_AFTER),
             {"op": "retune", "tuning": "stepped"}, mark("step"),
             until("locked", 0, 2000, "lost"), until("locked", 1, LOCK_LIMIT + 1000, "relock"), run(2000)]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        before = record.value_at("band", record.marks["step"])
        if before not in bands:
            problems.append(f"case setup: locked in band {before}, not one of {bands}")
        if record.marks["lost"] is None:
            return problems + ["lock not cleared after the band step"], "held"
        if record.rises("loss_of_lock", 1, after=record.marks["step"]) is None:
            problems.append("loss_of_lock not set")
        problems += lock_problems(record, record.marks["lost"], target, stepped, 14, 128, label="relock")
        lost = record.marks["lost"]
        return problems, f"lost after {lost - record.marks['step']} cycles, {summary(record, lost)}"

    return Case("band_step", typical, steps, check, tunings={"stepped": stepped})


# ----------------------------------------------------------------------------
# Slip after lock
# ----------------------------------------------------------------------------

def slip_case():
    table = load_tuning("typical")
    target = target_hz(14, 128)
    steps = [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(SLIP_AFTER), {"op": "slip"}, mark("slip"),
             until("locked", 0, 200, "lost"), until("locked", 1, LOCK_LIMIT + 1000, "relock"), run(1000),
             read(STATUS, "before_clear"), {"op": "write", "address": STATUS, "data": LOSS_OF_LOCK},
             read(STATUS, "after_clear"), run(100)]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        slip, lost = record.marks["slip"], record.marks["lost"]
        if lost is None:
            return ["locked not cleared by the slip"], "held"
        if record.value_at("output_en", lost) != 0:
            problems.append("output_en not cleared with locked")
        sticky = record.rises("loss_of_lock", 1, after=slip)
        if sticky is None:
            problems.append("loss_of_lock not set")
        elif record.ever("loss_of_lock", 0, after=sticky, before=record.marks["relock"] or record.cycles):
            problems.append("loss_of_lock cleared before it was written")
        problems += lock_problems(record, lost, target, table, 14, 128,
                                  end=record.read_cycle("before_clear") - 1, label="relock")
        if not record.read("before_clear") & LOSS_OF_LOCK:
            problems.append("loss_of_lock not set in the status register after relock")
        if record.read("after_clear") & LOSS_OF_LOCK:
            problems.append("loss_of_lock not cleared by writing 1")
        if not record.read("after_clear") & LOCKED:
            problems.append("lock lost on clearing loss_of_lock")
        return problems, f"lost {lost - slip} cycles after the slip, {summary(record, lost)}"

    return Case("slip", table, steps, check)


# ----------------------------------------------------------------------------
# Relock from a railed control voltage
# ----------------------------------------------------------------------------
# In both cases vcp sits near the supply when hold is asserted again, so the
# hold buffer must sink (vdd - vmid)/R1 to bring it back before the search
# counts. RAILED is how close to the supply vctrl must be for the case to test
# that.

RAILED      = 0.05
DRIFT_STEP  = 0.9975
DRIFT_EVERY = 32
DRIFT_LEFT  = 0.025


def counted_problem(record, start, tuning, vmid, label):
    """A search that counted with vcp at the hold point keeps one of these
    bands. A buffer too weak to bring vcp back leaves it counting high, where
    every band runs fast, and a slower band is kept."""
    kept = record.value_at("band", record.rises("hold", 0, after=start) or record.cycles)
    expected = searched_bands(tuning, 14, 128, vmid)
    if kept not in expected:
        return [f"{label}: kept band {kept}, while a search at the hold point {vmid:.4f} V ends on {expected}"]
    return []


def supply_drop_case(vmid):
    """The supply step of supply_step the other way: the fast table gives way
    to the slow one after three trials, so the search ends in a band too slow
    to reach the target at any vctrl, and vcp rails during the attempt."""
    fast, slow = load_tuning("fast"), load_tuning("slow")
    vdd = CORNER["slow"]["vdd"]
    target = target_hz(14, 128)
    steps = [until("searching", 1, 200, "search"), run(3 * TRIAL + 4),
             {"op": "retune", "tuning": "slow", "vdd": vdd, "hold": "slow"}, mark("retuned"),
             until("hold", 0, 1000, "release"), until("searching", 1, 3000, "retry"),
             until("locked", 1, LOCK_LIMIT + 200, "lock"), run(2000)]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        release, retry = record.marks["release"], record.marks["retry"]
        if release is None or retry is None:
            return [f"first search released at {release}, retried at {retry}"], "no retry"
        first = record.value_at("band", release)
        if first in (0, 31):
            problems.append(f"first search kept end band {first}")
        if slow.frequency(first, vdd) >= target:
            problems.append(f"case setup: band {first} of the slow table reaches the target below the supply")
        railed = float(record.vctrl[retry - 1])
        if railed < vdd - RAILED:
            problems.append(f"case setup: vctrl {railed:.3f} V at the retry, not within {RAILED} V of {vdd} V")
        if record.ever("locked", 1, after=release, before=retry):
            problems.append("locked asserted in the wrong band")
        problems += counted_problem(record, retry, slow, vmid, "retry")
        problems += lock_problems(record, retry, target, slow, 14, 128, label="retry")
        return problems, f"first band {first}, vctrl {railed:.3f} V at the retry, {summary(record, retry)}"

    return Case("supply_drop", fast, steps, check, "fast", {"slow": slow}, {"slow": "slow"})


def drift_tables(table, band, target, vctrl):
    """Tables scaled in steps of DRIFT_STEP until the band reaches the target
    only at vctrl."""
    end = target / table.frequency(band, vctrl)
    tables, factor = {}, 1.0
    while factor * DRIFT_STEP > end:
        factor *= DRIFT_STEP
        tables[f"drift_{len(tables)}"] = table.scaled(factor)
    tables[f"drift_{len(tables)}"] = table.scaled(end)
    return tables


def slow_slip_case(name, corner, vmid):
    """After lock the ring slows in small steps, as a drift of supply or
    temperature would, until the band in use needs vctrl DRIFT_LEFT below the
    supply. The loop follows and stays locked. A slip then clears lock with
    vcp near the supply. The corner's table is scaled to put the target on one
    band at the hold point, so that the search can end on that band alone."""
    base = load_tuning(corner)
    vdd = CORNER[corner]["vdd"]
    target = target_hz(14, 128)
    band = searched_bands(base, 14, 128, vmid)[0]
    table = base.scaled(target / base.frequency(band, vmid))
    bands = searched_bands(table, 14, 128, vmid)
    if bands != [band]:
        raise ValueError(f"{name}: the search can end on bands {bands}, and the drift needs one")
    tables = drift_tables(table, band, target, vdd - DRIFT_LEFT)
    steps = [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(SLIP_AFTER), mark("drift")]
    for step in tables:
        steps += [{"op": "retune", "tuning": step}, run(DRIFT_EVERY)]
    steps += [run(SLIP_AFTER), {"op": "slip"}, mark("slip"), until("locked", 0, 200, "lost"),
              until("locked", 1, LOCK_LIMIT + 200, "relock"), run(2000)]
    final = tables[list(tables)[-1]]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        slip, lost = record.marks["slip"], record.marks["lost"]
        if record.value_at("band", slip) != bands[0]:
            problems.append(f"case setup: locked in band {record.value_at('band', slip)}, not {bands[0]}")
        if record.ever("locked", 0, after=record.marks["lock"] + 1, before=slip):
            problems.append("lock lost during the drift")
        railed = float(record.vctrl[slip - 1])
        if railed < vdd - RAILED:
            problems.append(f"case setup: vctrl {railed:.3f} V at the slip, not within {RAILED} V of {vdd} V")
        if lost is None:
            return problems + ["locked not cleared by the slip"], "held"
        problems += counted_problem(record, lost, final, vmid, "relock")
        problems += lock_problems(record, slip, target, final, 14, 128, label="relock")
        return problems, f"{len(tables)} steps, vctrl {railed:.3f} V at the slip, {summary(record, lost)}"

    return Case(name, table, steps, check, corner, tunings=tables)


# ----------------------------------------------------------------------------
# Output enable forced on and off
# ----------------------------------------------------------------------------
# The forces act on the next reference edge and leave the loop alone. A
# force-off wins over a force-on, and an apply with the force on keeps the
# output running through the search.

def output_force_case():
    table = load_tuning("typical")
    target = target_hz(15, 3)

    def force(value, label):
        return [mark(label), {"op": "write", "address": OUTPUT_CONTROL, "data": value}]

    steps = [until("searching", 1, 200, "search"), run(20)]
    steps += force(FORCE_ON, "on") + [run(4)] + force(FORCE_ON | FORCE_OFF, "both") + [run(4)]
    steps += force(FORCE_OFF, "off") + [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(500)]
    steps += force(0, "released") + [run(500)]
    steps += force(FORCE_ON, "on_again") + write_ratio(15, 3) + [mark("applied"), until("searching", 1, 10, "research"),
                                                                run(100)]
    steps += force(0, "automatic") + [until("locked", 1, LOCK_LIMIT, "relock"), run(500), read(STATUS, "status")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        marks = record.marks

        def level(cycle):
            return record.value_at("output_en", cycle)

        if level(marks["on"] + 2) != 1 or record.value_at("locked", marks["on"] + 2) != 0:
            problems.append("force_on did not set output_en in the search")
        if level(marks["both"] + 2) != 0:
            problems.append("force_on won over force_off")
        if record.ever("output_en", 1, after=marks["off"] + 2, before=marks["released"] + 1):
            cycle = record.rises("output_en", 1, after=marks["off"] + 2)
            problems.append(f"output_en set under force_off at cycle {cycle}")
        if marks["lock"] is None:
            return problems + ["no lock under force_off"], "no lock"
        problems += output_problems(record, marks["released"] + 2, marks["on_again"] + 1)
        if record.ever("output_en", 0, after=marks["on_again"] + 2, before=marks["automatic"] + 1):
            problems.append("output_en cleared by the apply under force_on")
        if marks["research"] is None or record.ever("locked", 1, after=marks["research"], before=marks["automatic"]):
            problems.append("the apply did not start a search")
        problems += output_problems(record, marks["automatic"] + 2)
        problems += lock_problems(record, marks["applied"], target, table, 15, 3, end=record.read_cycle("status") - 1,
                                  label="15 + 3/256")
        if not record.read("status") & OUTPUT_EN:
            problems.append("status does not show output_en after the relock")
        return problems, summary(record, marks["applied"])

    return Case("output_force", table, steps, check, forced=True)


# ----------------------------------------------------------------------------
# Writes during the search
# ----------------------------------------------------------------------------
# A write lands in each of the seven trials in turn, each time after the
# search has restarted and reached that trial. Staged writes and applies of
# the values already in force alternate.

def search_write_case():
    table = load_tuning("typical")
    target = target_hz(14, 128)
    steps = [until("searching", 1, 200, "search")]
    for trial in range(7):
        steps.append(run(trial * TRIAL + 20))
        if trial % 2:
            steps += [mark(f"write_{trial}"), {"op": "write", "address": CONTROL, "data": 0x80 | DITHER_EN}]
        else:
            steps += [mark(f"write_{trial}"), {"op": "write", "address": RATIO_INTEGER, "data": 14}]
    steps += [mark("last_write"), until("locked", 1, LOCK_LIMIT + 200, "lock"), run(1000)]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        for trial in range(7):
            write = record.marks[f"write_{trial}"]
            band = record.value_at("band", write + 3)
            if band != 16:
                problems.append(f"write in trial {trial + 1}: search not restarted (band {band})")
            if record.ever("searching", 0, after=record.marks["search"] + 1, before=write + 3):
                problems.append(f"search ended before the write in trial {trial + 1}")
        last = record.marks["last_write"]
        if record.ever("locked", 1, before=last):
            problems.append("locked during the writes")
        problems += lock_problems(record, last, target, table, 14, 128)
        return problems, summary(record, last)

    return Case("search_write", table, steps, check)


# ----------------------------------------------------------------------------
# Ratio edges and refused values
# ----------------------------------------------------------------------------
# After lock at 14.5, each refused ratio must leave lock and the ratio in
# force alone. Each accepted ratio restarts the search and must lock within
# 8 us, taking the loop from 12.8 to 16.0 and back.

RATIO_STEPS = [(16, 1, False), (12, 204, False), (16, 0, True), (12, 205, True), (16, 0, True)]


def ratio_case():
    table = load_tuning("typical")
    steps = [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(200)]
    for index, (L, K, accepted) in enumerate(RATIO_STEPS):
        steps += [mark(f"apply_{index}")] + write_ratio(L, K) + [mark(f"applied_{index}")]
        if accepted:
            steps += [until("locked", 0, 10, f"cleared_{index}"), until("locked", 1, LOCK_LIMIT + 200, f"lock_{index}"),
                      run(REFUSED_RUN)]
        else:
            steps += [run(REFUSED_RUN)]
        steps += [mark(f"end_{index}"), read(STATUS, f"status_{index}")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        in_force = (14, 128)
        times = []
        for index, (L, K, accepted) in enumerate(RATIO_STEPS):
            name = f"{L} + {K}/256"
            apply, end = record.marks[f"applied_{index}"], record.marks[f"end_{index}"]
            status = record.read(f"status_{index}")
            if accepted:
                in_force = (L, K)
                if status & RATIO_ERROR:
                    problems.append(f"{name}: ratio_error set")
                found = lock_problems(record, apply, target_hz(L, K), table, L, K, end=end, label=name)
                problems += found
                if not found:
                    times.append(f"{(record.rises('locked', 1, after=apply) - apply) * TREF * 1e6:.2f}")
            else:
                if not status & RATIO_ERROR:
                    problems.append(f"{name}: ratio_error not set")
                if record.ever("locked", 0, after=apply, before=end) or record.ever("searching", 1, after=apply,
                                                                                      before=end):
                    problems.append(f"{name}: lock or search disturbed")
                moduli = record.moduli_between(apply + 4, end)
                excess = int(np.sum(moduli, dtype=np.int64)) - len(moduli) * (in_force[0] + in_force[1] / 256)
                if abs(excess) > MEAN_SLACK:
                    problems.append(f"{name}: ratio in force changed (moduli sum {excess:+.2f})")
        return problems, "relock after apply " + ", ".join(times) + " us"

    return Case("ratio_edges", table, steps, check)


# ----------------------------------------------------------------------------
# Integer mode and back
# ----------------------------------------------------------------------------

def integer_case():
    table = load_tuning("typical")
    plan = [(14, 255), (14, 0), (14, 255)]
    steps = [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(200)]
    for index, (L, K) in enumerate(plan):
        steps += write_ratio(L, K) + [mark(f"applied_{index}"), until("locked", 0, 10, f"cleared_{index}"),
                                       until("locked", 1, LOCK_LIMIT + 200, f"lock_{index}"), run(2000),
                                       mark(f"end_{index}")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        for index, (L, K) in enumerate(plan):
            apply, end = record.marks[f"applied_{index}"], record.marks[f"end_{index}"]
            found = lock_problems(record, apply, target_hz(L, K), table, L, K, end=end, label=f"K = {K}")
            problems += found
            if not found and K == 0:
                moduli = record.moduli_between(record.marks[f"lock_{index}"], end)
                if set(moduli) != {L}:
                    problems.append(f"K = 0: moduli {sorted(set(moduli))}, not {L} alone")
        return problems, "K 128 to 255 to 0 to 255"

    return Case("integer_mode", table, steps, check)


# ----------------------------------------------------------------------------
# Band override
# ----------------------------------------------------------------------------

def override_case(vmid):
    table = load_tuning("typical")
    target = target_hz(14, 128)
    band = min(range(32), key=lambda code: abs(table.frequency(code, vmid) - target))
    steps = write_ratio(14, 128, override=band) + [mark("applied"), until("locked", 1, LOCK_LIMIT + 200, "lock"),
                                                    run(1000), read(BAND_IN_USE, "band_in_use")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        if record.ever("searching", 1, after=record.marks["reset_release"]):
            problems.append("band search ran with the override on")
        if record.read("band_in_use") != band:
            problems.append(f"band_in_use reads {record.read('band_in_use')}, not {band}")
        problems += lock_problems(record, record.marks["reset_release"], target, table, 14, 128,
                                  end=record.read_cycle("band_in_use") - 1)
        return problems, f"band {band}, {summary(record)}"

    return Case("override", table, steps, check)


# ----------------------------------------------------------------------------
# Dither periodicity in closed loop
# ----------------------------------------------------------------------------
# A period of P divider cycles puts lines every 250 MHz / P, so a record of
# 65,536 cycles that holds no period up to half its length leaves none above
# 7.6 kHz, below the 10 kHz edge of the fractional spur row.

def shortest_period(values, start=0):
    """Smallest P with values[n] == values[n + P] for every n >= start, with
    two whole periods inside the record, or None."""
    text = bytes(int(value) for value in values[start:])
    span = len(text)
    if span < 2:
        return None
    head = text[:min(64, span // 2)]
    period = text.find(head, 1)
    while 0 < period <= span // 2:
        if text[period:] == text[:span - period]:
            return period
        period = text.find(head, period + 1)
    return None


def dither_case():
    table = load_tuning("typical")
    steps = [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(RECORD + 2 * RECORD_SKIP)]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        problems = lock_problems(record, record.marks["reset_release"], target_hz(14, 128), table, 14, 128)
        moduli = record.moduli_between(record.marks["lock"] or 0)[:RECORD + RECORD_SKIP]
        if len(moduli) < RECORD + RECORD_SKIP:
            return problems + [f"record holds {len(moduli)} moduli, not {RECORD + RECORD_SKIP}"], "short record"
        period = shortest_period(moduli, RECORD_SKIP)
        if period is not None:
            problems.append(f"modulus repeats every {period} divider cycles")
        return problems, f"{RECORD} moduli after lock, " + ("no period" if period is None else f"period {period}")

    return Case("dither_period", table, steps, check)


# ----------------------------------------------------------------------------
# Trim tracking
# ----------------------------------------------------------------------------
# The temperature and supply ends are ring tables of the typical process.
# Their supplies take the hold buffer tables made at the same supply, those
# of ss at 0.665 V and of ff at 0.735 V, which act only while hold is high.

END_HOLD       = {0.665: "slow", 0.735: "fast"}
RAMP_STEPS     = 120
RAMP_EVERY     = 400
SUPPLY_SETTLE  = 24000
TRACK_SETTLE   = 8192
FIRST_STEP     = 4096 + 256
RATIO_GRID     = [(L, K) for L in range(12, 17) for K in range(0, 256, 32) if 3277 <= 256 * L + K <= 4096]
MIDDLE         = sum(WINDOW) / 2


def settled_vctrl(table, band, target, factor=1.0):
    """vctrl at which band reaches target with the trim's factor, found over
    the window widened by its own width on each side."""
    low, high = 2 * WINDOW[0] - WINDOW[1], 2 * WINDOW[1] - WINDOW[0]
    for _ in range(60):
        middle = (low + high) / 2
        if table.frequency(band, middle) * factor < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def widest_ratio(start, far, vmid):
    """(L, K, band) of the grid whose kept band, searched on start, needs
    vctrl farthest from the window's middle on far with the trim at mid-code."""
    best = None
    for L, K in RATIO_GRID:
        for band in searched_bands(start, L, K, vmid):
            reach = abs(settled_vctrl(far, band, target_hz(L, K)) - MIDDLE)
            if best is None or reach > best[0]:
                best = (reach, L, K, band)
    return best[1:]


def held_problems(record, start, end, label):
    """Lock held and vctrl inside the window over [start, end)."""
    problems = []
    if record.value_at("locked", start) != 1 or record.ever("locked", 0, after=start, before=end):
        problems.append(f"{label}: lock lost at cycle {record.rises('locked', 0, after=start, before=end)}")
    span = record.vctrl[start:end]
    if len(span) and not (WINDOW[0] <= span.min() and span.max() <= WINDOW[1]):
        problems.append(f"{label}: vctrl {span.min():.3f} to {span.max():.3f} V, outside {WINDOW[0]} to {WINDOW[1]} V")
    return problems


def inside_problems(record, cycle, label):
    """vctrl back between the detector's thresholds, with hi and lo low."""
    if record.value_at("hi", cycle) or record.value_at("lo", cycle):
        return [f"{label}: vctrl {record.vctrl[cycle - 1]:.3f} V still flagged "
                f"(hi {record.value_at('hi', cycle)}, lo {record.value_at('lo', cycle)})"]
    return []


def trim_span(record, start, end):
    codes = [record.value_at("trim", start)] + [code for when, code in record.changes["trim"] if start <= when < end]
    return min(codes), max(codes)


def temperature_ramp_case(ends, vmids):
    """Lock at one temperature end, ramp the ring to the table of the other
    end and back, at the supply, order, ratio and searched band that move
    farthest on the way. ends holds the (cold, hot) tables of each supply, and vmids
    the hold point at each."""
    reach = {}
    for vdd, (cold, hot) in ends.items():
        for start, far in ((cold, hot), (hot, cold)):
            L, K, band = widest_ratio(start, far, vmids[vdd])
            untracked = settled_vctrl(far, band, target_hz(L, K))
            reach[vdd, start is cold] = (abs(untracked - MIDDLE), untracked, L, K, band)
    (vdd, from_cold), (_, untracked, L, K, band) = max(reach.items(), key=lambda item: item[1][0])
    cold, hot = ends[vdd]
    start, far = (cold, hot) if from_cold else (hot, cold)
    names = ("-40 C", "125 C") if from_cold else ("125 C", "-40 C")

    # The band is put in force by the override, because a search can end on
    # either of two bands near a boundary and only one of them moves farthest.
    steps = write_ratio(L, K, override=band) + [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(2000), mark("ramp"),
                                 {"op": "ramp", "from": "start", "to": "far", "steps": RAMP_STEPS, "every": RAMP_EVERY},
                                 mark("far"),
                                 {"op": "ramp", "from": "far", "to": "start", "steps": RAMP_STEPS, "every": RAMP_EVERY},
                                 run(TRACK_SETTLE), mark("end")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        marks = record.marks
        if marks["lock"] is None:
            return ["no lock before the ramp"], "no lock"
        problems += held_problems(record, marks["ramp"], marks["end"], "ramp")
        problems += inside_problems(record, marks["end"], "end")
        low, high = trim_span(record, marks["ramp"], marks["end"])
        far_vctrl = float(np.mean(record.vctrl[marks["far"] - SETTLED:marks["far"]]))
        return problems, (f"{vdd} V, {names[0]} to {names[1]} and back, {L} + {K}/256 in band {band}, "
                          f"trim {low} to {high}, vctrl {far_vctrl:.3f} V at {names[1]} ({untracked:.3f} V untracked)")

    return Case("temperature_ramp", start, steps, check, tunings={"start": start, "far": far}, hold=END_HOLD[vdd],
                vdd=vdd)


def supply_steps_case(name, low, high, vmid):
    """Lock at 0.665 V at one temperature end, step the supply to 0.735 V and
    back, each time with the ring table of the new supply."""
    L, K, band = widest_ratio(low, high, vmid)
    steps = write_ratio(L, K) + [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(2000)]
    for label, table, vdd in (("up", "high", 0.735), ("down", "low", 0.665)):
        steps += [{"op": "retune", "tuning": table, "vdd": vdd, "hold": END_HOLD[vdd]}, mark(label),
                  run(SUPPLY_SETTLE), mark(f"{label}_end")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        marks = record.marks
        if marks["lock"] is None:
            return ["no lock before the steps"], "no lock"
        texts = []
        for label in ("up", "down"):
            step, end = marks[label], marks[f"{label}_end"]
            lost = record.rises("locked", 0, after=step, before=end)
            settle_from = step
            if lost is not None:
                relock = record.rises("locked", 1, after=lost, before=end)
                if relock is None or relock - lost > LOCK_LIMIT:
                    problems.append(f"{label}: lost at cycle {lost} and not relocked within "
                                    f"{LOCK_LIMIT * TREF * 1e6:.0f} us")
                    continue
                settle_from = relock
            problems += held_problems(record, settle_from, end, label)
            problems += inside_problems(record, end, label)
            low_code, high_code = trim_span(record, step, end)
            texts.append(f"{label}: {'relocked' if lost is not None else 'held'}, trim {low_code} to {high_code}, "
                         f"vctrl {np.mean(record.vctrl[end - SETTLED:end]):.3f} V")
        return problems, f"{L} + {K}/256 in band {band}; " + "; ".join(texts)

    return Case(name, low, steps, check, tunings={"low": low, "high": high}, holds={"slow": "slow", "fast": "fast"},
                hold="slow", vdd=0.665)


def drift_to(table, band, target, vctrl, factor):
    """Tables that slow or speed the ring in steps of DRIFT_STEP until the
    band, at the trim's factor, reaches the target only at vctrl."""
    end = target / (table.frequency(band, vctrl) * factor)
    tables, scale = {}, 1.0
    step = DRIFT_STEP if end < 1 else 1 / DRIFT_STEP
    while (scale * step > end) if end < 1 else (scale * step < end):
        scale *= step
        tables[f"drift_{len(tables)}"] = table.scaled(scale)
    tables[f"drift_{len(tables)}"] = table.scaled(end)
    return tables


def drift_steps(tables):
    steps = []
    for name in tables:
        steps += [{"op": "retune", "tuning": name}, run(DRIFT_EVERY)]
    return steps


def tracking_write(enable, override=None):
    data = (TRACKING_EN if enable else 0) | (TRIM_OVERRIDE_EN if override is not None else 0)
    steps = []
    if override is not None:
        steps.append({"op": "write", "address": TRIM_OVERRIDE, "data": override})
    return steps + [{"op": "write", "address": TRACKING, "data": data}]


def trim_end_case(name, code, vctrl, trim_step, vmid):
    """The trim starts near one end under the override, which is released in
    lock, and the ring then drifts until vctrl sits past the threshold on the
    side that drives the trim to that end. The code must stop at the end and
    report the event."""
    factor = 1 + trim_step * (code - TRIM_MID)
    target = target_hz(14, 128)
    band, seen = one_band(load_tuning("typical"), target, vmid)
    table = seen.scaled(1 / factor)
    tables = drift_to(table, band, target, vctrl, factor)
    last = 127 if vctrl > MIDDLE else 0
    steps = tracking_write(True, override=code) + [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(500),
                                                    read(TRIM_IN_USE, "overridden"), *tracking_write(True),
                                                    mark("released"), run(4)]
    steps += [read(TRIM_IN_USE, "released"), read(STATUS, "before_end"), *drift_steps(tables),
              run(int((abs(last - code) + 2) * FIRST_STEP)), mark("at_end"), read(STATUS, "at_end"),
              {"op": "write", "address": STATUS, "data": TRIM_AT_END}, read(STATUS, "cleared")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        marks = record.marks
        if marks["lock"] is None:
            return ["no lock under the override"], "no lock"
        if record.read("overridden") != code or record.read("released") != code:
            problems.append(f"trim_in_use reads {record.read('overridden')} under the override and "
                            f"{record.read('released')} after it, not {code}")
        if record.read("before_end") & TRIM_AT_END:
            problems.append("trim_at_end set before the trim reached its end")
        codes = [value for when, value in record.changes["trim"] if when > marks["released"]]
        if any(abs(later - earlier) != 1 for earlier, later in zip([code] + codes, codes)):
            problems.append(f"trim moved by more than one code a step: {[code] + codes}")
        if record.value_at("trim", marks["at_end"]) != last:
            problems.append(f"trim {record.value_at('trim', marks['at_end'])} at the end of the run, not {last}")
        if not record.read("at_end") & TRIM_AT_END:
            problems.append("trim_at_end not set")
        if record.read("cleared") & TRIM_AT_END:
            problems.append("trim_at_end not cleared by writing 1")
        problems += held_problems(record, marks["released"], marks["at_end"], "tracking")
        reached = record.value_at("trim", marks["at_end"])
        return problems, f"trim {code} to {reached}, vctrl {np.mean(record.vctrl[-SETTLED:]):.3f} V"

    return Case(name, table, steps, check, tunings=tables)


def one_band(table, target, vmid):
    """(band, table) with the table scaled to put the target on one band at
    the hold point, so that the search can end on that band alone and a
    drift lands vctrl where it is asked to."""
    band = searched_bands(table, 14, 128, vmid)[0]
    table = table.scaled(target / table.frequency(band, vmid))
    bands = searched_bands(table, 14, 128, vmid)
    if bands != [band]:
        raise ValueError(f"the search can end on bands {bands}, and the drift needs one")
    return band, table


def tracking_setup(table, vctrl, vmid):
    """The start table, the tables of a drift after lock at 14 + 128/256
    that leaves vctrl at vctrl with the trim at mid-code, and its steps."""
    target = target_hz(14, 128)
    band, table = one_band(table, target, vmid)
    tables = drift_to(table, band, target, vctrl, 1.0)
    return table, tables, [until("locked", 1, LOCK_LIMIT + 200, "lock"), run(500), mark("drift"),
                           *drift_steps(tables)]


def tracking_off_case(vmid):
    """Tracking disabled in lock leaves the trim alone with vctrl past the
    upper threshold. Enabled again, it raises the code and vctrl falls."""
    table, tables, steps = tracking_setup(load_tuning("typical"), 0.43, vmid)
    steps = tracking_write(False) + steps + [run(3 * FIRST_STEP), mark("enable"), read(TRACKING, "disabled"),
                                             *tracking_write(True), run(3 * FIRST_STEP), mark("end"),
                                             read(TRACKING, "enabled")]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        marks = record.marks
        if marks["lock"] is None:
            return ["no lock"], "no lock"
        if record.value_at("hi", marks["enable"]) != 1:
            problems.append(f"case setup: hi low with vctrl {record.vctrl[marks['enable'] - 1]:.3f} V")
        moved = [code for when, code in record.changes["trim"] if marks["lock"] <= when <= marks["enable"]]
        if moved or record.value_at("trim", marks["enable"]) != TRIM_MID:
            problems.append(f"trim moved to {moved} while tracking was off")
        if record.read("disabled") & TRACKING_EN or not record.read("enabled") & TRACKING_EN:
            problems.append(f"tracking register reads {record.read('disabled')} off and {record.read('enabled')} on")
        after = record.value_at("trim", marks["end"])
        if after <= TRIM_MID:
            problems.append(f"trim {after} after tracking was enabled with hi asserted, not above {TRIM_MID}")
        before = float(np.mean(record.vctrl[marks["enable"] - SETTLED:marks["enable"]]))
        final = float(np.mean(record.vctrl[marks["end"] - SETTLED:marks["end"]]))
        if final >= before:
            problems.append(f"vctrl {before:.3f} V before tracking and {final:.3f} V after, not lower")
        problems += held_problems(record, marks["drift"], marks["end"], "tracking")
        return problems, f"trim {TRIM_MID} held, then {after}; vctrl {before:.3f} to {final:.3f} V"

    return Case("tracking_off", table, steps, check, tunings=tables)


def tracking_restart_case(name, vmid, restart):
    """With the trim moved by tracking, a loss of lock or an apply must bring
    it back to mid-code for the new search, and the loop must relock."""
    table, tables, steps = tracking_setup(load_tuning("typical"), 0.43, vmid)
    steps += [until("trim", TRIM_MID + 2, 6 * FIRST_STEP, "tracked")]
    if restart == "slip":
        steps += [{"op": "slip"}, mark("restart")]
    else:
        steps += [mark("restart"), *write_ratio(14, 3)]
    steps += [until("hold", 1, 200, "held"), until("locked", 1, LOCK_LIMIT + 500, "relock"), run(2000)]
    L, K = (14, 128) if restart == "slip" else (14, 3)
    final = tables[list(tables)[-1]]

    def check(record):
        problems = started(record)
        if problems:
            return problems, "crashed"
        marks = record.marks
        if marks["tracked"] is None:
            trim = record.value_at("trim", record.cycles)
            return [f"case setup: trim {trim} never reached {TRIM_MID + 2}"], "no steps"
        held = marks["held"]
        if held is None:
            return ["hold not asserted after the restart"], "no restart"
        # the tracker takes hold from its register, so the code follows one
        # cycle later, with the fixed branch's filter already bypassed
        if record.value_at("trim", held + 1) != TRIM_MID:
            problems.append(f"trim {record.value_at('trim', held + 1)} in the cycle after hold rose, not {TRIM_MID}")
        release = record.rises("hold", 0, after=held)
        if release is None or any(code != TRIM_MID for when, code in record.changes["trim"]
                                  if held + 1 < when <= release):
            problems.append("trim left mid-code during the search")
        problems += lock_problems(record, held, target_hz(L, K), final, L, K, label="relock")
        return problems, f"trim {record.value_at('trim', marks['restart'])} at the {restart}, {summary(record, held)}"

    return Case(name, table, steps, check, tunings=tables)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def case_factories(holds=None, extremes=None, tracking=None):
    """{name: function that builds the case}, so that a case reads its tables only when it runs.
    Cases placed at the hold point take it from the typical hold table in holds, and the
    tracking cases read the ring tables of the temperature and supply ends from extremes."""
    def held(corner="typical"):
        return load_hold(corner, holds).hold_point()

    def end(name):
        return load_tuning(Path(extremes or EXTREME_TABLES) / f"tuning_{name}.txt")

    found = {}
    for name in ("slow", "typical", "fast"):
        for K in (128, 3, 0):
            found[f"lock_{name}_k{K}"] = (lambda name=name, K=K: lock_case(f"lock_{name}_k{K}", name, name, 14, K))
    found.update({
        "range_low":     lambda: lock_case("range_low", "typical", "typical", 12, 205, soak=2000),
        "range_high":    lambda: lock_case("range_high", "typical", "typical", 16, 0, soak=2000),
        "band_0_low":    lambda: end_band_case("band_0_low", 0, 0.25, 16, 0),
        "band_31_high":  lambda: end_band_case("band_31_high", 31, 0.42, 12, 205),
        "band_0_mid":    lambda: end_band_case("band_0_mid", 0, held(), 16, 0, held=True),
        "band_31_mid":   lambda: end_band_case("band_31_mid", 31, held(), 12, 205, held=True),
        "outside_high":  lambda: outside_case("outside_high", 16, 0, -200e6),
        "outside_low":   lambda: outside_case("outside_low", 12, 205, 200e6),
        "supply_step":   supply_case,
        "supply_drop":   lambda: supply_drop_case(held("slow")),
        "slow_slip":     lambda: slow_slip_case("slow_slip", "typical", held()),
        "slow_slip_ff":  lambda: slow_slip_case("slow_slip_ff", "fast", held("fast")),
        "output_force":  output_force_case,
        "band_step":     lambda: band_step_case(held()),
        "slip":          slip_case,
        "search_write":  search_write_case,
        "ratio_edges":   ratio_case,
        "integer_mode":  integer_case,
        "override":      lambda: override_case(held()),
        "dither_period": dither_case,
    })

    def trim_step():
        return read_tracking(tracking or TRACKING_FIGURES)["trim_step"]

    found.update({
        "temperature_ramp": lambda: temperature_ramp_case(
            {0.665: (end("cold_low"), end("hot_low")), 0.735: (end("cold_high"), end("hot_high"))},
            {0.665: held("slow"), 0.735: held("fast")}),
        "supply_cold":     lambda: supply_steps_case("supply_cold", end("cold_low"), end("cold_high"), held("slow")),
        "supply_hot":      lambda: supply_steps_case("supply_hot", end("hot_low"), end("hot_high"), held("slow")),
        "trim_end_high":   lambda: trim_end_case("trim_end_high", 124, 0.43, trim_step(), held()),
        "trim_end_low":    lambda: trim_end_case("trim_end_low", 4, 0.22, trim_step(), held()),
        "tracking_off":    lambda: tracking_off_case(held()),
        "tracking_slip":   lambda: tracking_restart_case("tracking_slip", held(), "slip"),
        "tracking_apply":  lambda: tracking_restart_case("tracking_apply", held(), "apply"),
    })
    return found


def judge(cases, records):
    """(failures, lines) with one line a case."""
    failures, lines = 0, []
    for entry in cases:
        record = records[entry.name]
        try:
            problems, text = entry.check(record)
            if not record.crashed and not entry.forced:
                problems += output_problems(record)
        except (KeyError, TypeError, IndexError, ValueError) as error:
            problems, text = [f"check stopped: {type(error).__name__}: {error}"], "incomplete record"
            if record.crashed:
                problems.insert(0, started(record)[0])
        failures += bool(problems)
        verdict = "pass" if not problems else "FAIL " + "; ".join(problems)
        lines.append(f"case {entry.name:<16} {verdict} ({text}, {record.cycles} cycles)")
    return failures, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench around the loop plant.")
    parser.add_argument("cases", nargs="*", help="cases to run (default: every case)")
    parser.add_argument("--hold-tables", type=Path, help="folder of the hold buffer tables (default: tests/cases)")
    parser.add_argument("--work", type=Path, help="work folder (default: the run folder, else build/logic)")
    parser.add_argument("--tracking", type=Path, default=TRACKING_FIGURES,
                        help="trim and window detector figures (default: tests/cases/plant_tracking.txt)")
    parser.add_argument("--extreme-tables", type=Path, default=EXTREME_TABLES,
                        help="folder of the ring tables at the temperature and supply ends (default: tests/cases)")
    arguments = parser.parse_args(argv)
    names = set(arguments.cases)
    start = time.process_time()
    factories = case_factories(arguments.hold_tables, arguments.extreme_tables, arguments.tracking)
    chosen = [name for name in factories if not names or name in names]
    try:
        unknown = names - set(factories)
        if unknown:
            raise ValueError(f"unknown cases {sorted(unknown)}")
        tracking = read_tracking(arguments.tracking)
        cases = [factories[name]() for name in chosen]
        records = run_cases([entry.spec(tracking) for entry in cases], work=arguments.work,
                            holds=arguments.hold_tables)
    except (LogicLoopError, ValueError, OSError) as error:
        print(f"logic.py: {error}")
        print(f"failures = {max(len(chosen), 1)}")
        return 1

    failures, lines = judge(cases, records)
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    typical = records.get("lock_typical_k128")
    if typical is not None and not typical.crashed and typical.lock_us is not None:
        print(f"lock_us = {typical.lock_us:.3f}")
    process = max(record.process_cpu_s for record in records.values())
    print(f"logic bench: {len(cases)} cases, {process + time.process_time() - start:.0f} CPU-seconds")
    return 1 if any(record.crashed for record in records.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
