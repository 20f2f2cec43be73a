# ----------------------------------------------------------------------------
# test_sync_aperture.py    Synchroniser model of the logic bench
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests/rtl/tb_sync_aperture.sv"
MODEL = ROOT / "benches/logic/fujor_sync_aperture.sv"
PRODUCT = ROOT / "rtl/fujor_sync.sv"


def run(tmp_path, synchroniser):
    output = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_sync_aperture", "-o", str(output), str(TESTBENCH),
                    str(synchroniser)], check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict((name, state == "PASS") for state, name in re.findall(r"(?m)^(PASS|FAIL) (\w+)$", done.stdout))
    summary = re.search(r"(?m)^tb_sync_aperture: (\d+) checks, (\d+) failures$", done.stdout)
    assert summary and int(summary[1]) == len(found) == 4, done.stdout
    return found


def test_model_resolves_inside_aperture_at_random(tmp_path):
    assert run(tmp_path, MODEL) == {"clear_before_edge": True, "clear_after_edge": True,
                                    "aperture_before_edge": True, "aperture_after_edge": True}


def test_exact_synchroniser_fails_aperture_checks(tmp_path):
    # The product's synchroniser takes every edge exactly, which the testbench
    # must tell apart from the model.
    found = run(tmp_path, PRODUCT)
    assert found["clear_before_edge"] and found["clear_after_edge"]
    assert not found["aperture_before_edge"] and not found["aperture_after_edge"]


def test_bench_compiles_model_in_place_of_synchroniser():
    from model.logic_loop import sources
    names = [path.name for path in sources(ROOT)]
    assert "fujor_sync_aperture.sv" in names and "fujor_sync.sv" not in names


def test_bench_refuses_list_without_synchroniser(tmp_path):
    from model.logic_loop import LogicLoopError, sources
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl/fujor_top.sv").write_text("module fujor_top; endmodule\n")
    (tmp_path / "rtl/fujor_logic.f").write_text("rtl/fujor_top.sv\n")
    with pytest.raises(LogicLoopError, match="fujor_sync.sv"):
        sources(tmp_path)
