# ----------------------------------------------------------------------------
# test_crossings.py    crossing runs, printed figures and record
# ----------------------------------------------------------------------------

import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402

CONFIG = crossings.read_toml(ROOT / crossings.CONFIG)
LIMITS = crossings.judged(CONFIG, crossings.read_toml(ROOT / crossings.LIMITS))
POINTS = {point.name: point for point in crossings.POINTS}
ENTRIES = {entry["name"]: entry for entry in CONFIG["bench"]}


# figures of the ring and pump recordings at fast hot low supply
RING_HIGH_GHZ = 10.122
PUMP_HOLD_RAIL_MV = 2.054


def case(name):
    return (CASES / f"crossings_{name}").read_text()


def row_names(bench):
    return [row["name"] for row in crossings.rows_of(LIMITS, bench)]


def run_from(name, bench, point, folder=None):
    run = crossings.Run(POINTS[point], bench, exit=0, cpu_s=12.0)
    process = crossings.corner_of(LIMITS, POINTS[point].base)["process"]
    crossings.settle(run, case(name), LIMITS, process, folder or CASES / "nowhere")
    return run


# ----------------------------------------------------------------------------
# Points and configuration
# ----------------------------------------------------------------------------

def test_points_cross_the_corners():
    table = {point.name: (point.base, point.temp, point.vdd, point.passive) for point in crossings.POINTS}
    assert table == {
        "slow_cold":               ("ss", -40, 0.665, 1.2),
        "slow_cold_fast_passives": ("ss", -40, 0.665, 0.8),
        "fast_hot_low_supply":     ("ff", 125, 0.665, 0.8),
        "fast_hot_slow_passives":  ("ff", 125, 0.665, 1.2),
    }


def test_scratch_configuration_copies_the_bench_entries():
    text = crossings.scratch_config(CONFIG, crossings.read_toml(ROOT / crossings.LIMITS))
    written = tomllib.loads(text)
    assert written["include"] == "signoff/fujor.limits.toml"
    assert written["library"] == CONFIG["library"]
    assert written["spice"] == CONFIG["spice"]
    assert written["bench"] == [ENTRIES[name] for name in crossings.BENCHES]
    names = [row["name"] for row in written["spec"]]
    assert "ring_start" in names and "divider_sequence" in names
    assert all(row["figure"].split(".")[0] in crossings.BENCHES for row in written["spec"])


def test_scratch_corners_hold_the_points():
    written = tomllib.loads(crossings.scratch_config(CONFIG, crossings.read_toml(ROOT / crossings.LIMITS)))
    corners = {corner["name"]: corner for corner in written["corner"]}
    assert corners["slow_cold_fast_passives"] == {
        "name": "slow_cold_fast_passives", "process": "ss", "vdd": 0.665, "temp": -40,
        "params": {"rscale": 0.8, "cscale": 0.8, "wirescale": 1, "vtsigma": 0.015}}
    assert corners["fast_hot_slow_passives"]["process"] == "ff"
    assert corners["fast_hot_slow_passives"]["temp"] == 125
    assert corners["fast_hot_slow_passives"]["params"]["rscale"] == 1.2


def test_scratch_configuration_needs_every_bench():
    config = dict(CONFIG, bench=[entry for entry in CONFIG["bench"] if entry["name"] != "pump"])
    with pytest.raises(crossings.RecordError, match="no bench pump"):
        crossings.scratch_config(config, LIMITS)


def test_deck_bench_runs_at_the_point_corner():
    words = crossings.command("cfg.toml", ENTRIES["ring"], LIMITS, POINTS["fast_hot_low_supply"], "out")
    assert words[words.index("--corner") + 1] == "fast_hot_low_supply"
    assert [words[index + 1] for index, word in enumerate(words) if word == "--at"] == ["wirescale=1"]


def test_command_bench_runs_at_the_point_corner():
    words = crossings.command("cfg.toml", ENTRIES["divider"], LIMITS, POINTS["fast_hot_slow_passives"], "out")
    assert words[words.index("--corner") + 1] == "fast_hot_slow_passives"
    assert [words[index + 1] for index, word in enumerate(words) if word == "--at"] == ["wirescale=1"]


def test_bench_without_swept_rows_is_not_pinned():
    for bench in ("pump", "gate"):
        words = crossings.command("cfg.toml", ENTRIES[bench], LIMITS, POINTS["slow_cold"], "out")
        assert words[words.index("--corner") + 1] == "slow_cold"
        assert "--at" not in words


# ----------------------------------------------------------------------------
# Printed output
# ----------------------------------------------------------------------------

def test_figures_and_met_row():
    output = crossings.parse_output(case("buffer.txt"), "buffer", row_names("buffer"))
    assert output.failure == ""
    assert output.figures["duty_pct"] == pytest.approx(50.338)
    assert output.figures["rise_at"] == pytest.approx(1.8343e-9)
    assert len(output.figures) == 8
    verdict = output.verdicts["output_duty"]
    assert (verdict.status, verdict.unit, verdict.limit) == ("met", "%", "at least 45, at most 55")
    assert verdict.value == pytest.approx(50.3384)


def test_missed_row_is_a_miss():
    run = run_from("bias_missed.txt", "bias", "fast_hot_slow_passives")
    misses = run.misses(LIMITS)
    assert [verdict.name for verdict in misses] == ["bias_current"]
    assert misses[0].value == pytest.approx(22.2209)
    assert run.output.figures["cp_slow_on"] == pytest.approx(9.8653e-6)
    assert run.output.figures["off_na"] == pytest.approx(1291.6)


def test_failed_bench_is_recorded():
    run = run_from("divider_failed.txt", "divider", "fast_hot_slow_passives")
    assert run.fault.startswith("the command of bench divider exited with 1: divider.py: band code 24 runs the ring at 2.037")
    assert run.output.figures == {}
    assert all(verdict.status == "not measured" for verdict in run.output.verdicts.values())
    assert crossings.status([run], LIMITS) == 1


def test_refused_run_is_recorded():
    run = run_from("refused.txt", "bias", "slow_cold_fast_passives")
    assert run.fault.startswith("SIGNOFF ERROR: the deck of bench bias never uses")
    assert crossings.status([run], LIMITS) == 1


@pytest.mark.parametrize("name, words", [
    ("garbled.txt", "broken off"),
    ("cut.txt", "no closing line"),
    ("no_row.txt", "no verdict for row output_duty"),
])
def test_garbled_output_fails(name, words):
    with pytest.raises(crossings.RecordError, match=words):
        crossings.parse_output(case(name), "buffer", row_names("buffer"))
    run = run_from(name, "buffer", "slow_cold")
    assert run.fault.startswith("output not read")
    assert crossings.status([run], LIMITS) == 1


def test_summary_of_another_bench_fails():
    with pytest.raises(crossings.RecordError, match="one summary line of bench bias"):
        crossings.parse_output(case("buffer.txt"), "bias", row_names("bias"))


def test_missing_run_folder_fails():
    run = run_from("buffer.txt", "buffer", "slow_cold", folder=CASES / "no_such_folder")
    assert run.fault.startswith("header not read")


# ----------------------------------------------------------------------------
# Run headers
# ----------------------------------------------------------------------------

def test_header_at_its_point():
    header = crossings.read_header(CASES / "crossings_header_slow_cold.spice")
    assert header == {"model": "7nm_SS.pm", "temp": -40, "vdd": 0.665, "rscale": 1.2, "cscale": 1.2,
                      "wirescale": 1.0, "vtsigma": 0.015}
    assert crossings.header_faults(header, "ss", POINTS["slow_cold"].settings) == []


def test_header_of_the_wrong_temperature_fails():
    header = crossings.read_header(CASES / "crossings_header_hot.spice")
    assert crossings.header_faults(header, "ss", POINTS["slow_cold"].settings) == ["temp 125.0 instead of -40"]


def test_header_of_swapped_passives_and_process_fails():
    header = crossings.read_header(CASES / "crossings_header_slow_cold.spice")
    faults = crossings.header_faults(header, "ff", POINTS["fast_hot_low_supply"].settings)
    assert faults == ["models 7nm_SS.pm instead of 7nm_FF.pm", "temp -40.0 instead of 125",
                      "rscale 1.2 instead of 0.8", "cscale 1.2 instead of 0.8"]


def test_missing_header_fails():
    with pytest.raises(crossings.RecordError, match="was not written"):
        crossings.read_header(CASES / "crossings_header_none.spice")


def test_run_at_its_point_reads_its_folder(tmp_path):
    folder = tmp_path / "spec" / "buffer" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(case("header_slow_cold.spice"))
    run = run_from("buffer.txt", "buffer", "slow_cold", folder=tmp_path)
    assert run.fault == ""
    assert run.folder == "slow_cold"
    other = run_from("buffer.txt", "buffer", "fast_hot_low_supply", folder=tmp_path)
    assert other.fault.startswith("the run is not at the point: models 7nm_SS.pm instead of 7nm_FF.pm")


# ----------------------------------------------------------------------------
# Record and exit code
# ----------------------------------------------------------------------------

def good_run(tmp_path):
    folder = tmp_path / "spec" / "buffer" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(case("header_slow_cold.spice"))
    return run_from("buffer.txt", "buffer", "slow_cold", folder=tmp_path)


def missed_run(tmp_path):
    folder = tmp_path / "spec" / "bias" / "fast_hot_slow_passives"
    folder.mkdir(parents=True)
    header = case("header_slow_cold.spice").replace("7nm_SS", "7nm_FF").replace(".temp -40", ".temp 125")
    (folder / "run.sp").write_text(header)
    return run_from("bias_missed.txt", "bias", "fast_hot_slow_passives", folder=tmp_path)


def test_status_in_both_orders(tmp_path):
    good = good_run(tmp_path)
    missed = missed_run(tmp_path)
    assert crossings.status([good], LIMITS) == 0
    assert crossings.status([good, missed], LIMITS) == 1
    assert crossings.status([missed, good], LIMITS) == 1


def test_stretch_miss_keeps_the_status(tmp_path):
    good = good_run(tmp_path)
    verdict = good.output.verdicts["output_duty"]
    verdict.status, verdict.value = "missed", 58.0
    assert crossings.status([good], LIMITS) == 0


def test_record_lists_failures_and_misses(tmp_path):
    runs = [good_run(tmp_path), missed_run(tmp_path),
            run_from("divider_failed.txt", "divider", "fast_hot_slow_passives")]
    text = crossings.record_text(runs, LIMITS)
    assert text.startswith("# Crossings of the corners\n\nThis page is written by `make crossings`")
    assert "2 of 3 runs gave their figures. Beside the failed runs, 1 binding row and 0 stretch rows" in text
    assert "| fast hot, slow passives | divider | the command of bench divider exited with 1" in text
    assert "| fast hot, slow passives | bias_current | binding | at most 20 % | 22.221 % |" in text
    assert "| output_duty | at least 45, at most 55 % | 50.338 met (stretch) |" in text
    assert "| duty_pct | 50.338 | - |" in text


def test_reread_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    run = crossings.reread(LIMITS, POINTS["slow_cold"], "buffer")
    assert run.fault.startswith("no earlier run")
    assert crossings.status([run], LIMITS) == 1


def test_reread_of_a_kept_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    base = tmp_path / "slow_cold"
    folder = base / "buffer" / "spec" / "buffer" / "slow_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(case("header_slow_cold.spice"))
    (base / "buffer.out").write_text(case("buffer.txt"))
    (base / "buffer.json").write_text(json.dumps({"exit": 0, "cpu_s": 3.4}))
    run = crossings.reread(LIMITS, POINTS["slow_cold"], "buffer")
    assert (run.fault, run.exit, run.cpu_s) == ("", 0, 3.4)


def test_rows_at_other_wire_loads_are_left_out():
    names = [row["name"] for row in crossings.judged_rows(LIMITS, "ring", POINTS["slow_cold"])]
    assert {"ring_low", "ring_high", "ring_overlap", "ring_gain", "ring_power", "ring_start"} <= set(names)
    assert not {"ring_low_wire2", "ring_high_wire2", "ring_overlap_wire2"} & set(names)


def fast_hot_folder(tmp_path, bench):
    folder = tmp_path / "spec" / bench / "fast_hot_low_supply"
    folder.mkdir(parents=True)
    header = (case("header_slow_cold.spice").replace("7nm_SS", "7nm_FF").replace(".temp -40", ".temp 125")
              .replace("scale=1.2", "scale=0.8"))
    (folder / "header.spice").write_text(header)
    return tmp_path


# The pump recording comes from the bench before its hold drive and before the
# bench entry had as_printed, so it is judged by the rows of that configuration.
EARLIER = crossings.judged(dict(CONFIG, spec=[row for row in CONFIG["spec"] if row["name"] != "hold_rail"]),
                           crossings.read_toml(ROOT / crossings.LIMITS))


def test_row_without_a_value_is_a_miss_with_its_reason(tmp_path):
    run = crossings.Run(POINTS["fast_hot_low_supply"], "pump", exit=0, cpu_s=12.0)
    crossings.settle(run, case("pump_unit.txt"), EARLIER, "ff", fast_hot_folder(tmp_path, "pump"))
    assert run.fault == ""
    assert run.output.figures["hold_error_mv"] == pytest.approx(0.1153)
    assert [verdict.name for verdict in run.misses(EARLIER)] == ["hold_error"]
    text = crossings.record_text([run], EARLIER)
    assert "| fast hot low supply | hold_error | binding | at most 5 mV | not measured: hold_error_mv is 0.1153" in text
    assert crossings.status([run], EARLIER) == 1


def test_recording_without_the_hold_rail_row_fails():
    run = run_from("pump_unit.txt", "pump", "fast_hot_low_supply")
    assert run.fault == "output not read: no verdict for row hold_rail"
    assert crossings.status([run], LIMITS) == 1


def test_hold_rail_is_judged_at_the_point(tmp_path):
    assert "hold_rail" in [row["name"] for row in crossings.judged_rows(LIMITS, "pump", POINTS["slow_cold"])]
    run = run_from("pump.txt", "pump", "fast_hot_low_supply", folder=fast_hot_folder(tmp_path, "pump"))
    assert run.fault == ""
    verdict = run.output.verdicts["hold_rail"]
    assert (verdict.status, verdict.unit) == ("met", "mV")
    assert verdict.value == pytest.approx(PUMP_HOLD_RAIL_MV)
    assert run.misses(LIMITS) == []
    text = crossings.record_text([run], LIMITS)
    assert f"| hold_rail (own row) | at most 5 mV | {PUMP_HOLD_RAIL_MV:.5g} met |" in text


# ----------------------------------------------------------------------------
# Gate bench at the ring's rate
# ----------------------------------------------------------------------------

def ring_run(tmp_path):
    return run_from("ring.txt", "ring", "fast_hot_low_supply", folder=fast_hot_folder(tmp_path, "ring"))


def test_gate_and_its_rows_are_judged():
    assert "gate" in crossings.BENCHES
    names = {row["name"] for row in crossings.judged_rows(LIMITS, "gate", POINTS["fast_hot_low_supply"])}
    assert names == {"gate_pulse", "gate_disabled_edges"}
    written = tomllib.loads(crossings.scratch_config(CONFIG, crossings.read_toml(ROOT / crossings.LIMITS)))
    assert {"gate_pulse", "gate_disabled_edges", "hold_rail"} <= {row["name"] for row in written["spec"]}


def test_gate_follows_the_ring_at_its_point(tmp_path):
    ring = ring_run(tmp_path)
    assert ring.fault == ""
    entry = crossings.followed_entry(ENTRIES["gate"], ring)
    assert entry["command"] == f"python3 benches/gate.py --ghz {RING_HIGH_GHZ:g}"
    assert ENTRIES["gate"]["command"] == "python3 benches/gate.py"
    assert {key: value for key, value in entry.items() if key != "command"} == \
        {key: value for key, value in ENTRIES["gate"].items() if key != "command"}


def test_gate_without_a_ring_rate_fails(tmp_path):
    with pytest.raises(crossings.RecordError, match="it did not run"):
        crossings.followed_entry(ENTRIES["gate"], None)
    failed = run_from("divider_failed.txt", "divider", "fast_hot_slow_passives")
    with pytest.raises(crossings.RecordError, match="band code 24 runs the ring"):
        crossings.followed_entry(ENTRIES["gate"], failed)
    ring = ring_run(tmp_path)
    del ring.output.figures["f_high_ghz"]
    with pytest.raises(crossings.RecordError, match="no positive f_high_ghz"):
        crossings.followed_entry(ENTRIES["gate"], ring)


def test_gate_run_without_a_ring_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings, "execute", lambda *args: pytest.fail("the gate bench ran without a rate"))
    run = crossings.run_one(tmp_path / "cfg.toml", ENTRIES["gate"], LIMITS, POINTS["fast_hot_low_supply"])
    assert run.fault == "no f_high_ghz from the ring bench at this point: it did not run"
    assert crossings.status([run], LIMITS) == 1
    assert "| fast hot low supply | gate | no f_high_ghz from the ring bench" in crossings.record_text([run], LIMITS)


def test_gate_run_at_its_point(tmp_path, monkeypatch):
    ring = ring_run(tmp_path / "ring")
    work = tmp_path / "work"
    monkeypatch.setattr(crossings, "WORK", work)
    called = []

    def execute(words, log):
        called.append(words)
        out = Path(words[words.index("--out") + 1])
        fast_hot_folder(out, "gate")
        Path(log).write_text(case("gate.txt"))
        return 0, 61.0

    monkeypatch.setattr(crossings, "execute", execute)
    run = crossings.run_one(tmp_path / "cfg.toml", ENTRIES["gate"], LIMITS, POINTS["fast_hot_low_supply"], ring)
    assert run.fault == ""
    assert run.output.figures["clock_ghz"] == pytest.approx(RING_HIGH_GHZ, rel=1e-3)
    assert run.output.verdicts["gate_pulse"].status == "met"
    assert run.output.verdicts["gate_disabled_edges"].status == "met"
    words = called[0]
    assert words[2] == str(work / "fast_hot_low_supply" / "gate.toml")
    assert words[words.index("--corner") + 1] == "fast_hot_low_supply"
    written = tomllib.loads((work / "fast_hot_low_supply" / "gate.toml").read_text())
    assert [entry["command"] for entry in written["bench"]] == [f"python3 benches/gate.py --ghz {RING_HIGH_GHZ:g}"]
    assert {row["name"] for row in written["spec"]} == {"gate_pulse", "gate_disabled_edges"}
    assert "fast_hot_low_supply" in {corner["name"] for corner in written["corner"]}


def test_limit_text():
    specs = {row["name"]: row for row in LIMITS["spec"]}
    assert crossings.limit_text(specs["output_duty"]) == "at least 45, at most 55 %"
    assert crossings.limit_text(specs["ring_gain"]) == "no limit"
    assert crossings.limit_text(specs["divider_sequence"]) == "at most 0"


def test_run_that_cannot_start_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    monkeypatch.setattr(crossings, "command", lambda *args: [str(tmp_path / "no_such_command")])
    run = crossings.run_one(tmp_path / "cfg.toml", ENTRIES["buffer"], LIMITS, POINTS["slow_cold"])
    assert run.fault.startswith("signoff sim did not start")
    assert crossings.status([run], LIMITS) == 1
    assert "| slow cold | buffer | signoff sim did not start" in crossings.record_text([run], LIMITS)


def test_exit_code_without_a_miss_fails(tmp_path):
    run = good_run(tmp_path)
    run.exit = 1
    crossings.check_exit(run)
    assert run.fault == "signoff sim exited with 1, and every row was met"
    missed = missed_run(tmp_path)
    missed.exit = 1
    crossings.check_exit(missed)
    assert missed.fault == ""


def test_every_gate_run_waits_for_the_ring_at_its_point(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    calls = []

    def run_one(config_path, entry, limits, point, leader=None):
        calls.append((entry["name"], point.name, leader))
        return crossings.Run(point, entry["name"], exit=0, output=crossings.Output({}, "", {}))

    monkeypatch.setattr(crossings, "run_one", run_one)
    assert crossings.main(["--jobs", "2", "--benches", "ring,bias,gate", "--record", str(tmp_path / "record.md")]) == 0
    names = [name for name, _, _ in calls]
    assert names.count("gate") == names.count("ring") == len(crossings.POINTS)
    assert max(index for index, name in enumerate(names) if name == "ring") < \
        min(index for index, name in enumerate(names) if name == "gate")
    for name, point, leader in calls:
        if name == "gate":
            assert (leader.bench, leader.point.name) == ("ring", point)
        else:
            assert leader is None


def test_gate_alone_follows_the_kept_ring_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "WORK", tmp_path)
    leaders = []
    monkeypatch.setattr(crossings, "run_one", lambda config_path, entry, limits, point, leader=None:
                        leaders.append(leader) or crossings.Run(point, entry["name"], fault="not run"))
    code = crossings.main(["--points", "slow_cold", "--benches", "gate", "--record", str(tmp_path / "record.md")])
    assert code == 1
    assert [leader.fault.split(":")[0] for leader in leaders] == ["no earlier run"]
