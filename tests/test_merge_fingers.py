"""Finger merge tests"""

import pytest

from layout.merge_fingers import drop_resistor_bodies, main, merge

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def parameters(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_parallel_fingers_become_one_device():
    with open(f"{CASES}/extracted_fingers.spice", encoding="ascii") as handle:
        merged, before, after = merge(handle.read().splitlines())
    assert (before, after) == (5, 3)
    found = devices(merged)
    nmos = parameters(found["X0"])
    assert nmos["w"] == "6u" and nmos["ng"] == "3" and nmos["l"] == "0.5u"


def test_a_reversed_finger_adds_its_drain_to_the_drain():
    # X1 has drain and source swapped, so its ad of 2p belongs to the source side
    with open(f"{CASES}/extracted_fingers.spice", encoding="ascii") as handle:
        merged, _, _ = merge(handle.read().splitlines())
    nmos = parameters(devices(merged)["X0"])
    assert nmos["ad"] == "3p" and nmos["as"] == "6p"
    assert nmos["pd"] == "12u" and nmos["ps"] == "18u"


def test_other_lines_are_kept():
    with open(f"{CASES}/extracted_fingers.spice", encoding="ascii") as handle:
        merged, _, _ = merge(handle.read().splitlines())
    assert "C0 out vss 1.5f" in merged
    assert "X4" in devices(merged) and "X3" in devices(merged)


def test_multiplier_is_refused():
    with pytest.raises(ValueError):
        merge(["X0 d g s b sg13_lv_nmos w=1u l=1u m=2"])


def test_garbled_value_fails(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text("X0 d g s b sg13_lv_nmos w=1q l=1u\n")
    assert main(["merge", str(source), str(tmp_path / "out.spice")]) == 1


def test_missing_file_fails(tmp_path):
    assert main(["merge", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_floating_resistor_bodies_are_dropped():
    with open(f"{CASES}/extracted_bodies.spice", encoding="ascii") as handle:
        kept, bodies, dropped = drop_resistor_bodies(handle.read().splitlines())
    assert bodies == 2 and dropped == pytest.approx(6.1)
    assert "C0 middle vss 2f" in kept
    assert not any("body_" in line for line in kept)


def test_a_floating_net_that_is_no_resistor_body_fails():
    # One floating net more than there are resistors
    lines = ["X0 a b vss rppd l=1u w=1u", "Rfloat0 n1 0 1e15", "Rfloat1 n2 0 1e15"]
    with pytest.raises(ValueError):
        drop_resistor_bodies(lines)
