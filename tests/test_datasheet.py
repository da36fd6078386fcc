"""Datasheet generator tests."""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

from hasp_lna import ReadoutError
from hasp_lna.curve import load_config

PROJECT_ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(PROJECT_ROOT / "tools"))
import datasheet  # noqa: E402


def test_model_table_known(cases):
    """The sample reads nine points, its generator and its detector column."""
    table = datasheet.read_model_table(cases / "model_table_known.csv")
    assert table.generator == "hand-written sample for the datasheet tests, not a model run"
    assert table.has_detector
    assert len(table.columns["vdd"]) == 9
    assert table.columns["iip3_dbm"][3] == pytest.approx(-5.2)


def test_model_table_without_detector(cases):
    table = datasheet.read_model_table(cases / "model_table_no_detector.csv")
    assert not table.has_detector


def test_model_table_missing_file_is_named(tmp_path):
    """A missing table fails with its own path in the message."""
    path = tmp_path / "model.csv"
    with pytest.raises(ReadoutError, match=f"{path}: model table is missing"):
        datasheet.read_model_table(path)


@pytest.mark.parametrize("name, message", [
    ("model_table_missing_point.csv", "no row at 1.32 V 125 C"),
    ("model_table_duplicate.csv", "1.2 V, 27 C appears twice"),
    ("model_table_garbled_number.csv", r":6 \(iip3_dbm\): '-5..2' is not a number"),
    ("model_table_missing_column.csv", "header lacks iip3_dbm"),
    ("model_table_no_generator.csv", "first line must be a comment naming the generator"),
    ("model_table_truncated.csv", "cut short"),
    ("model_table_short_row.csv", ":5: 6 columns, the header has 7"),
])
def test_model_table_refused(cases, name, message):
    print(f"reading {name}")
    with pytest.raises(ReadoutError, match=message):
        datasheet.read_model_table(cases / name)


def test_model_plots_fit_the_size_limit(cases, tmp_path):
    """Both model plots of the sample are written as PNG files under 80 kB."""
    table = datasheet.read_model_table(cases / "model_table_known.csv")
    for plot, name in ((datasheet.plot_model, "model.png"), (datasheet.plot_model_detector, "detector.png")):
        path = plot(table, tmp_path / name)
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 0 < path.stat().st_size < datasheet.PNG_LIMIT


def test_extracted_cells(cases):
    assert datasheet.extracted_cells(cases / "datasheet_cells.spice") == ["lna_core", "rf_detector"]


def test_merged_grid_puts_the_band_in_place_of_wide_points():
    """Wide points inside the band sweep are dropped, and the result rises."""
    wide_f = np.array([1e9, 2.0e9, 2.41e9, 3e9])
    band_f = np.array([2.4e9, 2.42e9, 2.44e9])
    wide = skrf.Network(frequency=skrf.Frequency.from_f(wide_f, unit="hz"), s=np.zeros((4, 2, 2)), z0=50)
    band = skrf.Network(frequency=skrf.Frequency.from_f(band_f, unit="hz"), s=np.ones((3, 2, 2)), z0=50)
    frequency, s = datasheet.merged_grid(wide, band)
    assert list(frequency) == [1e9, 2.0e9, 2.4e9, 2.42e9, 2.44e9, 3e9]
    assert list(s[:, 1, 0]) == [0, 0, 1, 1, 1, 0]


def test_noise_config_holds_the_project_cells_and_corners():
    """The noise sweep's configuration carries the project's cells, the four corners and the nf limit."""
    config = load_config(PROJECT_ROOT)
    derived = tomllib.loads(datasheet.noise_config(config))
    assert [corner["name"] for corner in derived["corner"]] == list(datasheet.CORNERS)
    assert derived["cell"] == config["cell"]
    assert derived["library"] == config["library"]
    assert [bench["deck"] for bench in derived["bench"]] == [datasheet.NOISE_DECK]
    assert derived["spec"][0]["figure"] == f"{datasheet.NOISE_BENCH}.nf_db"
    assert derived["spec"][0]["max"] == 4.5


def test_sparams_plot_draws_s12_from_the_same_files(tmp_path, monkeypatch, write_s2p, band_grid, wide_grid,
                                                   two_port):
    """Each corner's S12 comes from the wrs2p files of its sp run, beside S21, S11 and S22."""
    print("datasheet: S-parameter plot of four constant two-ports")
    networks, runs = {}, {}
    for index, corner in enumerate(datasheet.CORNERS):
        s12 = 10 ** (-(30 + index) / 20)
        folder = tmp_path / corner
        folder.mkdir()
        write_s2p(folder / "wide.s2p", wide_grid, two_port(wide_grid, s11=0.2, s21=5, s12=s12, s22=0.3))
        write_s2p(folder / "band.s2p", band_grid, two_port(band_grid, s11=0.2, s21=5, s12=s12, s22=0.3))
        runs[corner] = datasheet.Run("sp", corner, folder, tmp_path, "signoff sim sp", ["lna_core"])
    networks = datasheet.read_sparams(runs)

    # Keep the figure that the plot would save
    kept = {}
    monkeypatch.setattr(datasheet, "save", lambda figure, name, title, source: kept.update(
        figure=figure, name=name, title=title))
    datasheet.plot_sparams(runs, networks)
    axes = {axis.get_ylabel(): axis for axis in kept["figure"].axes}
    assert kept["name"] == "plot_sparams.png"
    assert "S12" in kept["title"]

    reverse = axes["S12 (dB)"].get_lines()
    assert len(reverse) == len(datasheet.CORNERS)
    for index, line in enumerate(reverse):
        print(f"datasheet: {datasheet.CORNERS[index]} S12 at {line.get_ydata()[0]:.3f} dB")
        assert np.allclose(line.get_ydata(), -(30 + index), atol=1e-4)
    assert len(axes["S21 (dB)"].get_lines()) == len(datasheet.CORNERS) + 1
    datasheet.plt.close(kept["figure"])


def test_printed_figures_reads_a_line_that_signoff_shortened():
    lines = ["model typ: model_s21_db=15.685, s21_error_db=-0.1093 and 2 more",
             "model slow_hot: model_s21_db=14.44"]
    assert datasheet.printed_figures(lines, "model", "typ")
    assert datasheet.printed_figures(lines, "model", "slow_hot")
    assert not datasheet.printed_figures(lines, "model", "fast_cold")
    assert not datasheet.printed_figures(["model typ: run stopped"], "model", "typ")


def test_table_rows_give_no_worst_for_a_bench_at_typ_alone(tmp_path, monkeypatch):
    print("datasheet: a bench run at typ alone and one run at four corners")
    figures = {("power", "typ"): "supply_mw = 7.07",
               ("sp", "typ"): "s21_db = 15.74", ("sp", "slow_hot"): "s21_db = 14.51",
               ("sp", "fast_cold"): "s21_db = 16.45", ("sp", "slow_cold"): "s21_db = 13.75"}
    for (bench, folder), line in figures.items():
        run = tmp_path / "spec" / bench / folder
        run.mkdir(parents=True)
        (run / "run.log").write_text(line + "\n")
    monkeypatch.setattr(datasheet, "TABLE_FIGURES", [
        ("power", "supply_mw", "supply power (mW)", "at most 12 at typ", "greatest"),
        ("sp", "s21_db", "S21 (dB)", "at least 9", "least")])
    power, gain = datasheet.table_rows(tmp_path)
    print(f"datasheet: {power}")
    print(f"datasheet: {gain}")
    assert power[2:5] == ("7.07", "typ alone", "no other corner")
    assert gain[2:5] == ("15.74", "13.75", "slow_cold")
