from pathlib import Path

import pytest

from measure.gmid import GmIdTable, RangeError, TableError

CASES = Path(__file__).parent / "cases"
K, VT = 2e-6, 0.5  # square-law case, ID/W = K/L (Vgs - VT)^2
LAMBDA_UM = 0.05  # gds = ID * LAMBDA_UM / L


@pytest.fixture
def square():
    return GmIdTable(CASES / "gmid_square.csv", "sg13_hv_nmos")


@pytest.fixture
def linear():
    return GmIdTable(CASES / "gmid_linear.csv", "sg13_hv_pmos")


# SQUARE LAW
@pytest.mark.parametrize("l_um", [1.0, 2.0])
@pytest.mark.parametrize("gm_id", [7.0, 12.3, 3.1])
def test_density_at_gmid_square_law(square, l_um, gm_id):
    overdrive = 2 / gm_id
    point = square.at_gmid(l_um, gm_id)
    assert point.id_per_um == pytest.approx(K / l_um * overdrive**2, rel=0.01)
    assert point.vgs == pytest.approx(VT + overdrive, rel=0.01)
    assert point.gm_gds == pytest.approx(gm_id * l_um / LAMBDA_UM, rel=0.01)


@pytest.mark.parametrize("l_um", [1.0, 2.0])
@pytest.mark.parametrize("overdrive", [0.333, 0.71])
def test_gmid_at_density_square_law(square, l_um, overdrive):
    density = K / l_um * overdrive**2
    assert square.gmid_at_density(l_um, density) == pytest.approx(2 / overdrive, rel=0.01)


def test_vgs_lookup_square_law(square):
    point = square.at_vgs(2.0, 0.913)
    assert point.id_per_um == pytest.approx(K / 2.0 * 0.413**2, rel=0.01)
    assert point.gm_id == pytest.approx(2 / 0.413, rel=0.01)


def test_lengths_kept_apart(square):
    assert square.at_gmid(1.0, 8.0).id_per_um == pytest.approx(
        2 * square.at_gmid(2.0, 8.0).id_per_um, rel=0.01)


# INTERPOLATION BETWEEN POINTS
def test_midpoint_between_rows(linear):
    point = linear.at_gmid(1.0, 12.5)
    assert point.vgs == pytest.approx(0.65)
    assert point.id_per_um == pytest.approx(10**-6.5, rel=1e-6)
    assert point.gm_gds == pytest.approx(250.0)
    assert point.cgs_per_um == pytest.approx(2.5e-15)
    assert point.cgg_per_um == pytest.approx(3.5e-15)


def test_falling_branch_only(linear):
    # 19 is also met on the rising side below the peak at 0.5 V, which must be ignored.
    point = linear.at_gmid(1.0, 19.0)
    assert point.vgs == pytest.approx(0.52)
    assert point.id_per_um == pytest.approx(10**-7.8, rel=1e-6)


def test_inverse_between_rows(linear):
    assert linear.gmid_at_density(1.0, 10**-6.5) == pytest.approx(12.5)
    assert linear.gmid_at_density(1.0, 10**-7.5) == pytest.approx(17.5)


def test_table_edges_are_inside(linear):
    assert linear.at_gmid(1.0, 20.0).id_per_um == pytest.approx(1e-8)
    assert linear.at_gmid(1.0, 5.0).id_per_um == pytest.approx(1e-5)


# OUT OF RANGE
@pytest.mark.parametrize("gm_id", [20.5, 4.9, 0.0, -8.0])
def test_gmid_out_of_range(linear, gm_id):
    with pytest.raises(RangeError):
        linear.at_gmid(1.0, gm_id)


@pytest.mark.parametrize("density", [0.9e-9, 1.1e-5, 0.0, -1e-7])
def test_density_out_of_range(linear, density):
    with pytest.raises(RangeError):
        linear.gmid_at_density(1.0, density)


@pytest.mark.parametrize("vgs", [0.39, 0.81])
def test_vgs_out_of_range(linear, vgs):
    with pytest.raises(RangeError):
        linear.at_vgs(1.0, vgs)


def test_length_not_in_table(square):
    with pytest.raises(RangeError):
        square.at_gmid(1.5, 8.0)


# BAD INPUT
@pytest.mark.parametrize("name", ["gmid_garbled.csv", "gmid_empty_cell.csv",
                                  "gmid_missing_column.csv", "gmid_short.csv"])
def test_bad_table_raises(name):
    with pytest.raises(TableError):
        GmIdTable(CASES / name, "sg13_hv_pmos")


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError):
        GmIdTable(CASES / "gmid_absent.csv", "sg13_hv_pmos")


def test_unknown_device_raises():
    with pytest.raises(TableError):
        GmIdTable(CASES / "gmid_square.csv", "nokit_nmos")


def test_other_device_of_file_raises():
    with pytest.raises(TableError):
        GmIdTable(CASES / "gmid_square.csv", "sg13_hv_pmos")
