"""Tests of the test-mode detector readout."""

import math
from pathlib import Path

import pytest

from hasp_lna import ReadoutError
from hasp_lna import detector

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SQUARE_LAW = CASES / "curve_square_law.csv"
SQUARE_LAW_DIGEST = "5a" * 32
KIT = "ihp-sg13g2"


def square_law_curve():
    return detector.read_curve(SQUARE_LAW)


def test_square_law_curve_inverts_exactly():
    print("detector: square-law curve, output power from the difference")
    curve = square_law_curve()
    for pout_dbm in (-31.0, -24.5, -17.0, -16.5, -8.25):
        diff_mv = 6 * 10 ** ((pout_dbm + 17) / 10)
        assert detector.output_power(curve, diff_mv) == pytest.approx(pout_dbm, abs=1e-6)


def test_known_readings_give_half_a_decibel():
    print("detector: readings with a known error of +0.5 dB")
    curve = square_law_curve()
    readings = detector.read_readings(CASES / "detector_readings_known.txt")
    error_db, s21_detector_db = detector.s21_error(curve, readings)

    # A factor of 2 in the difference would move the answer by 3 dB, a swapped sign gives -0.5 dB
    assert s21_detector_db == pytest.approx(13.5, abs=1e-3)
    assert error_db == pytest.approx(0.5, abs=1e-3)


def test_tone_on_alone_is_not_the_difference():
    print("detector: the tone-off reading is taken off")
    curve = square_law_curve()
    readings = detector.read_readings(CASES / "detector_readings_known.txt")
    readings["det_off_mv"] = 0.0
    error_db, _ = detector.s21_error(curve, readings)
    assert error_db == pytest.approx(0.5 + 10 * math.log10(8.23211073 / (8.23211073 - 1.5)), abs=1e-3)
    assert error_db > 1.3


def test_swapped_readings_fail():
    print("detector: tone-on and tone-off swapped")
    curve = square_law_curve()
    readings = detector.read_readings(CASES / "detector_readings_known.txt")
    readings["det_off_mv"], readings["det_on_mv"] = readings["det_on_mv"], readings["det_off_mv"]
    with pytest.raises(ReadoutError, match="not above"):
        detector.s21_error(curve, readings)


def test_reading_beyond_the_curve_fails():
    print("detector: a difference above the curve's range")
    curve = square_law_curve()
    readings = detector.read_readings(CASES / "detector_readings_beyond.txt")
    with pytest.raises(ReadoutError, match="outside the curve"):
        detector.s21_error(curve, readings)


def test_reading_below_the_curve_fails():
    print("detector: a difference below the curve's range")
    with pytest.raises(ReadoutError, match="outside the curve"):
        detector.output_power(square_law_curve(), 0.1)


def test_missing_curve_fails():
    print("detector: missing curve")
    with pytest.raises(ReadoutError, match="missing"):
        detector.read_curve(CASES / "curve_absent.csv")


@pytest.mark.parametrize("name, message", [
    ("curve_garbled_number.csv", "not a number"),
    ("curve_not_monotone.csv", "must both rise"),
    ("curve_no_digest.csv", "lacks digest"),
    ("curve_header_only.csv", "0 points"),
])
def test_garbled_curve_fails(name, message):
    print(f"detector: garbled curve {name}")
    with pytest.raises(ReadoutError, match=message):
        detector.read_curve(CASES / name)


def test_mismatched_digest_fails():
    print("detector: curve from other netlists")
    curve = square_law_curve()
    detector.check_curve(curve, SQUARE_LAW_DIGEST, KIT)
    with pytest.raises(ReadoutError, match="run make curve"):
        detector.check_curve(curve, "a5" * 32, KIT)


def test_curve_of_another_kit_fails():
    print("detector: curve taken on kit nokit")
    curve = detector.read_curve(CASES / "curve_nokit.csv")
    with pytest.raises(ReadoutError, match="nokit"):
        detector.check_curve(curve, SQUARE_LAW_DIGEST, KIT)


@pytest.mark.parametrize("name, message", [
    ("detector_readings_truncated.txt", "truncated"),
    ("detector_readings_empty_value.txt", "not a number"),
    ("detector_readings_no_gain.txt", "lack s21_sp_db"),
    ("detector_readings_absent.txt", "wrote no readings"),
])
def test_bad_deck_output_fails(name, message):
    print(f"detector: deck output {name}")
    with pytest.raises(ReadoutError, match=message):
        detector.read_readings(CASES / name)


def run_main(capsys, *arguments, digest=SQUARE_LAW_DIGEST):
    status = detector.main(["--root", str(ROOT), "--curve", str(SQUARE_LAW), *arguments],
                           digest_function=lambda folder, root: digest)
    return status, capsys.readouterr()


def test_main_prints_the_figure(capsys):
    print("detector: whole readout on the known case")
    status, output = run_main(capsys, "--readings", str(CASES / "detector_readings_known.txt"))
    assert status == 0
    assert "s21_error_db = 0.5000" in output.out


def test_main_reads_signoff_dir(capsys, monkeypatch):
    print("detector: readings found through SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    status, output = run_main(capsys)
    assert status == 1
    assert "wrote no readings" in output.err


def test_main_fails_on_mismatched_digest(capsys):
    print("detector: whole readout with a stale curve")
    status, output = run_main(capsys, "--readings", str(CASES / "detector_readings_known.txt"),
                              digest="a5" * 32)
    assert status == 1
    assert "s21_error_db" not in output.out
    assert "run make curve" in output.err


def test_kept_curve_reads_back():
    print("detector: the kept curve in results/ reads back and rises")
    curve = detector.read_curve(ROOT / detector.CURVE)
    assert curve.header["kit"] == KIT
    assert curve.header["corner"].startswith("typ,")
    assert curve.tone_dbm[0] <= -44.9 and curve.tone_dbm[-1] >= -20.1
