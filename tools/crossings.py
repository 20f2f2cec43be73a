#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    block benches at the crossings of the corners
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = Path("signoff/fujor.toml")
LIMITS    = Path("signoff/fujor.limits.toml")
WORK      = Path("build/crossings")
RECORD    = Path("doc/runs/crossings.md")
BENCHES   = ("ring", "divider", "pump", "bias", "buffer", "gate")
COMMAND   = "make crossings"
TOLERANCE = 1e-9

# The gate bench keys its clock rate to the names of the standard corners, so
# at a point it is given the fastest rate that the ring bench found there.
FOLLOWS   = {"gate": ("ring", "f_high_ghz", "--ghz")}


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Point:
    name:    str
    title:   str
    base:    str
    temp:    float
    vdd:     float
    passive: float

    @property
    def settings(self):
        return {"temp": self.temp, "vdd": self.vdd, "rscale": self.passive, "cscale": self.passive}


POINTS = (
    Point("slow_cold",               "slow cold",               "ss", -40, 0.665, 1.2),
    Point("slow_cold_fast_passives", "slow cold, fast passives", "ss", -40, 0.665, 0.8),
    Point("fast_hot_low_supply",     "fast hot low supply",     "ff", 125, 0.665, 0.8),
    Point("fast_hot_slow_passives",  "fast hot, slow passives", "ff", 125, 0.665, 1.2),
)


# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(part) for part in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(part)}" for key, part in value.items()) + "}"
    raise RecordError(f"no TOML form for {value!r}")


def toml_table(header, entries):
    width = max(map(len, entries), default=0)
    return [header] + [f"{key:{width}s} = {toml_value(value)}" for key, value in entries.items()] + [""]


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")


def corner_of(limits, name):
    for corner in limits.get("corner", []):
        if corner.get("name") == name:
            return corner
    raise RecordError(f"{LIMITS} has no corner {name}")


def point_corner(limits, point):
    base = corner_of(limits, point.base)
    params = dict(base.get("params", {}))
    params.update(rscale=point.passive, cscale=point.passive)
    return {"name": point.name, "process": base["process"], "vdd": point.vdd, "temp": point.temp, "params": params}


def scratch_config(config, limits, benches=BENCHES, replaced=None):
    """Text of the scratch configuration: the sign-off library, options and
    bench entries as they stand, or as replaced gives them, and a corner for
    each point."""
    entries = {entry.get("name"): entry for entry in config.get("bench", [])} | (replaced or {})
    if missing := [name for name in benches if name not in entries]:
        raise RecordError(f"{CONFIG} has no bench {', '.join(missing)}")
    lines = ["# written by tools/crossings.py from signoff/fujor.toml", "",
             f'include = "{LIMITS}"', ""]
    lines += toml_table("[library]", config["library"])
    lines += toml_table("[spice]", config.get("spice", {}))
    for name in benches:
        lines += toml_table("[[bench]]", entries[name])
    for row in own_rows(config, benches):
        lines += toml_table("[[spec]]", row)
    for point in POINTS:
        lines += toml_table("[[corner]]", point_corner(limits, point))
    return "\n".join(lines)


def own_rows(config, benches=BENCHES):
    return [row for row in config.get("spec", []) if row.get("figure", "").rpartition(".")[0] in benches]


def judged(config, limits, benches=BENCHES):
    """The limits with the project's own rows of these benches added."""
    return dict(limits, spec=limits.get("spec", []) + [row | {"own": True} for row in own_rows(config, benches)])


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------

def rows_of(limits, bench):
    return [row for row in limits.get("spec", []) if row.get("figure", "").rpartition(".")[0] == bench]


def at_point(row, held):
    """Whether a row's own conditions include the values held at the point."""
    for name, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        if not any(abs(value - held[name.lower()]) <= TOLERANCE for value in values):
            return False
    return True


def judged_rows(limits, bench, point):
    held = pinned(limits, bench, point)
    return [row for row in rows_of(limits, bench) if at_point(row, held)]


def pinned(limits, bench, point):
    """Conditions that rows of the bench sweep, held at the point's own value
    so that the bench runs once."""
    corner = point_corner(limits, point)
    values = {"temp": corner["temp"], "vdd": corner["vdd"], **corner["params"]}
    names = sorted({name.lower() for row in rows_of(limits, bench) for name in row.get("at", {})})
    return {name: values[name] for name in names}


def command(config_path, entry, limits, point, out):
    """signoff sim at the point's own corner of the scratch configuration.
    Only the conditions that rows of the bench sweep are given by --at,
    because signoff refuses --at for a parameter that only a deck's cells use."""
    words = ["signoff", "sim", str(config_path), entry["name"], "-j", "1", "--out", str(out),
             "--corner", point.name]
    for name, value in pinned(limits, entry["name"], point).items():
        words += ["--at", f"{name}={value:g}"]
    return words


def followed_entry(entry, leader):
    """The bench entry with the figure of the leading run at the same point
    added to its command."""
    bench, figure, option = FOLLOWS[entry["name"]]
    if leader is None or leader.fault or leader.output is None:
        reason = leader.fault if leader is not None else "it did not run"
        raise RecordError(f"no {figure} from the {bench} bench at this point: {reason}")
    value = leader.output.figures.get(figure)
    if value is None or value <= 0:
        raise RecordError(f"the {bench} bench printed no positive {figure} at this point")
    return dict(entry, command=f"{entry['command']} {option} {value:.6g}")


# ----------------------------------------------------------------------------
# Printed output
# ----------------------------------------------------------------------------

ROW_LINE    = re.compile(r"^row (\w[\w.+-]*), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
VALUE_TEXT  = re.compile(r"^(\S+)(?: (.*?))? \(([^()]*)\) at (.+?)(?:; .*)?$")
FIGURE_TEXT = re.compile(r"^(\w+)=(\S+)$")


@dataclasses.dataclass
class Verdict:
    name:   str
    status: str
    value:  float = None
    unit:   str = ""
    limit:  str = ""
    fault:  str = ""


@dataclasses.dataclass
class Output:
    figures:  dict
    failure:  str
    verdicts: dict


def number(word):
    try:
        value = float(word)
    except ValueError:
        raise RecordError(f"{word!r} is not a number")
    if not math.isfinite(value):
        raise RecordError(f"{word!r} is not a finite number")
    return value


def read_figures(body):
    """name=value pairs of the summary line, or None when the line holds the
    reason that the run failed."""
    parts = body.split(", ")
    if not all(FIGURE_TEXT.match(part) for part in parts):
        if FIGURE_TEXT.match(parts[0]):
            raise RecordError(f"figure list broken off: {body[:120]!r}")
        return None
    figures = {}
    for part in parts:
        name, word = FIGURE_TEXT.match(part).groups()
        if name in figures:
            raise RecordError(f"figure {name} printed twice")
        figures[name] = None if word == "none" else number(word)
    return figures


def read_verdict(name, status, rest):
    if status == "not measured":
        return Verdict(name, status, fault=rest)
    match = VALUE_TEXT.match(rest)
    if not match:
        raise RecordError(f"row {name}: cannot read {rest!r}")
    value, unit, limit, _ = match.groups()
    return Verdict(name, status, number(value), unit or "", limit)


def parse_output(text, bench, rows):
    """Figures, failure and row verdicts from what signoff sim printed for one bench."""
    if text.startswith("SIGNOFF ERROR"):
        return Output({}, text.strip().splitlines()[0], {})
    lines = text.splitlines()
    if not any(line.startswith("Not a sign-off.") for line in lines):
        raise RecordError("signoff sim printed no closing line, so the run did not end")
    summaries = [line for line in lines if line.startswith(f"{bench} ")]
    if len(summaries) != 1:
        raise RecordError(f"expected one summary line of bench {bench}, found {len(summaries)}")
    label, colon, body = summaries[0][len(bench) + 1:].partition(": ")
    if not colon:
        raise RecordError(f"summary line of bench {bench} has no figures: {summaries[0][:120]!r}")
    figures = read_figures(body)
    failure = "" if figures is not None else body
    verdicts = {}
    for line in lines:
        if match := ROW_LINE.match(line):
            verdict = read_verdict(*match.groups())
            verdicts[verdict.name] = verdict
        elif line.startswith("row "):
            raise RecordError(f"cannot read {line[:120]!r}")
    if missing := [name for name in rows if name not in verdicts]:
        raise RecordError(f"no verdict for row {', '.join(missing)}")
    return Output(figures or {}, failure, verdicts)


# ----------------------------------------------------------------------------
# Run headers
# ----------------------------------------------------------------------------

def read_header(path):
    """Model file, temperature and parameters at the top of a run's deck or header."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} was not written")
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            continue
        words = line.split()
        if not words:
            break
        if words[0] == ".include" and "model" not in found:
            found["model"] = Path(words[1]).name
        elif words[0] == ".temp":
            found["temp"] = number(words[1])
        elif words[0] == ".param" and "=" in words[1]:
            name, _, word = words[1].partition("=")
            found.setdefault(name.lower(), number(word))
        elif words[0] != ".option":
            break
    return found


def header_faults(header, process, settings):
    """What differs between a run's header and the point asked for."""
    faults = []
    model = f"7nm_{process.upper()}.pm"
    if header.get("model") != model:
        faults.append(f"models {header.get('model')} instead of {model}")
    for name, value in settings.items():
        held = header.get(name)
        if held is None or abs(held - value) > TOLERANCE * max(1.0, abs(value)):
            faults.append(f"{name} {held} instead of {value:g}")
    return faults


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    point:   Point
    bench:   str
    exit:    int = None
    cpu_s:   float = 0.0
    folder:  str = ""
    output:  Output = None
    fault:   str = ""

    def misses(self, limits):
        if not self.output:
            return []
        names = [row["name"] for row in judged_rows(limits, self.bench, self.point)]
        return [verdict for verdict in self.output.verdicts.values()
                if verdict.name in names and verdict.status in ("missed", "not measured")]


def run_folder(out, bench):
    folders = sorted(path for path in (Path(out) / "spec" / bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise RecordError(f"expected one run folder under {out}/spec/{bench}, found {len(folders)}")
    return folders[0]


def settle(run, text, limits, process, out):
    """Fills a run from its printed output and its run folder."""
    rows = [row["name"] for row in rows_of(limits, run.bench)]
    try:
        run.output = parse_output(text, run.bench, rows)
    except RecordError as error:
        run.fault = f"output not read: {error}"
        return
    if run.output.failure:
        run.fault = run.output.failure
        return
    try:
        folder = run_folder(out, run.bench)
        run.folder = folder.name
        header = "header.spice" if (folder / "header.spice").is_file() else "run.sp"
        found = read_header(folder / header)
    except RecordError as error:
        run.fault = f"header not read: {error}"
        return
    settings = run.point.settings | pinned(limits, run.bench, run.point)
    if faults := header_faults(found, process, settings):
        run.fault = "the run is not at the point: " + "; ".join(faults)


def check_exit(run):
    """A run that exits non-zero with nothing missed failed in a way that its output does not show."""
    if run.fault or run.exit == 0:
        return
    if not any(verdict.status in ("missed", "not measured") for verdict in run.output.verdicts.values()):
        run.fault = f"signoff sim exited with {run.exit}, and every row was met"


def execute(words, log):
    """Runs one signoff sim and gives its exit code and the CPU time of it and
    every process that it waited for."""
    with open(log, "w") as stream:
        child = subprocess.Popen(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, usage.ru_utime + usage.ru_stime


def run_one(config_path, entry, limits, point, leader=None):
    """One bench at one point. A bench of FOLLOWS runs under a configuration of
    its own, written from config_path's sources with the leading run's figure."""
    out = WORK / point.name / entry["name"]
    out.mkdir(parents=True, exist_ok=True)
    log = WORK / point.name / f"{entry['name']}.out"
    run = Run(point, entry["name"])
    if entry["name"] in FOLLOWS:
        try:
            followed = followed_entry(entry, leader)
            config, plain = read_toml(CONFIG), read_toml(LIMITS)
            config_path = WORK / point.name / f"{entry['name']}.toml"
            (ROOT / config_path).write_text(scratch_config(config, plain, [entry["name"]],
                                                           {entry["name"]: followed}))
        except RecordError as error:
            run.fault = str(error)
            print(f"{point.name} {entry['name']}: {run.fault}", flush=True)
            return run
    words = command(config_path, entry, limits, point, out)
    try:
        run.exit, run.cpu_s = execute(words, ROOT / log)
    except OSError as error:
        run.fault = f"signoff sim did not start: {error}"
        print(f"{point.name} {entry['name']}: {run.fault}", flush=True)
        return run
    (ROOT / WORK / point.name / f"{entry['name']}.json").write_text(json.dumps({"exit": run.exit, "cpu_s": run.cpu_s}))
    process = corner_of(limits, point.base)["process"]
    settle(run, (ROOT / log).read_text(), limits, process, ROOT / out)
    check_exit(run)
    print(f"{point.name} {entry['name']}: exit {run.exit}, {run.cpu_s:.0f} s"
          + f", {run.fault}" * bool(run.fault), flush=True)
    return run


def reread(limits, point, bench):
    """A run rebuilt from what an earlier generator run left in the work folder."""
    run = Run(point, bench)
    base = ROOT / WORK / point.name
    try:
        kept = json.loads((base / f"{bench}.json").read_text())
        text = (base / f"{bench}.out").read_text()
    except (OSError, ValueError) as error:
        run.fault = f"no earlier run: {error}"
        return run
    run.exit, run.cpu_s = kept["exit"], kept["cpu_s"]
    settle(run, text, limits, corner_of(limits, point.base)["process"], base / bench)
    check_exit(run)
    return run


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def figure_text(value):
    return "none" if value is None else f"{value:.5g}"


def verdict_text(verdict, stretch):
    if verdict is None:
        return "no verdict"
    if verdict.status == "not measured":
        return "not measured"
    text = f"{verdict.value:.5g} {verdict.status}"
    return text + " (stretch)" * stretch


def run_state(run):
    if run.fault:
        return "failed"
    return "ran"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def limit_text(row):
    bars = [f"at {word} {row[key]:g}" for word, key in (("least", "min"), ("most", "max")) if key in row]
    if not bars:
        return "no limit"
    return f"{', '.join(bars)} {row.get('unit', '')}".strip()


def count_text(count, word):
    return f"{count} {word}" + "s" * (count != 1)


def miss_text(verdict):
    if verdict.status == "not measured":
        return "not measured: " + verdict.fault.replace("|", "/")
    return f"{verdict.value:.5g} {verdict.unit}".strip()


def record_text(runs, limits):
    points = [point for point in POINTS if any(run.point == point for run in runs)]
    benches = [bench for bench in BENCHES if any(run.bench == bench for run in runs)]
    found = {(run.point.name, run.bench): run for run in runs}
    specs = {row["name"]: row for row in limits.get("spec", [])}
    failed = [run for run in runs if run.fault]
    misses = [(run, verdict) for run in runs for verdict in run.misses(limits)
              if not specs[verdict.name].get("stretch", False) and not run.fault]
    stretch_misses = [(run, verdict) for run in runs for verdict in run.misses(limits)
                      if specs[verdict.name].get("stretch", False) and not run.fault]
    cpu = sum(run.cpu_s for run in runs)

    lines = ["# Crossings of the corners", "",
             f"This page is written by `{COMMAND}` (tools/crossings.py) and is not edited by hand.", "",
             "## 1. Points", "",
             "Each block bench of the sign-off configuration ran once at each point of the table below, "
             "on the schematics (pre-layout) with single wire loads (wirescale = 1). "
             "Resistors and capacitors scale by rscale and cscale.", ""]
    lines += table(["Point", "Process", "Temperature (°C)", "Supply (V)", "rscale, cscale"],
                   [[point.title, corner_of(limits, point.base)["process"], f"{point.temp:g}", f"{point.vdd:g}",
                     f"{point.passive:g}"] for point in points])
    lines += ["",
              "Every bench ran at a corner of the scratch configuration for each point. The gate bench takes its "
              "clock rate from a table of the standard corners, so at each point it ran at the fastest rate that "
              "the ring bench gave there (f_high_ghz, printed again by the gate bench as clock_ghz). Rows that "
              "sweep the wire loads were held at wirescale = 1, so each bench ran once a point. The header of "
              "every run was read back, and a run whose models, temperature or parameters differ from its point "
              "counts as failed.", "",
              "## 2. Summary", ""]
    lines += [f"{len(runs) - len(failed)} of {len(runs)} runs gave their figures. Beside the failed runs, "
              f"{count_text(len(misses), 'binding row')} and {count_text(len(stretch_misses), 'stretch row')} "
              f"were missed or not measured. The runs took {cpu / 60:.1f} CPU-minutes in all.", ""]
    if failed:
        lines += ["These runs failed.", ""]
        lines += table(["Point", "Bench", "Reason"],
                       [[run.point.title, run.bench, run.fault.replace("|", "/")] for run in failed])
        lines += [""]
    if misses or stretch_misses:
        lines += ["These rows were missed or not measured.", ""]
        lines += table(["Point", "Row", "Kind", "Limit", "Value"],
                       [[run.point.title, verdict.name, "stretch" if specs[verdict.name].get("stretch") else "binding",
                         limit_text(specs[verdict.name]), miss_text(verdict)]
                        for run, verdict in misses + stretch_misses])
        lines += [""]

    lines += ["## 3. Rows", "",
              "The table gives the verdict of every row of the specification that the block benches judge, "
              "at each point.", ""]
    body, left = [], []
    for bench in benches:
        judged_at = {point.name: judged_rows(limits, bench, point) for point in points}
        kept = [row for row in rows_of(limits, bench) if any(row in rows for rows in judged_at.values())]
        left += [f"{row['name']} ({', '.join(f'{name} = {value}' for name, value in row.get('at', {}).items())})"
                 for row in rows_of(limits, bench) if row not in kept]
        for row in kept:
            cells = []
            for point in points:
                run = found.get((point.name, bench))
                verdict = run.output.verdicts.get(row["name"]) if run and run.output else None
                if row not in judged_at[point.name]:
                    cells.append("not at this point")
                elif run and run.fault:
                    cells.append("failed")
                else:
                    cells.append(verdict_text(verdict, row.get("stretch", False)))
            body.append([row["name"] + " (own row)" * row.get("own", False), limit_text(row)] + cells)
    lines += table(["Row", "Limit"] + [point.title for point in points], body)
    lines += [""]
    if left:
        lines += [f"These rows set other conditions and were not run at these points: {', '.join(left)}.", ""]

    lines += ["## 4. Figures", ""]
    for index, bench in enumerate(benches, 1):
        names = list(dict.fromkeys(name for point in points
                                   if (run := found.get((point.name, bench))) and run.output
                                   for name in run.output.figures))
        lines += [f"### 4.{index} {bench.capitalize()}", "",
                  f"The table gives every figure that the {bench} bench printed at each point.", ""]
        rows = [[name] + [figure_text(run.output.figures.get(name)) if (run := found.get((point.name, bench))) and
                          run.output and not run.fault else "-" for point in points] for name in names]
        lines += table(["Figure"] + [point.title for point in points], rows)
        lines += [""]

    lines += ["## 5. Runs", "",
              "The table gives the exit code, the CPU time and the run folder of each run. The CPU time is that of "
              "signoff sim and every process that it waited for, and the folders are under "
              "build/crossings/POINT/BENCH/spec/BENCH/.", ""]
    lines += table(["Point", "Bench", "State", "Exit", "CPU (s)", "Run folder"],
                   [[run.point.title, run.bench, run_state(run), run.exit if run.exit is not None else "-",
                     f"{run.cpu_s:.0f}", run.folder or "-"] for run in runs])
    return "\n".join(lines) + "\n"


def status(runs, limits):
    """0 when every run gave its figures and met every binding row."""
    specs = {row["name"]: row for row in limits.get("spec", [])}
    for run in runs:
        if run.fault or run.output is None:
            return 1
        if any(not specs[verdict.name].get("stretch", False) for verdict in run.misses(limits)):
            return 1
    return 0


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def choose(names, known, what):
    if not names:
        return list(known)
    chosen = names.split(",")
    if unknown := [name for name in chosen if name not in known]:
        raise RecordError(f"no {what} {', '.join(unknown)} (known: {', '.join(known)})")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--points", help="points with commas between them (default every point)")
    parser.add_argument("--benches", help="benches with commas between them (default every block bench)")
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at a time, one core each")
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--reread", action="store_true", help="write the record from the last runs, running nothing")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    try:
        points = [point for point in POINTS if point.name in choose(args.points, [p.name for p in POINTS], "point")]
        benches = choose(args.benches, BENCHES, "bench")
        config, limits = read_toml(CONFIG), read_toml(LIMITS)
        config_path = WORK / "crossings.toml"
        WORK.mkdir(parents=True, exist_ok=True)
        config_path.write_text(scratch_config(config, limits, benches))
        limits = judged(config, limits, benches)
    except RecordError as error:
        sys.exit(f"crossings.py: {error}")
    entries = {entry["name"]: entry for entry in config["bench"]}

    # Longest benches first, so the two slots end together. A following bench
    # is queued after every run that it follows, so its wait cannot hold a
    # slot that the leading run needs.
    order = sorted(((point, bench) for point in points for bench in benches),
                   key=lambda pair: (pair[1] in FOLLOWS, BENCHES.index(pair[1]) > 1, BENCHES.index(pair[1]),
                                     POINTS.index(pair[0])))
    if args.reread:
        runs = [reread(limits, point, bench) for point, bench in order]
    else:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            jobs = {}
            for point, bench in order:
                leading = FOLLOWS.get(bench, (None,))[0]
                if leading and leading not in benches:
                    leader = pool.submit(reread, limits, point, leading)
                else:
                    leader = jobs.get((point.name, leading))
                jobs[point.name, bench] = pool.submit(
                    lambda point, bench, leader: run_one(config_path, entries[bench], limits, point,
                                                         leader.result() if leader else None),
                    point, bench, leader)
            runs = [job.result() for job in jobs.values()]
    runs.sort(key=lambda run: (POINTS.index(run.point), BENCHES.index(run.bench)))

    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(record_text(runs, limits))
    code = status(runs, limits)
    print(f"crossings.py: wrote {args.record}" + ", with failed runs or missed rows" * code)
    return code


if __name__ == "__main__":
    sys.exit(main())
