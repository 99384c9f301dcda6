from pathlib import Path

import pytest

from netlist_rules import ROOT, instances, logical_lines, project_subckts, violations

CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))
BENCHES = sorted((ROOT / "benches").glob("*.sp"))
CASES = Path(__file__).parent / "cases"


def test_every_block_file_is_present():
    names = {path.stem for path in CIRCUITS}
    assert {"bias", "core", "lna", "buffer", "detector", "latch", "wadband"} <= names


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda p: p.name)
def test_circuit_uses_kit_devices_only(path):
    assert violations(path.read_text(), project_subckts()) == []


def test_coil_model_is_the_only_lumped_file():
    text = (ROOT / "models" / "coil.spice").read_text()
    assert violations(text, project_subckts(), lumped_allowed=True) == []


@pytest.mark.parametrize("path", BENCHES, ids=lambda p: p.name)
def test_bench_runs_single_threaded(path):
    text = path.read_text()
    first = text.splitlines()[0].strip()
    assert first and not first.startswith((".", "*", "+")), "a deck starts with its title line"
    assert "set num_threads=1" in text


# PLANTED CASES
def test_ideal_resistor_is_caught():
    found = violations((CASES / "ideal_elements.spice").read_text(), {"inner"})
    assert any("r1" in item for item in found)
    assert any("c1" in item for item in found)


def test_missing_junction_area_is_caught():
    found = violations((CASES / "ideal_elements.spice").read_text(), {"inner"})
    assert any("xm2 lacks ps pd" in item for item in found)


def test_multiplier_on_own_subckt_is_caught():
    found = violations((CASES / "ideal_elements.spice").read_text(), {"inner"})
    assert any("xcopy has m=" in item for item in found)


def test_unknown_subckt_is_caught():
    found = violations((CASES / "ideal_elements.spice").read_text(), {"inner"})
    assert any("nokit_nmos" in item for item in found)


def test_continuation_lines_are_joined():
    text = "xm1 d g s b sg13_lv_nmos w=1u l=0.13u\n+ as=1p ad=1p ps=1u pd=1u\n"
    assert [model for _, _, model, _ in instances(text)] == ["sg13_lv_nmos"]
    assert violations(text, set()) == []
    assert len(logical_lines(text)) == 1
