"""S-parameter readout tests."""

import math

import numpy as np
import pytest

from hasp_lna import ReadoutError
from hasp_lna.sparams import readouts, s21_db, worst_s11_db
from hasp_lna.touchstone import read_s2p

ATTENUATOR_S21_DB = -10 * math.log10(2)

# The reverse case's hand values, from its y-parameters (tests/cases/sparams_reverse.sp)
REVERSE_S21_DB = 20 * math.log10(8 / 4.2)
REVERSE_S12_DB = 20 * math.log10(0.1 / 4.2)


def test_attenuator_from_ngspice(ngspice, cases, run_module, figures):
    """A matched 3.01 dB pad reads S21 -3.0103 dB and a negligible S11 through the sp bench's files."""
    folder = ngspice(cases / "sparams_attenuator.sp")
    result = run_module("hasp_lna.sparams", signoff_dir=folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert set(printed) == {"s21_db", "s11_db", "s12_db", "mu_min", "mu_min_ghz", "mu_rf_min", "mu_rf_ghz"}
    assert printed["s21_db"] == pytest.approx(ATTENUATOR_S21_DB, abs=2e-4)
    assert printed["s12_db"] == pytest.approx(ATTENUATOR_S21_DB, abs=2e-4)
    assert printed["s11_db"] < -80


def test_unilateral_from_ngspice(ngspice, cases, run_module, figures):
    """S11 0.2 and S21 -2 read -13.98 dB and 6.02 dB, so neither S22 nor S12 was taken instead."""
    folder = ngspice(cases / "sparams_unilateral.sp")
    result = run_module("hasp_lna.sparams", folder / "band.s2p", folder / "wide.s2p")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["s21_db"] == pytest.approx(20 * math.log10(2), abs=2e-4)
    assert printed["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=2e-4)
    assert printed["s12_db"] == -math.inf


def swap_ports(deck, path):
    """A copy of a deck with its port numbers 1 and 2 exchanged."""
    text = deck.read_text()
    swapped = text.replace("portnum 1", "portnum @").replace("portnum 2", "portnum 1").replace("portnum @", "portnum 2")
    assert swapped.count("portnum 1") == 1 and swapped.count("portnum 2") == 1
    path.write_text(swapped)
    return path


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_reverse_transfer_in_both_port_orders(ngspice, cases, run_module, figures, tmp_path, order):
    """S21 of 8 / 4.2 and S12 of -0.1 / 4.2 change places when the ports are swapped."""
    deck = cases / "sparams_reverse.sp"
    if order == "swapped":
        deck = swap_ports(deck, tmp_path / "sparams_reverse_swapped.sp")
    folder = ngspice(deck)
    result = run_module("hasp_lna.sparams", signoff_dir=folder)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    forward, reverse = (REVERSE_S21_DB, REVERSE_S12_DB) if order == "as written" else \
                       (REVERSE_S12_DB, REVERSE_S21_DB)
    print(f"ports {order}: s21_db {printed['s21_db']:.4f} (hand {forward:.4f}), "
          f"s12_db {printed['s12_db']:.4f} (hand {reverse:.4f})")
    assert printed["s21_db"] == pytest.approx(forward, abs=2e-4)
    assert printed["s12_db"] == pytest.approx(reverse, abs=2e-4)


def test_reader_keeps_wrs2p_column_order(tmp_path, write_s2p, band_grid, two_port):
    """Columns S11 S21 S12 S22 land in the right places, with their signs."""
    path = write_s2p(tmp_path / "band.s2p", band_grid,
                     two_port(band_grid, s11=0.1 - 0.2j, s21=-3 + 0.5j, s12=0.01j, s22=-0.4))
    network = read_s2p(path)
    assert network.s[0, 0, 0] == pytest.approx(0.1 - 0.2j)
    assert network.s[0, 1, 0] == pytest.approx(-3 + 0.5j)
    assert network.s[0, 0, 1] == pytest.approx(0.01j)
    assert network.s[0, 1, 1] == pytest.approx(-0.4)
    assert s21_db(network, 2.4e9) == pytest.approx(20 * math.log10(abs(-3 + 0.5j)), abs=1e-5)


def test_s21_is_read_at_2_4_ghz(tmp_path, write_s2p, band_grid, two_port):
    """S21 comes from the 2.4 GHz point, not a neighbour."""
    s = two_port(band_grid, s21=2)
    s[0, 1, 0] = 0.5
    network = read_s2p(write_s2p(tmp_path / "band.s2p", band_grid, s))
    assert s21_db(network, 2.4e9) == pytest.approx(20 * math.log10(0.5), abs=1e-5)
    assert s21_db(network, 2.401e9) == pytest.approx(20 * math.log10(2), abs=1e-5)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_worst_s11_in_either_order(tmp_path, write_s2p, band_grid, two_port, worst):
    """The worst S11 in band is found at the first point and at the last point in band."""
    s = two_port(band_grid, s11=0.1, s21=1)
    index = 0 if worst == "first" else int(np.flatnonzero(band_grid <= 2.4835e9)[-1])
    s[index, 0, 0] = -0.3j
    network = read_s2p(write_s2p(tmp_path / "band.s2p", band_grid, s))
    print(f"worst S11 at {band_grid[index] / 1e9:.4f} GHz")
    assert worst_s11_db(network) == pytest.approx(20 * math.log10(0.3), abs=1e-5)


def test_worst_s11_ignores_points_above_band(tmp_path, write_s2p, band_grid, two_port):
    """The 2.484 GHz point lies outside 2.4 to 2.4835 GHz and is not judged."""
    s = two_port(band_grid, s11=0.1, s21=1)
    s[-1, 0, 0] = 0.9
    network = read_s2p(write_s2p(tmp_path / "band.s2p", band_grid, s))
    assert worst_s11_db(network) == pytest.approx(-20, abs=1e-5)


def test_band_ending_half_a_step_short_is_accepted(tmp_path, write_s2p, two_port):
    """A 1 MHz grid ending at 2.483 GHz lies within half a step of 2.4835 GHz."""
    grid = 2.4e9 + 1e6 * np.arange(84)
    network = read_s2p(write_s2p(tmp_path / "band.s2p", grid, two_port(grid, s11=0.1)))
    assert worst_s11_db(network) == pytest.approx(-20, abs=1e-5)


@pytest.fixture
def attenuator_files(ngspice, cases):
    return ngspice(cases / "sparams_attenuator.sp")


def cut(path, keep_lines, last_chars=None):
    lines = path.read_text().splitlines(keepends=True)[:keep_lines]
    if last_chars is not None:
        lines[-1] = lines[-1][:last_chars]
    path.write_text("".join(lines))


def test_missing_file_fails(attenuator_files, run_module):
    """A missing band file stops the readout with a message."""
    (attenuator_files / "band.s2p").unlink()
    result = run_module("hasp_lna.sparams", signoff_dir=attenuator_files)
    assert result.returncode != 0 and "band.s2p: file is missing" in result.stderr


def test_no_folder_and_no_paths_fails(run_module):
    """Without SIGNOFF_DIR or paths there is nothing to read."""
    result = run_module("hasp_lna.sparams")
    assert result.returncode != 0 and "usage" in result.stderr


def test_truncated_band_fails(attenuator_files, run_module):
    """A band file that stops at 2.45 GHz does not cover the band."""
    cut(attenuator_files / "band.s2p", 5 + 51)
    result = run_module("hasp_lna.sparams", signoff_dir=attenuator_files)
    assert result.returncode != 0 and "ends below the range" in result.stderr


def test_cut_last_line_fails(attenuator_files, run_module):
    """A band file cut inside its last line is refused, though the cut number still parses."""
    cut(attenuator_files / "band.s2p", 5 + 85, last_chars=60)
    result = run_module("hasp_lna.sparams", signoff_dir=attenuator_files)
    assert result.returncode != 0 and "cut short" in result.stderr


def test_cut_wide_file_fails(attenuator_files, run_module):
    """A wide file that stops at 1 GHz does not cover mu's range."""
    cut(attenuator_files / "wide.s2p", 5 + 101)
    result = run_module("hasp_lna.sparams", signoff_dir=attenuator_files)
    assert result.returncode != 0 and "wide.s2p" in result.stderr


def test_missing_column_fails(attenuator_files, run_module):
    """A row without its last column is refused."""
    path = attenuator_files / "band.s2p"
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    result = run_module("hasp_lna.sparams", signoff_dir=attenuator_files)
    assert result.returncode != 0 and "8 columns" in result.stderr


@pytest.mark.parametrize("garbage", ["nan", "1.0e+00x", "-", "inf"])
def test_non_numeric_data_fails(attenuator_files, run_module, garbage):
    """A field that is not a finite number is refused."""
    path = attenuator_files / "band.s2p"
    lines = path.read_text().splitlines()
    fields = lines[20].split()
    fields[3] = garbage
    lines[20] = "  ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    result = run_module("hasp_lna.sparams", signoff_dir=attenuator_files)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_other_option_line_fails(attenuator_files, run_module):
    """Only the '# Hz S RI R 50' layout of wrs2p is read."""
    path = attenuator_files / "band.s2p"
    path.write_text(path.read_text().replace("# Hz S RI R 50", "# Hz S MA R 50"))
    result = run_module("hasp_lna.sparams", signoff_dir=attenuator_files)
    assert result.returncode != 0 and "option line" in result.stderr


def test_decade_file_given_for_band_fails(attenuator_files, run_module):
    """The 50 points a decade sweep has no point in 2.4 to 2.4835 GHz, so S11 and S21 refuse it."""
    wide = attenuator_files / "wide.s2p"
    result = run_module("hasp_lna.sparams", wide, wide)
    assert result.returncode != 0 and "wider than the grid allows" in result.stderr
    with pytest.raises(ReadoutError, match="wider than the grid allows"):
        worst_s11_db(read_s2p(wide))
    with pytest.raises(ReadoutError, match="no point at 2.4000 GHz"):
        s21_db(read_s2p(wide), 2.4e9)


@pytest.mark.parametrize("grid, message", [
    (2.41e9 + 1e6 * np.arange(80), "starts above the range"),
    (2.4e9 + 1e6 * np.arange(80), "ends below the range"),
    (2.4e9 + 2e6 * np.arange(43), "wider than the grid allows"),
    (np.concatenate([2.4e9 + 1e6 * np.arange(40), 2.45e9 + 1e6 * np.arange(40)]), "wider than"),
])
def test_band_grid_that_does_not_cover_fails(tmp_path, write_s2p, two_port, grid, message):
    """A band grid with a late start, an early end, 2 MHz steps or a hole is refused."""
    network = read_s2p(write_s2p(tmp_path / "band.s2p", grid, two_port(grid, s11=0.1, s21=1)))
    with pytest.raises(ReadoutError, match=message):
        worst_s11_db(network)


def test_readouts_match_module_output(attenuator_files):
    """The figures that the command prints are those of the importable functions."""
    figures = readouts(attenuator_files / "band.s2p", attenuator_files / "wide.s2p")
    assert figures["s21_db"] == pytest.approx(ATTENUATOR_S21_DB, abs=2e-4)
    assert figures["mu_min"] == pytest.approx(2, abs=1e-3)
