"""Tests of the mismatch statistics and their reading."""

import math
import tomllib
from pathlib import Path

import pytest

from hasp_lna import ReadoutError
from hasp_lna import mismatch
from hasp_lna.curve import load_config
from hasp_lna.digest import LEVELS

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "mismatch_values_known.csv"


def known_values():
    values, _ = mismatch.read_values(KNOWN, mismatch.ROWS)
    return values


def test_known_values_are_read_by_row_and_sample():
    print("mismatch: reading the known values file")
    values, netlists = mismatch.read_values(KNOWN, mismatch.ROWS)
    assert values["s21"] == {1: 8.5, 2: 9.0, 3: 10.0, 4: 11.5, 5: 13.0}
    assert values["s11"][2] == -7.5
    assert values["nf"] == {1: 2.75, 2: 3.25, 4: 4.6}
    assert values["bias_startup"] == {}
    assert netlists["s21"] == {"schematic"}


def test_known_values_with_crlf_line_ends(tmp_path):
    print("mismatch: the known values file with CRLF line ends, as signoff writes it")
    path = tmp_path / "values.csv"
    path.write_bytes(KNOWN.read_bytes().replace(b"\n", b"\r\n"))
    values, _ = mismatch.read_values(path, mismatch.ROWS)
    assert values == known_values()


def test_statistics_of_a_min_row():
    print("mismatch: mean, sigma and count outside of S21 against at least 9 dB")
    result = mismatch.statistics(known_values()["s21"], minimum=9)

    # A sigma over n or a halved deviation would give 1.655 or 0.925
    assert result.count == 5
    assert result.mean == pytest.approx(10.4, abs=1e-9)
    assert result.sigma == pytest.approx(math.sqrt(13.7 / 4), abs=1e-9)
    assert result.outside == 1
    assert (result.worst, result.worst_sample) == (8.5, 1)


def test_statistics_of_a_max_row_keep_the_sign():
    print("mismatch: S11 against at most -8 dB and the stretch -10 dB")
    values = known_values()["s11"]
    result = mismatch.statistics(values, maximum=-8)
    assert result.mean == pytest.approx(-9.4, abs=1e-9)
    assert result.sigma == pytest.approx(math.sqrt(12.7 / 4), abs=1e-9)

    # The sample at -8 dB exactly is inside the limit
    assert result.outside == 1
    assert (result.worst, result.worst_sample) == (-7.5, 2)
    stretch = mismatch.statistics(values, maximum=-10)
    assert stretch.outside == 3
    assert stretch.worst_sample == 2


def test_statistics_of_a_two_sided_row():
    print("mismatch: detector error within 1.5 dB, worst on the low side")
    result = mismatch.statistics(known_values()["detector"], minimum=-1.5, maximum=1.5)
    assert result.mean == pytest.approx(0.25, abs=1e-9)
    assert result.outside == 2
    assert (result.worst, result.worst_sample) == (-1.6, 2)


@pytest.mark.parametrize("minimum, maximum, low_is_worse", [(9, None, True), (None, -8, False)])
def test_worst_sample_in_both_orders(minimum, maximum, low_is_worse):
    print(f"mismatch: worst sample for min {minimum} and max {maximum}, values in both orders")
    low, high = (9.5, 12.0) if minimum is not None else (-13.0, -9.0)
    worse, better = (low, high) if low_is_worse else (high, low)
    for first, second in ((worse, better), (better, worse)):
        values = {1: first, 2: second}
        result = mismatch.statistics(values, minimum, maximum)
        assert result.worst == worse
        assert result.worst_sample == (1 if first == worse else 2)

        # Insertion order of the samples must not matter either
        reordered = {2: second, 1: first}
        assert mismatch.statistics(reordered, minimum, maximum) == result


def test_missing_samples_are_named(tmp_path):
    print("mismatch: samples that values.csv lacks, explained from the run folders")
    values = known_values()
    assert mismatch.missing_samples(values["nf"], 5) == [3, 5]
    assert mismatch.missing_samples(values["s21"], 5) == []
    assert mismatch.missing_samples(values["s21"], 6) == [6]

    folder = tmp_path / "noise" / "typ_sample_3"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("nf_db = 2.9125\n")
    (tmp_path / "noise" / "typ_sample_4").mkdir()
    assert "nf_db = 2.9125" in mismatch.explain_missing(tmp_path, "noise.nf_db", 3)
    assert "printed no nf_db" in mismatch.explain_missing(tmp_path, "noise.nf_db", 4)
    assert "no run folder" in mismatch.explain_missing(tmp_path, "noise.nf_db", 5)


def test_no_samples_give_no_statistics():
    print("mismatch: a row without samples")
    assert mismatch.statistics({}, minimum=10) is None


def test_missing_values_file_fails():
    print("mismatch: values file missing")
    with pytest.raises(ReadoutError, match="missing"):
        mismatch.read_values(CASES / "mismatch_values_absent.csv", mismatch.ROWS)


@pytest.mark.parametrize("name, message", [
    ("mismatch_values_empty.csv", "empty"),
    ("mismatch_values_truncated.csv", "cut short"),
    ("mismatch_values_garbled_number.csv", "not a number"),
    ("mismatch_values_missing_column.csv", "expected 5 columns"),
    ("mismatch_values_no_header.csv", "header"),
    ("mismatch_values_duplicate.csv", "second value"),
    ("mismatch_values_other_corner.csv", "not a sample at typ"),
])
def test_bad_values_file_fails(name, message):
    print(f"mismatch: {name} must fail")
    with pytest.raises(ReadoutError, match=message):
        mismatch.read_values(CASES / name, mismatch.ROWS)


def test_row_not_run_fails():
    print("mismatch: a row that the run did not ask for")
    with pytest.raises(ReadoutError, match="was not run"):
        mismatch.read_values(KNOWN, ("s21", "s11", "nf"))


def test_configuration_runs_every_row_at_typ():
    print("mismatch: configuration written from the project's")
    project = load_config(ROOT)
    text, corner = mismatch.mismatch_config(project, 100)
    config = tomllib.loads(text)
    assert corner["name"] == "typ"
    assert [entry["name"] for entry in config["corner"]] == ["typ"]
    assert [entry["name"] for entry in config["bench"]] == list(mismatch.BENCHES)

    # Limits come from the project's rows, and the detector loses its supply sweep
    rows = {entry["name"]: entry for entry in project["spec"]}
    for row in config["spec"]:
        assert row["samples"] == 100
        assert "at" not in row and "corners" not in row
        for key in ("figure", "min", "max", "unit"):
            assert row.get(key) == rows[row["name"]].get(key)
    assert [row["name"] for row in config["spec"]] == list(mismatch.ROWS)


COMPLETE = CASES / "mismatch_values_complete.csv"
CELLS = CASES / "mismatch_cells.spice"
TABLE_HEADER = "| row | figure | unit | samples read | mean | sigma | worst | worst sample | limit | outside |"


def project_copy(root):
    """The configuration and SPICE levels that a mismatch record reads, copied under root."""
    for name in ("signoff/hasp-lna.toml", "signoff/hasp-lna.limits.toml", *LEVELS):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_bytes((ROOT / name).read_bytes())


def fake_signoff(values_file):
    """A stand-in for the signoff run that leaves the values file and a run folder for every sample."""

    def run(root, config_path, out, samples, cores):
        print(f"mismatch test: writing {samples} samples of {len(mismatch.BENCHES)} benches under {out}")
        spec = root / out / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_bytes(values_file.read_bytes())
        for bench in mismatch.BENCHES:
            for sample in range(1, samples + 1):
                folder = mismatch.run_folder(spec, bench, sample)
                folder.mkdir(parents=True)
                (folder / "cells.spice").write_bytes(CELLS.read_bytes())
                (folder / "run.sp").write_text(f"{bench} sample {sample}\n.option seed={sample}\n.end\n")
        return 0, [f"row {name}, met on the schematic: 1 (at least 0) at typ sample 1" for name in mismatch.ROWS]

    return run


def table_lines(text):
    """The statistics table of a written record, header and rule left out."""
    lines = text.splitlines()
    start = lines.index(TABLE_HEADER) + 2
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append([cell.strip() for cell in line.strip("|").split("|")])
    return table


def test_written_table_has_a_line_for_every_row(tmp_path, monkeypatch):
    print("mismatch: the record written from four complete samples fills the statistics table")
    project_copy(tmp_path)
    monkeypatch.setattr(mismatch, "run_signoff", fake_signoff(COMPLETE))
    assert mismatch.main(["--root", str(tmp_path), "--samples", "4", "--cores", "1"]) == 0

    text = (tmp_path / mismatch.OUT).read_text(encoding="utf-8")
    table = table_lines(text)
    assert [cells[0] for cells in table] == [name for name, _ in mismatch.TABLE_ROWS]

    # Every line carries the statistics of its own source row
    values, _ = mismatch.read_values(COMPLETE, mismatch.ROWS)
    rows = {entry["name"]: entry for entry in load_config(ROOT)["spec"]}
    for cells, (name, source) in zip(table, mismatch.TABLE_ROWS):
        print(f"mismatch: table line {' | '.join(cells)}")
        expected = mismatch.statistics(values[source], rows[name].get("min"), rows[name].get("max"))
        assert cells[3] == "4"
        assert cells[4:7] == [mismatch.number(expected.mean), mismatch.number(expected.sigma),
                              mismatch.number(expected.worst)]
        assert cells[7] == f"typ sample {expected.worst_sample}"
        assert cells[9] == str(expected.outside)

    # S21 worked by hand: deviations -0.35, -0.15, 0.05 and 0.45 from the mean
    s21 = table[0]
    assert s21[4:8] == ["14.8500", f"{math.sqrt(0.35 / 3):.4f}", "14.5000", "typ sample 1"]
    assert "## Missing samples" not in text


def test_table_rows_without_statistics_fail():
    print("mismatch: a report with fewer statistics than table rows")
    with pytest.raises(ReadoutError, match="table rows"):
        mismatch.report("header", [{"name": "s21", "figure": "sp.s21_db", "min": 9}], [], {}, [], "spec")
