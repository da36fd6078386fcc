"""Test-mode bench inputs"""

import pytest

from hasp_lna import ReadoutError
from hasp_lna import testmode


def settings(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt cell a b\nr1 a b 1k\n.ends cell\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def run_folder(tmp_path, logic=True):
    if logic:
        (tmp_path / "build" / "cosim").mkdir(parents=True)
        (tmp_path / "build" / "cosim" / "lna_ctrl").write_text("compiled logic\n")
    work = tmp_path / "run"
    work.mkdir()
    return work


def test_missing_logic_fails(tmp_path):
    print("testmode: a run folder without the compiled lna_ctrl must be refused")
    work = run_folder(tmp_path, logic=False)
    with pytest.raises(ReadoutError, match="make cosim"):
        testmode.write_inputs(work, settings(tmp_path), tmp_path)


def test_inputs_carry_the_tone(tmp_path, monkeypatch):
    print("testmode: the tone level of the run reaches both decks' include file")
    work = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_TONE_DBM", "-42.5")
    testmode.write_inputs(work, settings(tmp_path), tmp_path)
    inputs = (work / testmode.INPUTS).read_text()
    assert ".param tone_dbm=-42.5" in inputs
    assert (work / "lna_ctrl").is_file()
    cells = (work / testmode.CELLS).read_text()
    assert ".subckt cell a b" in cells and ".ends sg13g2_buf_1" in cells


def test_garbled_tone_fails(tmp_path, monkeypatch):
    print("testmode: a tone level that is not a number must stop the bench")
    work = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_TONE_DBM", "-3O")
    with pytest.raises(ReadoutError, match="SIGNOFF_TONE_DBM"):
        testmode.write_inputs(work, settings(tmp_path), tmp_path)
