# ----------------------------------------------------------------------------
# test_ngspice.py    the shared batch run of the block benches
# ----------------------------------------------------------------------------
# A stand-in ngspice on PATH prints a chosen log and exits with a chosen code.

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import ngspice  # noqa: E402


class Failed(Exception):
    pass


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()

    def make(log, code):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{log}\nEND\nexit {code}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        return folder
    return make


def test_a_clean_run_writes_deck_and_log(stand_in):
    folder = stand_in("Circuit: bench\nNo. of Data Rows : 10", 0)
    output, seconds = ngspice.run_batch(folder, "bench", "* bench\n.end\n", Failed)
    assert (folder / "bench.sp").read_text() == "* bench\n.end\n"
    assert "No. of Data Rows" in (folder / "bench.log").read_text()
    assert "Circuit: bench" in output
    assert seconds >= 0


def test_a_trouble_line_fails_although_the_exit_is_zero(stand_in):
    folder = stand_in("doAnalyses: TRAN:  Timestep too small; time = 6.23e-09", 0)
    with pytest.raises(Failed, match="ngspice failed on .*bench.sp: doAnalyses: TRAN:  Timestep too small"):
        ngspice.run_batch(folder, "bench", "* bench\n.end\n", Failed)
    assert "Timestep too small" in (folder / "bench.log").read_text()


def test_a_non_zero_exit_fails(stand_in):
    folder = stand_in("Circuit: bench", 1)
    with pytest.raises(Failed, match="exit code 1"):
        ngspice.run_batch(folder, "bench", "* bench\n.end\n", Failed)
