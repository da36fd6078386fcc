"""Gain step readout tests."""

import math
import shutil

import pytest

ATTENUATOR_S21_DB = -10 * math.log10(2)
UNILATERAL_S21_DB = 20 * math.log10(2)


def step_folder(tmp_path, low, high):
    """A run folder with the low-gain files of one case and the band file of another as high.s2p."""
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(low / "band.s2p", folder / "band.s2p")
    shutil.copy(low / "wide.s2p", folder / "wide.s2p")
    shutil.copy(high / "band.s2p", folder / "high.s2p")
    return folder


@pytest.mark.parametrize("order", ["unilateral high", "attenuator high"])
def test_step_in_both_orders(ngspice, cases, run_module, figures, tmp_path, order):
    """S21 of 6.02 dB against -3.01 dB gives a step of 9.03 dB, and its negative the other way round."""
    attenuator = ngspice(cases / "sparams_attenuator.sp")
    unilateral = ngspice(cases / "sparams_unilateral.sp")
    low, high = (attenuator, unilateral) if order == "unilateral high" else (unilateral, attenuator)
    result = run_module("hasp_lna.gain_step", signoff_dir=step_folder(tmp_path, low, high))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    step = UNILATERAL_S21_DB - ATTENUATOR_S21_DB
    expected = step if order == "unilateral high" else -step
    assert printed["step_db"] == pytest.approx(expected, abs=2e-4)
    low_s21 = ATTENUATOR_S21_DB if order == "unilateral high" else UNILATERAL_S21_DB
    assert printed["s21_db"] == pytest.approx(low_s21, abs=2e-4)
    assert printed["s21_high_db"] == pytest.approx(low_s21 + expected, abs=2e-4)


def test_missing_high_file_fails(ngspice, cases, run_module, tmp_path):
    """A run folder without the normal-mode band file must fail."""
    folder = ngspice(cases / "sparams_attenuator.sp")
    (folder / "high.s2p").unlink(missing_ok=True)
    result = run_module("hasp_lna.gain_step", signoff_dir=folder)
    assert result.returncode == 1
    assert "high.s2p" in result.stderr


def test_high_file_off_the_band_grid_fails(ngspice, cases, run_module, tmp_path):
    """A decade sweep given as the normal-mode band file must fail."""
    attenuator = ngspice(cases / "sparams_attenuator.sp")
    folder = step_folder(tmp_path, attenuator, attenuator)
    shutil.copy(attenuator / "wide.s2p", folder / "high.s2p")
    result = run_module("hasp_lna.gain_step", signoff_dir=folder)
    assert result.returncode == 1
    assert "error" in result.stderr
