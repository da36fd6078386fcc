"""ngspice .sp noise parameter tests."""

import math

import numpy as np
import pytest

BOLTZMANN = 1.380649e-23
Z0 = 50.0

# How ngspice 45 writes its noise parameters, as the cases below show
# NFmin and NF are in dB, held as complex vectors with a zero imaginary part. NF is the noise
# figure with a source of port 1's z0. SOpt is the optimum source reflection coefficient itself,
# not its conjugate, referred to port 1's z0, so Zopt = z0 (1 + SOpt) / (1 - SOpt). Rn is in ohm.
# Cy_i_j is <i_i conj(i_j)> of the short-circuit noise currents, one-sided (4 k T Re(Y) for a
# passive network) at the circuit temperature. The noise figures and Rn take the circuit
# temperature T as their reference, not 290 K, so a passive network reads its loss at any
# temperature. Referred to 290 K, F = 1 + (F_sp - 1) T / 290 K and Rn = Rn_sp T / 290 K, while
# SOpt does not change.

VECTORS = ["NFmin", "SOpt", "Rn", "NF", "Cy_1_1", "Cy_1_2", "Cy_2_1", "Cy_2_2",
           "Y_1_1", "Y_1_2", "Y_2_1", "Y_2_2"]
FREQUENCIES = np.array([1e9, 2e9, 3e9])
TEMPERATURES = {"parameters.txt": 300.15, "parameters_hot.txt": 398.15}


def read_vectors(path):
    """Complex vectors from wrdata, which writes frequency, real and imaginary part for each."""
    data = np.atleast_2d(np.loadtxt(path))
    assert data.shape == (len(FREQUENCIES), 3 * len(VECTORS)), f"{path} has shape {data.shape}"
    for index in range(len(VECTORS)):
        assert np.allclose(data[:, 3 * index], FREQUENCIES)
    return {name: data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2]
            for index, name in enumerate(VECTORS)}


def noise_parameters(y, correlation, temperature):
    """NFmin (dB), Gamma_opt and Rn from a Y matrix and its one-sided noise current correlation.

    The currents are moved to the input as a voltage and a current source (chain form), then
    F(Ys) = 1 + <|i + Ys v|^2> / (4 k T Gs) gives Bopt = Im(Cvi) / Cvv, |Yopt|^2 = Cii / Cvv,
    Rn = Cvv / (4 k T) and Fmin = 1 + 2 (Re(Cvi) + Cvv Gopt) / (4 k T).
    """
    transform = np.array([[0, -1 / y[1, 0]], [1, -y[0, 0] / y[1, 0]]])
    chain = transform @ correlation @ transform.conj().T
    cvv, cvi, cii = chain[0, 0].real, chain[0, 1], chain[1, 1].real
    four_kt = 4 * BOLTZMANN * temperature
    b_opt = cvi.imag / cvv
    y_opt = math.sqrt(cii / cvv - b_opt ** 2) + 1j * b_opt
    f_min = 1 + 2 * (cvi.real + cvv * y_opt.real) / four_kt
    return 10 * math.log10(f_min), (1 / Z0 - y_opt) / (1 / Z0 + y_opt), cvv / four_kt


def tee_y(series_in, shunt, series_out):
    z = np.array([[series_in + shunt, shunt], [shunt, series_out + shunt]])
    return np.linalg.inv(z)


@pytest.fixture
def attenuator(ngspice, cases):
    return ngspice(cases / "noise_parameters_attenuator.sp")


@pytest.fixture
def lsection(ngspice, cases):
    return ngspice(cases / "noise_parameters_lsection.sp")


@pytest.mark.parametrize("name", TEMPERATURES)
def test_attenuator_noise_parameters(attenuator, name):
    """A matched pad of loss 2 has NFmin 3.0103 dB, SOpt 0 and the Rn of its Y matrix."""
    vectors = read_vectors(attenuator / name)
    temperature = TEMPERATURES[name]
    y = tee_y(8.578643763, 141.4213562, 8.578643763)
    correlation = 4 * BOLTZMANN * temperature * y.real
    nf_expected, _, rn_expected = noise_parameters(y, correlation, temperature)
    print(f"{name}: NFmin {nf_expected:.5f} dB, Rn {rn_expected:.4f} ohm expected")

    assert nf_expected == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert np.allclose(vectors["NFmin"].real, nf_expected, atol=1e-4)
    assert np.allclose(vectors["NF"].real, nf_expected, atol=1e-4)
    assert np.abs(vectors["SOpt"]).max() < 1e-4
    assert np.allclose(vectors["Rn"].real, rn_expected, rtol=1e-5)


@pytest.mark.parametrize("name", TEMPERATURES)
def test_lsection_known_zopt(lsection, name):
    """Series 3 nH and 30 ohm, shunt 300 ohm: Zopt = sqrt(30 x 330) - j w 3 nH, from the formulas."""
    vectors = read_vectors(lsection / name)
    series, shunt, inductance = 30.0, 300.0, 3e-9
    omega = 2 * np.pi * FREQUENCIES

    # Refer the shunt noise current to the input as e = i (Zs + R1 + j w L)
    r_opt = math.sqrt(series * (series + shunt))
    z_opt = r_opt - 1j * omega * inductance
    f_min = 1 + (series + (r_opt + series) ** 2 / shunt) / r_opt
    rn = series + (series ** 2 + (omega * inductance) ** 2) / shunt
    f_50 = 1 + (series + np.abs(Z0 + series + 1j * omega * inductance) ** 2 / shunt) / Z0
    print(f"{name}: NFmin {10 * math.log10(f_min):.5f} dB, Zopt {np.round(z_opt, 3)} ohm")

    assert np.allclose(vectors["NFmin"].real, 10 * math.log10(f_min), atol=1e-4)
    assert np.allclose(vectors["NFmin"].imag, 0)
    assert np.allclose(vectors["SOpt"], (z_opt - Z0) / (z_opt + Z0), atol=1e-5)
    assert np.allclose(vectors["Rn"].real, rn, rtol=1e-5)
    assert np.allclose(vectors["NF"].real, 10 * np.log10(f_50), atol=1e-4)

    # Check that the optimum source reactance cancels the series inductor
    z_from_sopt = Z0 * (1 + vectors["SOpt"]) / (1 - vectors["SOpt"])
    assert np.all(z_from_sopt.imag < 0)


def test_sopt_refers_to_port_1_impedance(ngspice, cases):
    """With port 1 at 75 ohm, SOpt is (Zopt - 75) / (Zopt + 75) and NF is taken with 75 ohm."""
    vectors = read_vectors(ngspice(cases / "noise_parameters_lsection_75.sp") / "parameters.txt")
    series, shunt, inductance, port = 30.0, 300.0, 3e-9, 75.0
    omega = 2 * np.pi * FREQUENCIES
    z_opt = math.sqrt(series * (series + shunt)) - 1j * omega * inductance
    f_75 = 1 + (series + np.abs(port + series + 1j * omega * inductance) ** 2 / shunt) / port
    assert np.allclose(vectors["SOpt"], (z_opt - port) / (z_opt + port), atol=1e-5)
    assert np.allclose(vectors["NF"].real, 10 * np.log10(f_75), atol=1e-4)


def test_temperature_is_the_circuit_temperature(lsection):
    """Cy scales with the circuit temperature, while NFmin stays put, so its reference is not 290 K."""
    typical = read_vectors(lsection / "parameters.txt")
    hot = read_vectors(lsection / "parameters_hot.txt")
    y11 = typical["Y_1_1"]
    assert np.allclose(typical["Cy_1_1"].real, 4 * BOLTZMANN * 300.15 * y11.real, rtol=1e-5)
    assert np.allclose(hot["Cy_1_1"].real, 4 * BOLTZMANN * 398.15 * y11.real, rtol=1e-5)
    assert np.allclose(hot["NFmin"].real, typical["NFmin"].real, atol=1e-6)

    # A 290 K reference would have moved NFmin by this much at 125 C
    f_min = 10 ** (typical["NFmin"].real[0] / 10)
    shift = 10 * math.log10(1 + (f_min - 1) * 398.15 / 290) - typical["NFmin"].real[0]
    assert shift > 0.5


def test_correlation_order_and_sign(ngspice, cases):
    """With complex correlation, NFmin, SOpt and Rn follow from Cy_i_j = <i_i conj(i_j)>, not its conjugate."""
    vectors = read_vectors(ngspice(cases / "noise_parameters_correlated.sp") / "parameters.txt")
    for point in range(len(FREQUENCIES)):
        y = np.array([[vectors[f"Y_{i}_{j}"][point] for j in (1, 2)] for i in (1, 2)])
        correlation = np.array([[vectors[f"Cy_{i}_{j}"][point] for j in (1, 2)] for i in (1, 2)])
        assert abs(correlation[0, 1].imag) > 0.1 * abs(correlation[0, 1])
        nf_expected, sopt_expected, rn_expected = noise_parameters(y, correlation, 300.15)
        assert vectors["NFmin"][point].real == pytest.approx(nf_expected, abs=1e-4)
        assert vectors["SOpt"][point] == pytest.approx(sopt_expected, abs=1e-5)
        assert vectors["Rn"][point].real == pytest.approx(rn_expected, rel=1e-5)

        nf_swapped, _, _ = noise_parameters(y, correlation.conj(), 300.15)
        assert abs(nf_swapped - nf_expected) > 1
