import subprocess
import sys
from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, merge, number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "merge"


def devices(name):
    """Merged transistor lines of a case, by name, as dicts of their parameters."""
    text, before, after = merge((CASES / name).read_text(), name)
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            params = dict(item.split("=") for item in tokens[6:])
            found[tokens[0]] = {"nets": tokens[1:5], "model": tokens[5],
                                **{key: (value if key in ("pre_layout",) else number(value, name))
                                   for key, value in params.items()}}
    return found, text, before, after


# KNOWN ANSWERS
def test_numbers():
    assert number("2.72p", "t") == pytest.approx(2.72e-12)
    assert number("16.68u", "t") == pytest.approx(16.68e-6)
    assert number("1e-15", "t") == pytest.approx(1e-15)


def test_fingers_become_one_device():
    found, text, before, after = devices("three_fingers.spice")
    assert (before, after) == (4, 2)
    pmos = found["X0"]
    assert pmos["nets"] == ["A", "G", "B", "B"]
    assert pmos["w"] == pytest.approx(6e-6)
    assert pmos["l"] == pytest.approx(0.5e-6)
    assert pmos["ng"] == 3
    # junctions on A: X0's drain, X1's source, X2's drain; on B the other sides
    assert pmos["ad"] == pytest.approx(13e-12)
    assert pmos["pd"] == pytest.approx(52e-6)
    assert pmos["as"] == pytest.approx(16e-12)
    assert pmos["ps"] == pytest.approx(64e-6)
    assert pmos["pre_layout"] == "0"
    # the lone NMOS and the capacitor are kept as they were
    assert found["X3"]["ng"] == 1 and found["X3"]["w"] == pytest.approx(2e-6)
    assert "Cw0 A B 1.5e-15" in text


def test_unlike_devices_stay_apart():
    found, text, before, after = devices("unlike.spice")
    assert (before, after) == (5, 5)
    assert all(device["ng"] == 1 for device in found.values())


def test_shorted_dummies_keep_their_diffusion_once():
    found, text, before, after = devices("shorted.spice")
    dummy = found["X0"]
    assert dummy["ng"] == 2
    assert dummy["ad"] + dummy["as"] == pytest.approx(10e-12)
    assert dummy["pd"] + dummy["ps"] == pytest.approx(40e-6)


def test_script_writes_each_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path),
                           str(CASES / "three_fingers.spice")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    written = (tmp_path / "three_fingers.spice").read_text()
    assert written.startswith("* fingers merged by layout/merge_fingers.py: 4 transistors as 2")
    assert "ng=3" in written


# GARBLED OR MISSING INPUT
@pytest.mark.parametrize("name", ["no_areas.spice", "bad_unit.spice", "multiplier.spice",
                                  "continued.spice", "no_ends.spice", "garbled.spice"])
def test_unreadable_netlists_fail(name):
    with pytest.raises(NetlistError):
        merge((CASES / name).read_text(), name)


def test_script_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(tmp_path),
                           str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "absent.spice" in done.stderr
