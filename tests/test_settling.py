"""Tests of the detector settling readout."""

import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from hasp_lna import ReadoutError
from hasp_lna.curve import load_config

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import settling  # noqa: E402


def run_folder(tmp_path, log, cells="datasheet_cells.spice"):
    """A run folder as signoff leaves it, from a case log and a case cells file."""
    folder = tmp_path / "typ"
    folder.mkdir()
    shutil.copy(CASES / log, folder / "run.log")
    shutil.copy(CASES / cells, folder / "cells.spice")
    return folder


def test_configuration_holds_the_four_corners_and_the_project_cells():
    print("settling: configuration written from the project's")
    project = load_config(ROOT)
    text, corners = settling.settling_config(project)
    config = tomllib.loads(text)
    assert [corner["name"] for corner in corners] == settling.CORNERS
    assert [corner["name"] for corner in config["corner"]] == settling.CORNERS
    assert config["cell"] == project["cell"]
    assert config["library"] == project["library"]
    assert [bench["deck"] for bench in config["bench"]] == [settling.DECK]


def test_configuration_without_a_corner_fails():
    print("settling: a configuration that lacks slow_cold")
    project = load_config(ROOT)
    project["corner"] = [corner for corner in project["corner"] if corner["name"] != "slow_cold"]
    with pytest.raises(ReadoutError, match="lacks the corners slow_cold"):
        settling.settling_config(project)


def test_known_run_gives_its_moves(tmp_path):
    print("settling: readings of a known run and their moves from 50 ns")
    figures = settling.read_run(run_folder(tmp_path, "settling_run.log"))
    assert figures["det_diff_50ns_mv"] == 5
    assert settling.moves(figures) == pytest.approx([0, 0.2, 0.1, -0.2, 0, -0.5], abs=1e-9)


@pytest.mark.parametrize("log, message", [
    ("settling_run_missing_1us.log", "no reading of det_diff_1us_mv"),
    ("settling_run_stopped.log", "no reading of det_off_mv, det_diff_50ns_mv"),
    ("settling_run_garbled.log", "unreadable figure"),
])
def test_incomplete_run_fails(tmp_path, log, message):
    print(f"settling: {log} must fail")
    with pytest.raises(ReadoutError, match=message):
        settling.read_run(run_folder(tmp_path, log))


def test_schematic_detector_fails(tmp_path):
    print("settling: a run of the detector's schematic")
    with pytest.raises(ReadoutError, match="not simulated from its extracted layout"):
        settling.read_run(run_folder(tmp_path, "settling_run.log", "settling_cells_schematic.spice"))


def test_missing_run_folder_fails(tmp_path):
    print("settling: a corner that left no run folder")
    with pytest.raises(ReadoutError, match="no run folder"):
        settling.read_run(tmp_path / "slow_cold")


def test_reading_at_50ns_must_be_positive(tmp_path):
    print("settling: no move can be referred to a reading of zero")
    figures = settling.read_run(run_folder(tmp_path, "settling_run.log"))
    figures["det_diff_50ns_mv"] = 0.0
    with pytest.raises(ReadoutError, match="no move can be referred"):
        settling.moves(figures)
