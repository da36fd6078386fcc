"""Netlist digest tests."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from hasp_lna import ReadoutError
from hasp_lna.digest import CELLS, LEVELS, netlist_digest, run_digest

PROJECT_ROOT = Path(__file__).resolve().parent.parent


def copy_project(root, cases):
    """A copy of the project root whose only schematic is the digest cell."""
    shutil.copytree(PROJECT_ROOT / "tools", root / "tools")
    shutil.copytree(PROJECT_ROOT / "spice", root / "spice")
    (root / "xschem").mkdir()
    shutil.copy(cases / "digest_cell.sch", root / "xschem" / "digest_cell.sch")
    return root


def build_netlist(root, folder):
    print(f"netlisting digest_cell from {root} into {folder}")
    result = subprocess.run(["tools/netlist.sh", "xschem/digest_cell.sch", str(folder)], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "digest_cell.spice"


@pytest.fixture
def two_builds(tmp_path, cases, xschem):
    """The digest cell netlisted from two copies of the project into two other folders."""
    first = copy_project(tmp_path / "first" / "hasp-lna", cases)
    second = copy_project(tmp_path / "second" / "nested" / "checkout", cases)
    return [(root, build_netlist(root, tmp_path / folder))
            for root, folder in ((first, "out_first"), (second, "elsewhere/out_second"))]


def test_same_cell_built_in_two_places_has_one_digest(two_builds):
    """xschem's absolute sch_path differs between the builds, the digest does not."""
    (first_root, first), (second_root, second) = two_builds
    assert first.read_text() != second.read_text()
    assert str(first_root) in first.read_text()
    digests = [netlist_digest([first], first_root), netlist_digest([second], second_root)]
    print(f"digests {digests}")
    assert digests[0] == digests[1]
    assert len(digests[0]) == 64 and int(digests[0], 16) >= 0


def test_changed_device_size_changes_digest(two_builds, tmp_path):
    """A wider M1 in one copy gives another digest."""
    (first_root, first), (second_root, _) = two_builds
    schematic = second_root / "xschem" / "digest_cell.sch"
    text = schematic.read_text()
    assert "w=10u" in text
    schematic.write_text(text.replace("w=10u", "w=12u"))
    changed = build_netlist(second_root, tmp_path / "out_changed")
    assert netlist_digest([first], first_root) != netlist_digest([changed], second_root)


def write_top(root, lines):
    path = root / "build" / "top.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_include_paths_under_root_are_relative(tmp_path):
    """Absolute .include and .lib paths under the root count as relative to it, others as written."""
    digests = []
    for root in (tmp_path / "first", tmp_path / "second" / "nested"):
        top = write_top(root, [
            "* Top of the digest test",
            f".include {root}/spice/coil.spice",
            f".INCLUDE '{root}/build/xschem/digest_cell.spice'",
            f".lib \"{root}/spice/models.lib\" typical",
            ".include spice/package.spice",
            ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
            "xcell a b 0 digest_cell",
        ])
        digests.append(netlist_digest([top], root))
    assert digests[0] == digests[1]

    # Check that the relative form is what was hashed
    root = tmp_path / "third"
    relative = write_top(root, [
        ".include spice/coil.spice",
        ".INCLUDE 'build/xschem/digest_cell.spice'",
        ".lib \"spice/models.lib\" typical",
        ".include spice/package.spice",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        "xcell a b 0 digest_cell",
    ])
    assert netlist_digest([relative], root) == digests[0]

    # Check that a path outside the root still counts as written
    outside = write_top(tmp_path / "fourth", [".include /opt/other/coil.spice"])
    moved = write_top(tmp_path / "fifth", [".include /opt/elsewhere/coil.spice"])
    assert netlist_digest([outside], tmp_path / "fourth") != netlist_digest([moved], tmp_path / "fifth")


def test_comments_and_blank_lines_do_not_count(tmp_path):
    """Lines whose first non-blank character is '*', and blank lines, are dropped."""
    plain = tmp_path / "plain.spice"
    plain.write_text(".subckt cell a b\nr1 a b 1k\n.ends\n")
    commented = tmp_path / "commented.spice"
    commented.write_text("** sch_path: /anywhere/cell.sch\n.subckt cell a b\n\n   * note\n"
                         "*.PININFO a:B b:B\nr1 a b 1k   \n\n.ends\n")
    assert netlist_digest([plain], tmp_path) == netlist_digest([commented], tmp_path)

    # Check that a changed device line counts
    changed = tmp_path / "changed.spice"
    changed.write_text(".subckt cell a b\nr1 a b 2k\n.ends\n")
    assert netlist_digest([plain], tmp_path) != netlist_digest([changed], tmp_path)


def test_file_order_and_boundaries_count(tmp_path):
    """The same lines in another order of files, or moved across a file boundary, digest apart."""
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    first.write_text("r1 a b 1k\n")
    second.write_text("r2 b c 1k\n")
    joined = tmp_path / "joined.spice"
    joined.write_text("r1 a b 1k\nr2 b c 1k\n")
    forward = netlist_digest([first, second], tmp_path)
    assert forward != netlist_digest([second, first], tmp_path)
    assert forward != netlist_digest([joined], tmp_path)


def test_run_digest_takes_the_run_cells_and_the_levels_in_order(tmp_path):
    """run_digest covers the run folder's cells and the SPICE levels of the root in their order."""
    root = tmp_path / "root"
    run = tmp_path / "runs" / "typ"
    run.mkdir(parents=True)
    (run / CELLS).write_text("* The cells of bench sp\nr0 a b 1k\n")
    for index, name in enumerate(LEVELS, 1):
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}\nr{index} a b {index + 1}k\n")
    assert [Path(name).name for name in LEVELS] == ["coil.spice", "hasp_lna_die.spice", "hasp_lna_die_loads.spice",
                                                    "hasp_lna.spice", "package.spice", "hasp_lna_top.spice",
                                                    "package_top.spice"]
    expected = netlist_digest([run / CELLS] + [root / name for name in LEVELS], root)
    assert run_digest(run, root) == expected

    # Check that an extracted capacitor changed in the run's cells changes the digest
    (run / CELLS).write_text("* The cells of bench sp\nr0 a b 1k\nc0 a 0 1.2f\n")
    assert run_digest(run, root) != expected

    # Check that a changed wire load of the die level changes the digest
    (root / "spice" / "hasp_lna_die_loads.spice").write_text("* loads\ncwire_ibias ibias vss 40f\n")
    assert run_digest(run, root) != expected

    # Check that a missing netlist is an error that names it
    (root / "spice" / "hasp_lna.spice").unlink()
    with pytest.raises(ReadoutError, match="hasp_lna.spice"):
        run_digest(run, root)
    with pytest.raises(ReadoutError, match=CELLS):
        run_digest(tmp_path / "empty", root)


def test_missing_netlist_fails(tmp_path):
    """A netlist that is not there is an error, never an empty digest."""
    with pytest.raises(ReadoutError, match="netlist is missing"):
        netlist_digest([tmp_path / "absent.spice"], tmp_path)


def extract(config, folder):
    """Extract rf_detector through signoff into folder, as a run folder's cells.spice."""
    print(f"extracting rf_detector with {config}")
    result = subprocess.run(["signoff", "extract", str(config), "rf_detector", "--to", str(folder / "netlist"),
                             "--out", str(folder / "signoff")], cwd=PROJECT_ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    run = folder / "run"
    run.mkdir(parents=True)
    shutil.copy(folder / "netlist" / "rf_detector.spice", run / CELLS)
    return run


def test_changed_layout_changes_the_digest(tmp_path, cases):
    """A 0.6 um plate added under the det_p label of the drawn detector moves its extracted capacitance."""
    gds = PROJECT_ROOT / "build" / "gds" / "rf_detector.gds"
    if not gds.is_file() or shutil.which("signoff") is None:
        pytest.fail("the drawn rf_detector and signoff are needed: run make layout with signoff on PATH")
    work = PROJECT_ROOT / "build" / "tests" / "layout_digest"
    shutil.rmtree(work, ignore_errors=True)
    (work / "grown").mkdir(parents=True)

    # Grow det_p in a copy of the layout
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, str(cases / "grow_net.py"), str(gds), str(work / "grown" / "rf_detector.gds"),
                             "det_p"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    config = (PROJECT_ROOT / "signoff" / "rf_detector.toml").read_text()
    assert 'layout = "build/gds/{cell}.gds"' in config
    grown_config = work / "grown.toml"
    grown_config.write_text(config.replace('layout = "build/gds/{cell}.gds"',
                                           'layout = "build/tests/layout_digest/grown/{cell}.gds"'))

    # Extract the drawn layout twice and the grown one once
    drawn = [extract(PROJECT_ROOT / "signoff" / "rf_detector.toml", work / name) for name in ("first", "second")]
    grown = extract(grown_config, work / "grown_run")
    digests = [run_digest(run, PROJECT_ROOT) for run in drawn + [grown]]
    print(f"digests {digests}")
    assert digests[0] == digests[1]
    assert digests[2] != digests[0]
