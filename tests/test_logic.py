"""Logic bench runner tests."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT_ROOT = Path(__file__).resolve().parent.parent
RUNNER = PROJECT_ROOT / "tb" / "run_logic.py"

FINISH = "tb/lna_ctrl_tb.sv:447: $finish called at 2027453125 (1ps)"
BENCH_PASS = "\n".join([
    "lna_ctrl_tb: start, seed 1357",
    "lna_ctrl_tb: mode pairs",
    "lna_ctrl_tb: 65033 checks, 0 failures",
    FINISH,
]) + "\n"
BENCH_FAIL = "\n".join([
    "lna_ctrl_tb: start, seed 1357",
    "FAIL at 10.000 ns, cycle 1: differs from the model",
    "FAIL at 41.250 ns, cycle 2: gs_en and tsw_en high together",
    "lna_ctrl_tb: 65033 checks, 2 failures",
    FINISH,
]) + "\n"
RESET_FINISH = "tb/lna_ctrl_reset_tb.sv:166: $finish called at 22540300 (1ps)"
RESET_UNKNOWN = "\n".join([
    "lna_ctrl_reset_tb: reset with the clock and inputs unknown",
    "UNKNOWN at 604.000 ns: gs_en is x (rst_n 1, mode 11, bias_ok 1)",
    "NOT CLEARED at 605.000 ns: en 1 det_en 0 tsw_en 0 gs_en x ready 0 in reset",
    "lna_ctrl_reset_tb: 112675 checks, 1 unknown outputs, 1 outputs not cleared in reset",
    RESET_FINISH,
]) + "\n"


@pytest.fixture(scope="module")
def run_logic():
    spec = importlib.util.spec_from_file_location("run_logic", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_copy(root, environment=None):
    """Run the runner of a project copy from its root, as signoff does."""
    result = subprocess.run([sys.executable, "tb/run_logic.py"], cwd=root, capture_output=True, text=True,
                            env=environment or dict(os.environ, SIGNOFF_DIR=str(root / "work")))
    print(f"run_logic exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result


def copy_project(root):
    for folder in ("rtl", "tb"):
        shutil.copytree(PROJECT_ROOT / folder, root / folder)
    return root


def test_counts_of_passing_and_failing_runs(run_logic):
    assert run_logic.parse_bench(BENCH_PASS) == 0
    assert run_logic.parse_bench(BENCH_FAIL) == 2
    assert run_logic.parse_reset(RESET_UNKNOWN) == (1, 1)


@pytest.mark.parametrize("text, message", [
    ("", "printed nothing"),
    (BENCH_PASS.replace(FINISH + "\n", ""), "did not reach"),
    (BENCH_PASS.replace("lna_ctrl_tb: 65033 checks, 0 failures\n", ""), "one summary line"),
    (BENCH_PASS.replace("0 failures", "no failures"), "one summary line"),
    (BENCH_PASS.replace("0 failures", "1 failures"), "printed 0"),
    (BENCH_FAIL.replace("2 failures", "0 failures"), "printed 2"),
    (BENCH_PASS.replace("65033 checks", "0 checks"), "no checks"),
    (BENCH_PASS.replace("lna_ctrl_tb: mode pairs", "VCD warning: something"), "not the bench's own"),
    (BENCH_PASS.replace(FINISH, "lna_ctrl_tb: late line\n" + FINISH), "not the last line"),
])
def test_bench_output_refused(run_logic, text, message):
    with pytest.raises(run_logic.LogicError, match=message):
        run_logic.parse_bench(text)


@pytest.mark.parametrize("text, message", [
    (RESET_UNKNOWN.replace("1 unknown outputs", "0 unknown outputs"), "printed 1"),
    (RESET_UNKNOWN.replace("1 outputs not cleared", "3 outputs not cleared"), "printed 1"),
    (RESET_UNKNOWN.replace("1 unknown outputs", "some unknown outputs"), "one summary line"),
    (RESET_UNKNOWN.replace(RESET_FINISH + "\n", ""), "did not reach"),
])
def test_reset_output_refused(run_logic, text, message):
    with pytest.raises(run_logic.LogicError, match=message):
        run_logic.parse_reset(text)


def test_missing_simulator_prints_no_figure(tmp_path):
    root = copy_project(tmp_path / "project")
    result = run_copy(root, dict(os.environ, PATH=str(tmp_path / "empty"), SIGNOFF_DIR=str(root / "work")))
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert " = " not in result.stdout


def test_compile_error_prints_no_figure(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, so this case cannot run")
    root = copy_project(tmp_path / "project")
    rtl = root / "rtl" / "lna_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_copy(root)
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert " = " not in result.stdout


def test_bench_that_stops_prints_no_figure(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, so this case cannot run")
    root = copy_project(tmp_path / "project")
    bench = root / "tb" / "lna_ctrl_tb.sv"
    bench.write_text(bench.read_text().replace("MAX_CYCLES = 400000", "MAX_CYCLES = 1000"))
    result = run_copy(root)
    assert result.returncode != 0
    assert "vvp failed" in result.stderr
    assert " = " not in result.stdout
