"""Stability readout tests."""

import numpy as np
import pytest
import skrf

from hasp_lna import ReadoutError
from hasp_lna.stability import RF_LOW, WIDE_HIGH, least_mu, mu, mu_min
from hasp_lna.touchstone import read_s2p


def network_of(s11, s21, s12, s22):
    frequency = skrf.Frequency.from_f([2.4e9], unit="hz")
    return skrf.Network(frequency=frequency, s=np.array([[[s11, s12], [s21, s22]]]), z0=50)


def test_matched_attenuator_from_ngspice(ngspice, cases, run_module, figures):
    """A matched pad of loss 2 has mu = 1 / |S12 S21| = 2 over 10 MHz to 20 GHz."""
    folder = ngspice(cases / "sparams_attenuator.sp")
    result = run_module("hasp_lna.sparams", signoff_dir=folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mu_min"] == pytest.approx(2, abs=1e-4)


def test_unilateral_amplifier_from_ngspice(ngspice, cases, run_module, figures):
    """With S12 = 0, mu = 1 / |S22| = 3, where swapped ports would give 1 / |S11| = 5."""
    folder = ngspice(cases / "sparams_unilateral.sp")
    result = run_module("hasp_lna.sparams", signoff_dir=folder)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["mu_min"] == pytest.approx(3, abs=1e-4)


def test_real_two_port_in_closed_form():
    """S11 0.3, S21 2, S12 0.1, S22 0.4: delta -0.08, mu = 0.91 / (0.424 + 0.2) = 35/24."""
    assert mu(network_of(0.3, 2, 0.1, 0.4))[0] == pytest.approx(35 / 24, rel=1e-12)

    # Check that the swapped ports and a sign slip in delta would both be seen
    assert mu(network_of(0.4, 0.1, 2, 0.3))[0] == pytest.approx(0.84 / 0.532, rel=1e-12)
    assert abs(35 / 24 - 0.91 / 0.504) > 0.3


def test_complex_two_port_against_stability_circle():
    """mu is the least |Gamma_L| that makes |Gamma_in| = 1, found here by sweeping Gamma_in."""
    s11, s21 = 0.3 * np.exp(1j * np.pi / 3), 2 * np.exp(2.6j)
    s12, s22 = 0.1 * np.exp(0.35j), 0.4 * np.exp(-0.8j)
    delta = s11 * s22 - s12 * s21
    gamma_in = np.exp(1j * np.linspace(0, 2 * np.pi, 400001))
    gamma_load = (gamma_in - s11) / (s22 * gamma_in - delta)
    expected = np.abs(gamma_load).min()
    print(f"mu from the stability circle {expected:.6f}")
    assert mu(network_of(s11, s21, s12, s22))[0] == pytest.approx(expected, rel=1e-6)
    assert mu(network_of(s22, s12, s21, s11))[0] != pytest.approx(expected, rel=1e-3)
    assert mu(network_of(np.conj(s11), s21, s12, s22))[0] != pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_least_mu_in_either_order(tmp_path, write_s2p, wide_grid, two_port, worst):
    """The least mu is found at 10 MHz and at the last point below 20 GHz."""
    s = two_port(wide_grid, s21=3, s22=0.5)
    index = 0 if worst == "first" else -1
    s[index, 1, 1] = 0.8j
    network = read_s2p(write_s2p(tmp_path / "wide.s2p", wide_grid, s))
    print(f"least mu at {wide_grid[index] / 1e9:.4f} GHz")
    assert mu_min(network) == pytest.approx(1 / 0.8, rel=1e-6)


def test_band_file_given_for_mu_fails(ngspice, cases, run_module):
    """The 2.4 to 2.484 GHz sweep cannot judge mu from 10 MHz to 20 GHz."""
    folder = ngspice(cases / "sparams_attenuator.sp")
    band = folder / "band.s2p"
    result = run_module("hasp_lna.sparams", band, band)
    assert result.returncode != 0 and "starts above the range" in result.stderr
    with pytest.raises(ReadoutError, match="starts above the range"):
        mu_min(read_s2p(band))


@pytest.mark.parametrize("grid, message", [
    (10e6 * 10 ** (np.arange(151) / 50), "ends below the range"),
    (12e6 * 10 ** (np.arange(166) / 50), "starts above the range"),
    (np.concatenate([10e6 * 10 ** (np.arange(51) / 50), 1e9 * 10 ** (np.arange(66) / 50)]),
     "gap from 0.1 to 1 GHz"),
    (10e6 * 10 ** np.arange(4), "wider than the grid allows"),
])
def test_wide_grid_that_does_not_cover_fails(tmp_path, write_s2p, two_port, grid, message):
    """A wide grid short at either end, with a decade gap or with a point a decade is refused."""
    network = read_s2p(write_s2p(tmp_path / "wide.s2p", grid, two_port(grid, s21=3, s22=0.5)))
    with pytest.raises(ReadoutError, match=message):
        mu_min(network)


@pytest.mark.parametrize("order", ["deeper first", "deeper last"])
def test_rf_margin_apart_from_the_low_frequency_floor(tmp_path, write_s2p, wide_grid, two_port, order):
    """A unilateral two-port with |S22| 0.95 at 10 MHz and dips of 0.9 and 0.8 above 1 GHz.

    mu = 1/|S22|, so the whole range reads 1/0.95 at 10 MHz and the range above 1 GHz reads
    1/0.9 at the deeper dip, wherever it lies of the two.
    """
    s = two_port(wide_grid, s21=3, s22=0.5)
    s[0, 1, 1] = 0.95
    first, second = int(np.argmin(np.abs(wide_grid - 3e9))), int(np.argmin(np.abs(wide_grid - 13e9)))
    deeper, shallower = (first, second) if order == "deeper first" else (second, first)
    s[deeper, 1, 1] = 0.9j
    s[shallower, 1, 1] = -0.8
    network = read_s2p(write_s2p(tmp_path / "wide.s2p", wide_grid, s))

    whole, whole_hz = least_mu(network)
    assert whole == pytest.approx(1 / 0.95, rel=1e-6) and whole_hz == pytest.approx(10e6, rel=1e-6)
    rf, rf_hz = least_mu(network, RF_LOW, WIDE_HIGH)
    print(f"least mu {whole:.4f} at {whole_hz / 1e9:.3f} GHz, above 1 GHz {rf:.4f} at {rf_hz / 1e9:.3f} GHz")
    assert rf == pytest.approx(1 / 0.9, rel=1e-6)
    assert rf_hz == pytest.approx(wide_grid[deeper], rel=1e-6)


def test_sp_readout_prints_the_rf_margin(ngspice, cases, run_module, figures):
    """The unilateral deck has mu = 3 everywhere, so both least values read 3."""
    folder = ngspice(cases / "sparams_unilateral.sp")
    result = run_module("hasp_lna.sparams", signoff_dir=folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["mu_min"] == pytest.approx(3, abs=1e-4)
    assert printed["mu_rf_min"] == pytest.approx(3, abs=1e-4)
    assert 1 <= printed["mu_rf_ghz"] <= 20
