"""Tests of scripts/merge_fingers.py on small netlists written here."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import merge_fingers  # noqa: E402

FINGER = "sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0"


def netlist(*lines):
    return "\n".join([".subckt core d g s b", *lines, "Cw0 d g 1e-15", ".ends core"]) + "\n"


def mos_lines(text):
    return [line for line in text.splitlines() if "sg13_lv" in line]


def test_identical_fingers_become_one_instance_with_m():
    text, before, after = merge_fingers.merge(netlist(*(f"X{i} d g s b {FINGER}" for i in range(3))))
    assert (before, after) == (3, 1)
    assert mos_lines(text) == [f"X0 d g s b {FINGER} m=3"]
    assert "Cw0 d g 1e-15" in text


def test_symmetric_finger_with_swapped_ends_joins_its_set():
    text, _, after = merge_fingers.merge(netlist(f"X0 d g s b {FINGER}", f"X1 s g d b {FINGER}"))
    assert after == 1
    assert mos_lines(text)[0].endswith("m=2")


def test_asymmetric_finger_with_swapped_ends_stays_apart():
    edge = "sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0"
    text, _, after = merge_fingers.merge(netlist(f"X0 d g s b {edge}", f"X1 s g d b {edge}"))
    assert after == 2
    assert all(" m=" not in line for line in mos_lines(text))


def test_other_nets_sizes_or_types_stay_apart():
    text, _, after = merge_fingers.merge(netlist(
        f"X0 d g s b {FINGER}",
        f"X1 d g2 s b {FINGER}",
        f"X2 d g s b {FINGER.replace('w=4u', 'w=2u')}",
        f"X3 d g s b {FINGER.replace('nmos', 'pmos')}",
    ))
    assert after == 4


def test_continuation_lines_are_read():
    text, before, after = merge_fingers.merge(netlist(
        "X0 d g s b sg13_lv_nmos ad=0.76p pd=4.38u", "+ as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0",
        f"X1 d g s b {FINGER}"))
    assert (before, after) == (2, 1)


def test_finger_without_junction_area_fails():
    with pytest.raises(ValueError, match="no ad"):
        merge_fingers.merge(netlist("X0 d g s b sg13_lv_nmos w=4u l=0.13u as=0 ps=0 pd=0"))


def test_finger_with_m_already_set_fails():
    with pytest.raises(ValueError, match="m already set"):
        merge_fingers.merge(netlist(f"X0 d g s b {FINGER} m=2"))


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(netlist("X0 d g cap_cmim w=4u l=4u"))
    with pytest.raises(SystemExit):
        merge_fingers.main(["merge_fingers.py", str(source), str(tmp_path / "out.spice")])
