import pytest

from model import plot_records
from model.plot_records import CORNERS, RecordError, read_rows, read_rows_named
from model.records import supply_tag, write_csv

MARGIN_COLUMNS = ("load_a", "model_pm_deg_outer", "model_pm_deg_all", "model_crossover_hz")
PSRR_COLUMNS = ("load_a", "frequency_hz", "model_psrr_db")


# HELPERS
def write_text(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def margin_rows(index):
    """Outer and every-loop margins that take turns at being the worse one."""
    offset = 2.0 * index
    return [(0.0, 40 + offset, 55 + offset, 3e4),
            (1e-6, 58 + offset, 47 + offset, 4e4),
            (50e-6, 61 + offset, 61.5 + offset, 1e5),
            (5e-3, 70 + offset, 52 + offset, 2e6)]


def write_runs(folder):
    """The three records CSVs of every corner, as model/records.py writes them."""
    for index, corner in enumerate(CORNERS):
        place = folder / corner
        place.mkdir(parents=True)
        write_csv(place / "records_margin.csv", MARGIN_COLUMNS, margin_rows(index))
        psrr = [(load, f, 60 - index - (10 if load == 5e-3 else 0))
                for load in (50e-6, 5e-3) for f in (1e2, 1e4, 1e6)]
        write_csv(place / "records_psrr.csv", PSRR_COLUMNS, psrr)
        figures = [("model_vout_v_2v7_50u", 1.2 + 0.001 * index),
                   ("model_pm_deg_0_to_5m", 40 + 2.0 * index),
                   ("model_line_mv_50u", 0.125 * (index + 1))]
        if corner == "ff_hot":
            figures.pop()
        write_csv(place / "records_figures.csv", ("name", "value"), figures)
    return folder


def drawn_lines(monkeypatch, draw, folder, out):
    """Run one plot and return its curves by label."""
    axes = []

    def subplots(*args, **kwargs):
        figure, axis = real_subplots(*args, **kwargs)
        axes.append(axis)
        return figure, axis

    real_subplots = plot_records.plt.subplots
    monkeypatch.setattr(plot_records.plt, "subplots", subplots)
    draw(folder, out)
    return {line.get_label(): line for line in axes[0].get_lines()}


# SUPPLY TAGS
@pytest.mark.parametrize("supply, tag", [(2.7, "2v7"), (3.0, "3v0"), (3.3, "3v3"), (3.6, "3v6")])
def test_supply_tag(supply, tag):
    assert supply_tag(supply) == tag


# READING ROWS
def test_read_rows_in_the_order_asked(tmp_path):
    path = tmp_path / "records_margin.csv"
    write_csv(path, MARGIN_COLUMNS, margin_rows(0))
    rows = read_rows(path, ("model_pm_deg_all", "load_a"))
    assert rows == [(55.0, 0.0), (47.0, 1e-6), (61.5, 50e-6), (52.0, 5e-3)]


@pytest.mark.parametrize("lines, message", [
    (None, "file missing"),
    (["load_a,model_pm_deg_outer", "0,40", "5e-3,70"], "no column model_pm_deg_all"),
    (["load_a,model_pm_deg_outer,model_pm_deg_all", "0,40,55", "5e-3,7O,52"], "garbled value"),
    (["load_a,model_pm_deg_outer,model_pm_deg_all", "0,40,55", "5e-3,,52"], "garbled value"),
    (["load_a,model_pm_deg_outer,model_pm_deg_all", "0,40,55", "5e-3,70"], "garbled value"),
    (["load_a,model_pm_deg_outer,model_pm_deg_all", "0,40,55"], "fewer than 2 rows"),
    ([], "no column"),
], ids=["missing", "no-column", "garbled", "empty-cell", "short-row", "one-row", "empty"])
def test_read_rows_bad_file(tmp_path, lines, message):
    path = tmp_path / "records_margin.csv"
    if lines is not None:
        write_text(path, lines)
    with pytest.raises(RecordError, match=message):
        read_rows(path, ("load_a", "model_pm_deg_outer", "model_pm_deg_all"))


def test_read_rows_named(tmp_path):
    path = write_text(tmp_path / "records_figures.csv",
                      ["name,value", "model_vout_min_v,1.1985", "model_pm_deg_0_to_5m,-3.5"])
    assert read_rows_named(path) == {"model_vout_min_v": 1.1985, "model_pm_deg_0_to_5m": -3.5}


@pytest.mark.parametrize("lines, message", [
    (None, "file missing"),
    (["figure,value", "model_vout_min_v,1.1985"], "expected the columns name and value"),
    (["name,value,unit", "model_vout_min_v,1.1985,V"], "expected the columns name and value"),
    (["name,value", "model_vout_min_v,1.19x"], "garbled value"),
    (["name,value", "model_vout_min_v"], "garbled value"),
    (["name,value"], "no figures"),
], ids=["missing", "wrong-column", "extra-column", "garbled", "short-row", "header-only"])
def test_read_rows_named_bad_file(tmp_path, lines, message):
    path = tmp_path / "records_figures.csv"
    if lines is not None:
        write_text(path, lines)
    with pytest.raises(RecordError, match=message):
        read_rows_named(path)


# PLOTS AND SUMMARY
def test_margin_draws_the_worse_loop(tmp_path, monkeypatch):
    folder = write_runs(tmp_path / "runs")
    curves = drawn_lines(monkeypatch, plot_records.margin, folder, tmp_path)
    assert (tmp_path / "model_margin.png").is_file()
    for index, corner in enumerate(CORNERS):
        offset = 2.0 * index
        x, y = curves[corner].get_data()
        assert list(x) == pytest.approx([1e-7, 1e-6, 50e-6, 5e-3], rel=1e-12)
        assert list(y) == pytest.approx([40 + offset, 47 + offset, 61 + offset, 52 + offset],
                                        abs=1e-12)


def test_psrr_draws_5_ma_only(tmp_path, monkeypatch):
    folder = write_runs(tmp_path / "runs")
    curves = drawn_lines(monkeypatch, plot_records.psrr, folder, tmp_path)
    assert (tmp_path / "model_psrr.png").is_file()
    for index, corner in enumerate(CORNERS):
        x, y = curves[corner].get_data()
        assert list(x) == pytest.approx([1e2, 1e4, 1e6], rel=1e-12)
        assert list(y) == pytest.approx([50 - index] * 3, abs=1e-12)


def test_summary_lines(tmp_path, capsys):
    plot_records.summary(write_runs(tmp_path / "runs"))
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["figure tt ss_hot ss_cold ff_cold ff_hot",
                     "model_pm_deg_0_to_5m 40 42 44 46 48",
                     "model_line_mv_50u 0.125 0.25 0.375 0.5 nan"]


def test_summary_missing_corner(tmp_path):
    folder = write_runs(tmp_path / "runs")
    (folder / "ss_cold" / "records_figures.csv").unlink()
    with pytest.raises(RecordError, match="ss_cold.*file missing"):
        plot_records.summary(folder)


def test_main_fails_without_runs(tmp_path, capsys):
    assert plot_records.main(["plot_records", str(tmp_path / "absent")]) == 1
    assert "file missing" in capsys.readouterr().err

