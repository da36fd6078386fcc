"""Noise figure readout tests."""

import math

import pytest

from hasp_lna import ReadoutError
from hasp_lna.noise import BOLTZMANN, noise_figure_db, nf_db


def test_noise_figure_of_known_densities():
    """The source's own 4 k 290 K 50 ohm reads 0 dB, twice that 3.0103 dB."""
    source = 4 * BOLTZMANN * 290 * 50
    assert noise_figure_db(math.sqrt(source)) == pytest.approx(0, abs=1e-12)
    assert noise_figure_db(math.sqrt(2 * source)) == pytest.approx(10 * math.log10(2), abs=1e-12)


def test_thru_reads_0_db(ngspice, cases, run_module, figures):
    """A 290 K source through to a noiseless load reads 0 dB at -40, 27 and 125 C."""
    folder = ngspice(cases / "noise_thru.sp")
    result = run_module("hasp_lna.noise", signoff_dir=folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_db"] == pytest.approx(0, abs=1e-3)
    for name in ("noise_spectrum_cold.txt", "noise_spectrum_hot.txt"):
        result = run_module("hasp_lna.noise", folder / name)
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["nf_db"] == pytest.approx(0, abs=1e-3), name


def test_attenuator_reads_its_loss(ngspice, cases, run_module, figures):
    """A matched pad of loss 2 at 290 K reads 3.0103 dB, and at 125 C 1 + 398.15 K / 290 K."""
    folder = ngspice(cases / "noise_attenuator.sp")
    result = run_module("hasp_lna.noise", folder / "noise_spectrum.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)

    result = run_module("hasp_lna.noise", folder / "noise_spectrum_hot.txt")
    assert result.returncode == 0, result.stderr
    expected = 10 * math.log10(1 + 398.15 / 290)
    assert figures(result.stdout)["nf_db"] == pytest.approx(expected, abs=1e-3)


def test_longer_numbers_are_read(tmp_path):
    """signoff's numdgt=10 makes wrdata print 11 digits, which reads the same."""
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(" 2.4000000000e+09  8.9486110000e-10 \n")
    assert nf_db(path) == pytest.approx(0, abs=1e-6)


@pytest.fixture
def spectrum(ngspice, cases):
    return ngspice(cases / "noise_thru.sp") / "noise_spectrum.txt"


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    ("\n", "file is empty"),
    (" 2.40000000e+09  9.35591343e-1O \n", "expected 'frequency inoise_spectrum'"),
    ("frequency inoise_spectrum\n 2.40000000e+09  9.35591343e-10 \n", "expected 'frequency"),
    (" 2.40000000e+09  9.35591343e-10  0.00000000e+00 \n", "expected 'frequency"),
    (" 2.40000000e+09  9.35591343e-10  2.40000000e+09  4.67795672e-10 \n", "expected 'frequency"),
    (" 2.40000000e+09  nan \n", "expected 'frequency"),
    (" 2.40000000e+09  0.00000000e+00 \n", "must be positive"),
    (" 2.40000000e+09  9.355913", "cut short"),
    (" 2.30000000e+09  9.35591343e-10 \n", "no point at 2.4000 GHz"),
])
def test_garbled_noise_file_fails(tmp_path, run_module, text, message):
    """An empty, garbled, cut or foreign noise file stops the readout with a message."""
    path = tmp_path / "noise_spectrum.txt"
    path.write_text(text)
    result = run_module("hasp_lna.noise", path)
    assert result.returncode != 0
    assert message in result.stderr
    with pytest.raises(ReadoutError):
        nf_db(path)


def test_missing_noise_file_fails(tmp_path, run_module):
    """A run folder without noise_spectrum.txt stops the readout."""
    result = run_module("hasp_lna.noise", signoff_dir=tmp_path)
    assert result.returncode != 0 and "file is missing" in result.stderr


def test_real_file_with_a_cut_last_line_fails(spectrum, run_module):
    """The thru's own file, cut inside its number, is refused."""
    spectrum.write_text(spectrum.read_text().rstrip("\n")[:-6])
    result = run_module("hasp_lna.noise", spectrum)
    assert result.returncode != 0 and "cut short" in result.stderr
