# ----------------------------------------------------------------------------
# test_model_bench.py    model bench refuses what it cannot run
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "model.py"
CASE  = ROOT / "tests" / "cases" / "blocks_typical.toml"

FILTER = """\
.subckt fujor_filter vcp vctrl vss
R1 vcp vc1 {2.7k*rscale} m=1
C1 vc1 vss {110p*cscale} m=1
C2 vcp vss {2.8p*cscale} m=1
R3 vcp vctrl {7.4k*rscale} m=1
C3 vctrl vss {0.49p*cscale} m=1
.ends fujor_filter
"""


def run(tmp_path, *arguments, **settings):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER)
    base = {"DIR": str(tmp_path), "NETLIST": str(netlist), "RSCALE": "1.0", "CSCALE": "1.0", "VDD": "0.7"}
    base.update(settings)
    environment.update({f"SIGNOFF_{key}": value for key, value in base.items() if value is not None})
    return subprocess.run([sys.executable, str(BENCH), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_bench_outside_signoff_fails(tmp_path):
    done = run(tmp_path, "--figures", str(CASE), DIR=None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert "pm_deg" not in done.stdout


def test_garbled_scale_fails(tmp_path):
    done = run(tmp_path, "--figures", str(CASE), RSCALE="slow")
    assert done.returncode != 0
    assert "RSCALE" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done = run(tmp_path, "--figures", str(CASE), NETLIST=str(tmp_path / "none.spice"))
    assert done.returncode != 0
    assert "does not exist" in done.stderr


@pytest.mark.parametrize("text", ["icp_up = 42.6e-6\n", "tuning_table = 'tuning_typical.txt'\nicp_up = 'x'\n"])
def test_garbled_figures_fail_before_any_figure(tmp_path, text):
    figures = tmp_path / "blocks.toml"
    figures.write_text(text)
    (tmp_path / "tuning_typical.txt").write_text((CASE.parent / "tuning_typical.txt").read_text())
    done = run(tmp_path, "--figures", str(figures))
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout


# ----------------------------------------------------------------------------
# Tracking steps
# ----------------------------------------------------------------------------

def test_tracking_trains_cover_both_rates_and_patterns():
    sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
    import importlib.util
    spec = importlib.util.spec_from_file_location("model_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    from model.loop import Filter, Loop
    from model.tracking import PATTERNS, step_intervals, train_variance

    loop = Loop(Filter(1.1e3, 270e-12, 7.2e-12, 2.9e3, 1.3e-12), icp=40e-6, kvco=5e9, n=14.5)
    trains = bench.tracking_trains(loop, (0.003, 2e-6), 3.6e9)
    intervals = step_intervals()
    assert set(trains) == {(rate, name) for rate in intervals for name in PATTERNS}
    assert trains[("fast", "ramp")] == pytest.approx(
        train_variance(loop, 0.003 * 3.6e9, 2e-6, intervals["fast"] / 250e6, PATTERNS["ramp"]), rel=1e-12)
    assert trains[("slow", "ramp")] < trains[("fast", "ramp")]
