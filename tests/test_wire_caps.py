import subprocess
import sys
from pathlib import Path

import pytest

from measure.wire_caps import table, value, wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "wire_caps"


def rows():
    return {row[0]: row[1:] for row in table(CASES / "ldo.spice", CASES / "macro.spice", CASES / "leaves")}


# KNOWN ANSWERS
def test_values():
    assert value("30f") == pytest.approx(30e-15)
    assert value("0.02p") == pytest.approx(20e-15)
    assert value("1e-14") == pytest.approx(10e-15)


def test_net_between_blocks():
    # A sees 70 fF on the macro, of which the leaves hold 10 + 20 fF
    estimate, macro, inside, between = rows()["A"]
    assert estimate == pytest.approx(30)
    assert macro == pytest.approx(70)
    assert inside == pytest.approx(30)
    assert between == pytest.approx(40)


def test_unestimated_nets_and_tied_ports():
    table_rows = rows()
    assert table_rows["GATE"] == pytest.approx((0, 15, 5, 10))
    # PASSOUT of the core is VOUT of the macro, so two's OUT counts inside the leaves
    assert table_rows["VOUT"] == pytest.approx((0, 150, 100, 50))


def test_script_fails_on_a_macro_of_other_nets():
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wire_caps.py"), str(CASES / "macro.spice"),
                             str(CASES / "leaves")], capture_output=True, text=True, cwd=ROOT)
    # The script reads the regulator's own top level, whose nets the case macro lacks
    assert result.returncode != 0


# BROKEN INPUTS
def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        wiring(CASES / "macro_garbled.spice")


def test_net_missing_from_macro_fails(tmp_path):
    macro = tmp_path / "macro.spice"
    macro.write_text(".subckt ldo VIN VSS VOUT\nCw0 VOUT VSS 1f\n.ends\n")
    with pytest.raises(ValueError, match="not in the extracted macro"):
        table(CASES / "ldo.spice", macro, CASES / "leaves")


def test_missing_file_fails():
    with pytest.raises(OSError):
        wiring(CASES / "absent.spice")
