# ----------------------------------------------------------------------------
# test_schematic_compare.py    netlist graph comparison
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import schematic_compare  # noqa: E402


def case(name):
    return schematic_compare.read(CASES / f"compare_{name}.spice")


def both_orders(name):
    return (schematic_compare.compare(case("base"), case(name)),
            schematic_compare.compare(case(name), case("base")))


# ----------------------------------------------------------------------------
# Same circuit
# ----------------------------------------------------------------------------

def test_renamed_nets_and_instances_match():
    for result in both_orders("renamed"):
        assert result.match, result.reason
        assert (result.devices_before, result.nets_before) == (7, 6)


def test_drain_and_source_are_interchangeable():
    # BSIM-CMG is symmetric in drain and source, so a swap is no change
    for result in both_orders("swapped_ds"):
        assert result.match, result.reason


def test_symmetric_ring_matches_itself():
    assert schematic_compare.compare(case("ring_six"), case("ring_six")).match


# ----------------------------------------------------------------------------
# Different circuit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["nfin", "gate", "missing", "ports"])
def test_changed_circuit_fails(name):
    for result in both_orders(name):
        assert not result.match


def test_changed_fin_count_is_named():
    result = schematic_compare.compare(case("base"), case("nfin"))
    assert result.reason == "N pmos_rvt l=2e-08 nfin=2: 2 before, 1 after"


def test_missing_device_is_counted():
    result = schematic_compare.compare(case("base"), case("missing"))
    assert (result.devices_before, result.devices_after) == (7, 6)
    assert result.reason.startswith("C {0.5f*cscale} m=1: 1 before, 0 after")


def test_rings_alike_in_every_neighbourhood_differ():
    # colour refinement alone cannot tell these apart, the exact search must
    six, pairs = case("ring_six"), case("ring_pairs")
    assert not schematic_compare.compare(six, pairs).match
    assert not schematic_compare.compare(pairs, six).match


def test_undecided_search_fails():
    with pytest.raises(schematic_compare.CompareError, match="no decision within 2 search steps"):
        schematic_compare.compare(case("ring_six"), case("ring_pairs"), limit=2)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_garbled_netlist_fails():
    with pytest.raises(schematic_compare.CompareError, match="line 4"):
        case("garbled")


def test_missing_file_fails(tmp_path):
    with pytest.raises(schematic_compare.CompareError, match="does not exist"):
        schematic_compare.read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("N1 a b c d nmos_rvt nfin=1\n", "outside the subcircuit"),
    (".subckt cell a\nN1 a b c d nmos_rvt nfin=1\n", "no complete"),
    (".subckt cell a\n.ends cell\n", "holds no devices"),
    (".subckt cell a\nN1 a b c d nmos_rvt nfin=1\nN1 a b c d nmos_rvt nfin=1\n.ends\n", "twice"),
    (".subckt cell a\nQ1 a b c npn\n.ends\n", "unknown kind"),
    (".subckt cell a\nR1 a b {1k*rscale\n.ends\n", "brace"),
    (".subckt cell a\nN1 a b c d nmos_rvt nfin\n.ends\n", "key=value"),
])
def test_malformed_text_fails(text, message):
    with pytest.raises(schematic_compare.CompareError, match=message):
        schematic_compare.parse(text)


def test_command_exit_codes(capsys):
    base = str(CASES / "compare_base.spice")
    assert schematic_compare.main([base, str(CASES / "compare_renamed.spice")]) == 0
    assert schematic_compare.main([base, str(CASES / "compare_gate.spice")]) == 1
    assert schematic_compare.main([base, str(CASES / "compare_garbled.spice")]) == 2
    assert "connections differ" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Record from the schematics
# ----------------------------------------------------------------------------

def test_record_of_one_cell(tmp_path):
    target = tmp_path / "record.md"
    failed = schematic_compare.record(["fujor_filter", "fujor_none"], "HEAD", target, "schematic_compare.py")
    lines = target.read_text().splitlines()
    assert failed == 1
    assert lines[2] == "This page is written by `schematic_compare.py` and is not edited by hand."
    assert "| fujor_filter | 8 | 8 | 4 | 4 | yes |" in lines
    assert any(line.startswith("| fujor_none | | | | | no (could not compare:") for line in lines)
