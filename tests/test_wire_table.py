# ----------------------------------------------------------------------------
# test_wire_table.py    wire-load table from bench logs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import wire_table  # noqa: E402


def fill(root, scale_name, value_of):
    """Bench logs of every corner, each figure given by value_of(name, corner, scale)."""
    for label, bench, log, name, _ in wire_table.FIGURES:
        for corner in wire_table.CORNERS:
            for scale in wire_table.SCALES:
                folder = root / bench / scale_name(corner, scale)
                folder.mkdir(parents=True, exist_ok=True)
                with open(folder / log, "a") as handle:
                    handle.write(f"{name} = {value_of(name, corner, scale)}\n")
    return {bench: root / bench for bench in ("ring", "divider", "model")}


def test_move_between_wire_loads(tmp_path):
    roots = fill(tmp_path, lambda corner, scale: f"{corner}_wirescale_{scale}.0",
                 lambda name, corner, scale: 4.0 if scale == 1 else 3.0)
    lines = wire_table.table(roots).splitlines()
    assert len(lines) == 2 + len(wire_table.FIGURES) * 3
    assert lines[2].startswith("| Lowest frequency (GHz) | tt | 4.000 | 3.000 | -25.0% |")


def test_integer_folder_names_and_rise(tmp_path):
    roots = fill(tmp_path, lambda corner, scale: f"{corner}_wirescale_{scale}",
                 lambda name, corner, scale: 2.0 * scale)
    assert "| +100.0% |" in wire_table.table(roots)


def test_missing_run_fails(tmp_path):
    roots = fill(tmp_path, lambda corner, scale: f"{corner}_wirescale_{scale}",
                 lambda name, corner, scale: 1.0)
    (roots["divider"] / "ff_wirescale_2" / "command.log").unlink()
    with pytest.raises(wire_table.TableError, match="does not exist"):
        wire_table.table(roots)


def test_missing_figure_and_garbled_value_fail(tmp_path):
    roots = fill(tmp_path, lambda corner, scale: f"{corner}_wirescale_{scale}",
                 lambda name, corner, scale: 1.0)
    log = roots["model"] / "ss_wirescale_1" / "command.log"
    log.write_text("pm_deg = 60\n")
    with pytest.raises(wire_table.TableError, match="prints no bw_mhz"):
        wire_table.table(roots)
    log.write_text("pm_deg = sixty\nbw_mhz = 2.5\n")
    with pytest.raises(wire_table.TableError, match="not a number"):
        wire_table.table(roots)
