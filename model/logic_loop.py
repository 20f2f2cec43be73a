# ----------------------------------------------------------------------------
# logic_loop.py    fujor_logic in Icarus closed around the plant
# ----------------------------------------------------------------------------

import json
import math
import os
import resource
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .plant import IGNORED_KEYS, HoldTableError, Plant, TuningError, hold_of, tuning_of

ROOT               = Path(__file__).resolve().parents[1]
BENCH              = ROOT / "benches/logic"
CASES              = ROOT / "tests/cases"
TOP                = "fujor_logic_bench"
SYNCHRONISER       = "fujor_sync.sv"
SYNCHRONISER_MODEL = "fujor_sync_aperture.sv"
TEST_MODULE        = "closed_loop"
TREF               = 4e-9
LOCK_BUDGET        = 5000

(RATIO_INTEGER, RATIO_FRACTION, CONTROL, BAND_OVERRIDE, STATUS, BAND_IN_USE, OUTPUT_CONTROL, TRACKING,
 TRIM_OVERRIDE, TRIM_IN_USE) = range(10)
DITHER_EN, OVERRIDE_EN, APPLY = 0x01, 0x02, 0x80
FORCE_ON, FORCE_OFF = 0x01, 0x02
TRACKING_EN, TRIM_OVERRIDE_EN = 0x01, 0x02

# hold buffer table of each corner, by the corner's process name or the name
# of its ring table
HOLD_CORNERS = {"slow": "ss", "typical": "tt", "fast": "ff", "ss": "ss", "tt": "tt", "ff": "ff"}


class LogicLoopError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Case inputs
# ----------------------------------------------------------------------------

def tuning_file(name):
    return CASES / f"tuning_{name}.txt"


def load_tuning(value):
    """A tuning name (slow, typical, fast), a file, a table or a Tuning."""
    if isinstance(value, str) and not value.endswith(".txt") and "/" not in value:
        value = tuning_file(value)
    return tuning_of(value)


def hold_file(name, folder=None):
    if name not in HOLD_CORNERS:
        raise HoldTableError(f"no hold buffer table for corner {name!r}")
    return Path(folder or CASES) / f"hold_buffer_{HOLD_CORNERS[name]}.txt"


def load_hold(value, folder=None):
    """A corner name (slow, typical, fast, ss, tt, ff), a file or a HoldBuffer."""
    if isinstance(value, str) and value in HOLD_CORNERS:
        value = hold_file(value, folder)
    return hold_of(value)


def _points(tuning):
    return {str(band): [[v, f] for v, f in rows] for band, rows in tuning.points().items()}


def write_ratio(L, K, dither_en=True, override=None):
    """Steps that stage L, K and an override band, then apply them together."""
    control = APPLY | (DITHER_EN if dither_en else 0) | (OVERRIDE_EN if override is not None else 0)
    steps = [{"op": "write", "address": RATIO_INTEGER, "data": L},
             {"op": "write", "address": RATIO_FRACTION, "data": K}]
    if override is not None:
        steps.append({"op": "write", "address": BAND_OVERRIDE, "data": override})
    return steps + [{"op": "write", "address": CONTROL, "data": control}]


# ----------------------------------------------------------------------------
# Record of a run
# ----------------------------------------------------------------------------
# Cycles count reference periods from the start of the run. Reset is released
# at the cycle marked reset_release.

@dataclass
class Record:
    name:           str
    error:          str | None
    cycles:         int = 0
    changes:        dict = field(default_factory=dict)
    reads:          list = field(default_factory=list)
    marks:          dict = field(default_factory=dict)
    unknown:        list = field(default_factory=list)
    cpu_s:          float = 0.0
    process_cpu_s:  float = 0.0
    hold_point:     float | None = None
    moduli:         np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.uint8))
    modulus_cycles: np.ndarray = field(default_factory=lambda: np.zeros(0, dtype=np.int32))
    errors:         np.ndarray = field(default_factory=lambda: np.zeros(0))
    vctrl:          np.ndarray = field(default_factory=lambda: np.zeros(0))

    @property
    def crashed(self):
        return self.error is not None

    def value_at(self, signal, cycle):
        """Value of a tracked output as sampled after the edge of that cycle."""
        value = None
        for when, seen in self.changes[signal]:
            if when > cycle:
                break
            value = seen
        return value

    def rises(self, signal, value, after=0, before=math.inf):
        """First cycle in [after, before) at which the output became value."""
        for when, seen in self.changes[signal]:
            if after <= when < before and seen == value:
                return when
        return None

    def ever(self, signal, value, after=0, before=math.inf):
        return self.value_at(signal, after) == value or self.rises(signal, value, after, before) is not None

    def read(self, label):
        return self._read(label)["value"]

    def read_cycle(self, label):
        return self._read(label)["cycle"]

    def _read(self, label):
        for entry in self.reads:
            if entry["label"] == label:
                return entry
        raise KeyError(f"no read labelled {label!r}")

    def moduli_between(self, start, end=math.inf):
        keep = (self.modulus_cycles >= start) & (self.modulus_cycles < end)
        return self.moduli[keep]

    @property
    def lock_us(self):
        locked = self.rises("locked", 1, after=self.marks["reset_release"])
        if locked is None:
            return None
        return (locked - self.marks["reset_release"]) * TREF * 1e6


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

_built = {}


def work_folder(root, work=None):
    """Where a run builds and keeps its cases. Under the sign-off tool each
    run has a folder of its own, so parallel corners do not share one."""
    if work:
        return Path(work).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "logic"
    return Path(root) / "build/logic"


def sources(root):
    """The logic's own source list, in compile order, with the synchroniser
    model in place of fujor_sync, and the bench top."""
    listing = Path(root) / "rtl/fujor_logic.f"
    if not listing.is_file():
        raise LogicLoopError(f"{listing} does not exist")
    files = [Path(root) / line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    missing = [str(path) for path in files if not path.is_file()]
    if not files or missing:
        raise LogicLoopError(f"{listing} lists no sources or missing ones: {missing}")
    if SYNCHRONISER not in [path.name for path in files]:
        raise LogicLoopError(f"{listing} does not list {SYNCHRONISER}, which the bench replaces with its model")
    files = [BENCH / SYNCHRONISER_MODEL if path.name == SYNCHRONISER else path for path in files]
    return files + [BENCH / "fujor_logic_bench.sv"]


def _runner():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicLoopError("Icarus Verilog (iverilog, vvp) is not on the path")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicLoopError(f"cocotb is not installed: {error}") from None
    return get_runner("icarus")


def build(root=ROOT, work=None):
    """Compile the logic under root with the bench top; returns the build folder."""
    root = Path(root).resolve()
    folder = work_folder(root, work) / "sim"
    if folder in _built.get(root, ()):
        return folder
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "build.log"
    runner = _runner()
    try:
        runner.build(sources=sources(root), hdl_toplevel=TOP, build_args=["-g2012"], build_dir=folder,
                     always=True, log_file=log)
    except (RuntimeError, SystemExit) as error:
        text = log.read_text() if log.is_file() else ""
        raise LogicLoopError(f"the logic did not compile ({error}):\n{text}") from None
    _built.setdefault(root, set()).add(folder)
    return folder


def case(name, tuning, steps, figures=None, tunings=None, hold=None, holds=None):
    """One case: the ring and hold buffer tables that the plant starts with,
    the steps, and more tables that a retune step can switch to by name. A
    ring table named by its corner brings that corner's hold table unless
    another is given."""
    if hold is None and isinstance(tuning, str) and tuning in HOLD_CORNERS:
        hold = tuning
    if hold is None:
        raise HoldTableError(f"case {name}: no hold buffer table")
    return {"name": name, "tuning": tuning, "steps": steps, "figures": figures or {}, "tunings": tunings or {},
            "hold": hold, "holds": holds or {}}


def run_cases(cases, root=ROOT, work=None, holds=None):
    """Run cases in one simulator process; returns {name: Record}. Hold
    tables named by corner are read from the folder holds (tests/cases).

    A compile error raises LogicLoopError. A case that stops with an error,
    or that a simulator crash leaves without a result, comes back as a Record
    with error set.
    """
    root = Path(root).resolve()
    work = work_folder(root, work)
    folder = build(root, work)
    names = [entry["name"] for entry in cases]
    if len(set(names)) != len(names):
        raise ValueError("case names must differ")

    inputs = []
    for entry in cases:
        tables = {"start": load_tuning(entry["tuning"])}
        for key, value in entry.get("tunings", {}).items():
            tables[key] = load_tuning(value)
        buffers = {"start": load_hold(entry["hold"], holds)}
        for key, value in entry.get("holds", {}).items():
            buffers[key] = load_hold(value, holds)

        # figures are checked here, so that a bad one stops the run before
        # the simulator starts
        figures = {key: value for key, value in (entry.get("figures") or {}).items()
                   if key != "tuning" and key not in IGNORED_KEYS}
        Plant(tables["start"], figures, hold=buffers["start"])
        figures = {key: float(value) for key, value in figures.items()}
        inputs.append({"name": entry["name"], "tuning": "start", "hold": "start", "steps": entry["steps"],
                       "figures": figures, "tunings": {key: _points(value) for key, value in tables.items()},
                       "holds": {key: value.points() for key, value in buffers.items()}})

    results = work / "cases"
    if results.exists():
        shutil.rmtree(results)
    results.mkdir(parents=True)
    (results / "cases.json").write_text(json.dumps(inputs))

    # the simulator's Python must find the plant and the test module
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = _runner()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder,
                    test_dir=results, log_file=results / "sim.log",
                    extra_env={"FUJOR_LOGIC_CASES": str(results / "cases.json"), "FUJOR_LOGIC_RESULTS": str(results)})
    except (RuntimeError, SystemExit) as error:
        crash = f"simulator stopped: {error}"
    else:
        crash = None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    records = {name: read_record(name, results / name, crash) for name in names}
    process = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
    for record in records.values():
        record.process_cpu_s = process
    return records


def run_case(name, tuning, steps, figures=None, tunings=None, root=ROOT, work=None, hold=None):
    return run_cases([case(name, tuning, steps, figures, tunings, hold)], root, work)[name]


def read_record(name, folder, crash=None):
    summary_path = Path(folder) / "result.json"
    if not summary_path.is_file():
        return Record(name, crash or "the run left no result")
    try:
        summary = json.loads(summary_path.read_text())
        record = Record(name, summary.get("error"))
        if "cycles" in summary:
            record.cycles = summary["cycles"]
            record.changes = summary["changes"]
            record.reads = summary["reads"]
            record.marks = summary["marks"]
            record.unknown = summary["unknown"]
            record.cpu_s = summary["cpu_s"]
            record.hold_point = summary["hold_point"]
            record.moduli = np.load(folder / "moduli.npy")
            record.modulus_cycles = np.load(folder / "modulus_cycles.npy")
            record.errors = np.load(folder / "errors.npy")
            record.vctrl = np.load(folder / "vctrl.npy")
    except (ValueError, KeyError, OSError) as error:
        return Record(name, f"the run left a garbled result: {error}")
    return record


# ----------------------------------------------------------------------------
# Lock time for the model bench
# ----------------------------------------------------------------------------

def lock_time_us(tuning, L, K, dither_en, figures=None, root=ROOT, work=None, hold=None):
    """Time from reset to the locked bit, in us, with the logic under root.
    hold is the hold buffer table, which a corner's ring table name implies."""
    for label, value, low, high in (("L", L, 12, 16), ("K", K, 0, 255)):
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"{label} must be a whole number from {low} to {high}, got {value!r}")
    if hold is None and isinstance(tuning, str) and tuning in HOLD_CORNERS:
        hold = tuning
    try:
        table = load_tuning(tuning)
        if hold is None:
            raise HoldTableError("no hold buffer table")
        buffer = load_hold(hold)
    except (TuningError, HoldTableError) as error:
        raise ValueError(str(error)) from None
    steps = []
    if (L, K, bool(dither_en)) != (14, 128, True):
        steps += write_ratio(L, K, dither_en)
    steps.append({"op": "until", "signal": "locked", "value": 1, "cycles": LOCK_BUDGET, "label": "locked"})
    record = run_case(f"lock_time_{L}_{K}_{int(bool(dither_en))}", table, steps, figures, root=root, work=work,
                      hold=buffer)
    if record.crashed:
        raise LogicLoopError(f"lock-time run crashed:\n{record.error}")
    lock = record.lock_us
    if lock is None:
        raise LogicLoopError(f"no lock within {LOCK_BUDGET * TREF * 1e6:.0f} us of reset")
    return lock
