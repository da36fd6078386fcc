"""RF finger merge tests."""

import pytest

from hasp_lna import ReadoutError
from hasp_lna.fingers import flatten, main, merge_fingers


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XRF")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def split_case(cases):
    return ((cases / "fingers_split_extracted.spice").read_text(),
            (cases / "fingers_split_schematic.spice").read_text())


def test_two_fingers_merge_in_the_schematic_orientation(cases):
    """X2 is written source first, so its drain figures are its as and ps."""
    text, summary = merge_fingers((cases / "fingers_extracted.spice").read_text(),
                                  (cases / "fingers_schematic.spice").read_text())
    merged = devices(text)
    print("\n".join(" ".join(fields) for fields in merged))
    assert [fields[:6] for fields in merged] == [["XRF_M1", "d", "g", "s", "vss", "sg13_lv_nmos"],
                                                 ["XRF_Mb", "ibias", "ibias", "vss", "vss", "sg13_lv_nmos"]]
    first = parameters(merged[0])
    assert first["ng"] == "2" and first["rfmode"] == "1" and first["l"] == "0.13u"
    assert float(first["w"]) == pytest.approx(10e-6)
    assert float(first["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert float(first["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(first["pd"]) == pytest.approx(6e-6 + 12e-6)
    assert float(first["ps"]) == pytest.approx(11e-6 + 7e-6)
    assert sorted(total for _, total, _, _ in summary) == [1, 2]

    # Check that the capacitor, the dummy and the wiring stay as written
    assert "X1 c1 vss cap_cmim l=10u w=10u" in text
    assert "X4 vss vss vss vss sg13_lv_nmos" in text and "C0 g vss 12.5f" in text
    assert "X0 " not in text and "X2 " not in text


def test_finger_order_does_not_change_the_device(cases):
    """The same fingers listed the other way round give the same device, drain on the schematic's d."""
    lines = (cases / "fingers_extracted.spice").read_text().splitlines()
    swapped = lines[:2] + [lines[4], lines[3], lines[2]] + lines[5:]
    schematic = (cases / "fingers_schematic.spice").read_text()
    forward = devices(merge_fingers("\n".join(lines), schematic)[0])[0]
    reverse = devices(merge_fingers("\n".join(swapped), schematic)[0])[0]
    assert reverse[:6] == forward[:6]
    for name in ("ad", "as", "pd", "ps", "w"):
        assert float(parameters(reverse)[name]) == pytest.approx(float(parameters(forward)[name]))


def test_thirty_two_fingers_become_four_instances_of_eight(cases):
    text, summary = merge_fingers(*split_case(cases))
    merged = devices(text)
    print("\n".join(" ".join(fields) for fields in merged))
    inputs = [fields for fields in merged if fields[2] == "gate"]
    assert [fields[0] for fields in inputs] == ["XRF_M1a", "XRF_M1b", "XRF_M1c", "XRF_M1d"]

    # Check that each instance takes a quarter of the fingers, drain on mid as in the schematic
    for fields in inputs:
        assert fields[1:6] == ["mid", "gate", "s", "vss", "sg13_lv_nmos"]
        values = parameters(fields)
        assert values["ng"] == "8" and values["rfmode"] == "1" and values["pre_layout"] == "0"
        assert float(values["w"]) == pytest.approx(40e-6)
        assert float(values["ad"]) == pytest.approx(8e-12)
        assert float(values["as"]) == pytest.approx(16e-12)
        assert float(values["pd"]) == pytest.approx(48e-6)
        assert float(values["ps"]) == pytest.approx(88e-6)
    assert ("gate", 32, ["XM1a", "XM1b", "XM1c", "XM1d"], 8) in [
        (key[0], total, names, per) for key, total, names, per in summary]

    # Check that nothing else moved
    assert "X65 g gate cap_cmim l=57.28u w=57.28u" in text and "C0 gate mid 4.7f" in text
    assert not any(line.startswith(("X0 ", "X1 ", "X63 ")) for line in text.splitlines())


def test_two_groups_on_different_nets_stay_apart(cases):
    """The cascode shares mid with the input device, and stays one device of 32 on its own gate."""
    merged = devices(merge_fingers(*split_case(cases))[0])
    cascodes = [fields for fields in merged if fields[2] == "casc"]
    assert len(cascodes) == 1 and len(merged) == 6
    cascode = cascodes[0]
    assert cascode[:6] == ["XRF_M2", "d", "casc", "mid", "vss", "sg13_lv_nmos"]
    values = parameters(cascode)
    assert values["ng"] == "32" and float(values["w"]) == pytest.approx(160e-6)
    assert float(values["ad"]) == pytest.approx(32 * 3e-12)
    assert float(values["as"]) == pytest.approx(32 * 4e-12)
    assert float(values["pd"]) == pytest.approx(32 * 8e-6)
    assert float(values["ps"]) == pytest.approx(32 * 9e-6)


def test_net_that_magic_names_by_place_matches(cases):
    """mid without its label comes out under a name of Magic's own, which the schematic lacks."""
    extracted, schematic = split_case(cases)
    renamed = extracted.replace(" mid ", " a_12_40# ")
    merged = devices(merge_fingers(renamed, schematic)[0])
    assert [fields[1:4] for fields in merged if fields[2] == "gate"] == [["a_12_40#", "gate", "s"]] * 4
    assert [fields[1:4] for fields in merged if fields[2] == "casc"] == [["d", "casc", "a_12_40#"]]


def test_count_that_does_not_divide_fails(cases, tmp_path, capsys):
    """30 fingers cannot be four equal instances."""
    extracted, schematic = split_case(cases)
    lines = extracted.splitlines()
    dropped = [index for index, line in enumerate(lines) if " gate " in line and "sg13_lv_nmos" in line][:2]
    cut = "\n".join(line for index, line in enumerate(lines) if index not in dropped) + "\n"
    with pytest.raises(ReadoutError, match="30 fingers .* do not divide into the 4 instances"):
        merge_fingers(cut, schematic)

    # Check that the command stops with a non-zero exit and writes nothing
    (tmp_path / "cut.spice").write_text(cut)
    (tmp_path / "schematic.spice").write_text(schematic)
    assert main([str(tmp_path / "cut.spice"), str(tmp_path / "schematic.spice"), str(tmp_path / "out.spice")]) == 1
    assert "do not divide" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_count_that_differs_from_the_schematic_fails(cases):
    """28 fingers divide into four, but not into the schematic's instances of eight."""
    extracted, schematic = split_case(cases)
    lines = extracted.splitlines()
    dropped = [index for index, line in enumerate(lines) if " gate " in line and "sg13_lv_nmos" in line][:4]
    cut = "\n".join(line for index, line in enumerate(lines) if index not in dropped)
    with pytest.raises(ReadoutError, match="make 4 instances of 7, where the schematic has 8"):
        merge_fingers(cut, schematic)


def test_group_without_schematic_match_fails(cases):
    """A finger whose gate sits on ibias forms a group that no schematic device has."""
    extracted, schematic = split_case(cases)
    stray = extracted.replace("X0 mid gate s vss", "X0 mid ibias s vss", 1)
    with pytest.raises(ReadoutError, match="no schematic device matches the extracted RF group on gate ibias"):
        merge_fingers(stray, schematic)


def test_schematic_device_without_fingers_fails(cases):
    """A schematic device that the extraction does not have is refused, not left out."""
    extracted, schematic = split_case(cases)
    missing = "\n".join(line for line in extracted.splitlines() if not line.startswith("X64 "))
    with pytest.raises(ReadoutError, match="no extracted RF fingers for the schematic's devices on gate ibias"):
        merge_fingers(missing, schematic)


def test_schematic_copies_by_m_fail(cases):
    extracted, schematic = split_case(cases)
    with pytest.raises(ReadoutError, match="m=2"):
        merge_fingers(extracted, schematic.replace("ng=32 m=1", "ng=32 m=2"))


@pytest.mark.parametrize("line, message", [
    ("X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u l=0.13u rfmode=1", "lacks w"),
    ("X0 d g s vss sg13_lv_nmos ad=1q pd=6u as=2p ps=11u w=5u l=0.13u rfmode=1", "is not a value"),
    ("X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u ng=4 rfmode=1", "already multi-finger"),
])
def test_garbled_device_fails(cases, line, message):
    with pytest.raises(ReadoutError, match=message):
        merge_fingers(f".subckt cell d g s vss\n{line}\n.ends\n", (cases / "fingers_schematic.spice").read_text())


def test_netlist_without_rf_devices_fails(cases, tmp_path, capsys):
    """A netlist cut short before its devices, or missing, is refused with a non-zero exit."""
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt cell d g s vss\n")
    schematic = cases / "fingers_schematic.spice"
    assert main([str(cut), str(schematic), str(tmp_path / "out.spice")]) == 1
    assert main([str(tmp_path / "absent.spice"), str(schematic), str(tmp_path / "out.spice")]) == 1
    assert main([str(cut), str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    errors = capsys.readouterr().err
    assert "no one-finger RF device" in errors and "schematic netlist is missing" in errors
    assert not (tmp_path / "out.spice").exists()


# A level above the leaf cells

def die_texts(cases):
    return [("die", (cases / "fingers_die_level.spice").read_text()),
            ("cell", (cases / "fingers_schematic.spice").read_text())]


def test_flatten_writes_nets_and_names_as_the_flat_extraction(cases):
    """Nets inside xcore1 become xcore1_n, its devices Xxcore1_n, and a kit cell stays one line."""
    text = flatten(die_texts(cases), "die")
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt die g1 g2 d s ibias vss vdd en" and lines[-1] == ".ends die"
    assert "Xxcore1_M1 d g1 s vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 rfmode=1" in lines
    assert "Xxcore2_C1 xcore2_c1 vss cap_cmim w=10u l=10u m=1" in lines
    assert "xbuf en_in en vdd vss sg13g2_buf_1" in lines
    assert not any(".include" in line for line in lines)


def test_die_level_fingers_merge_into_each_cells_instances(cases):
    """The fingers on g1 and on g2 go to the device of xcore1 and of xcore2, and the two mirrors,
    which share every net, are one group of two fingers written as the two cells' instances."""
    schematic = flatten(die_texts(cases), "die")
    text, summary = merge_fingers((cases / "fingers_die_extracted.spice").read_text(), schematic)
    merged = devices(text)
    print("\n".join(" ".join(fields) for fields in merged))
    assert [fields[:6] for fields in merged] == [
        ["XRF_xcore1_M1", "d", "g1", "s", "vss", "sg13_lv_nmos"],
        ["XRF_xcore2_M1", "d", "g2", "s", "vss", "sg13_lv_nmos"],
        ["XRF_xcore1_Mb", "ibias", "ibias", "vss", "vss", "sg13_lv_nmos"],
        ["XRF_xcore2_Mb", "ibias", "ibias", "vss", "vss", "sg13_lv_nmos"]]
    assert parameters(merged[0])["ng"] == "2" and float(parameters(merged[1])["ad"]) == pytest.approx(5e-12)
    assert "X8 vdd en xbuf_net1 vdd sg13_lv_pmos" in text and "X1 xcore1_c1 vss cap_cmim" in text


def test_main_flattens_the_top_from_the_cell_netlists(cases, tmp_path, capsys):
    out = tmp_path / "merged.spice"
    arguments = [str(cases / "fingers_die_extracted.spice"), str(cases / "fingers_die_level.spice"), str(out),
                 "--top", "die", "--cells", str(cases / "fingers_schematic.spice")]
    assert main(arguments) == 0
    printed = capsys.readouterr().out
    assert "die flattened from" in printed and "written as 2 x 1 (Xxcore1_Mb, Xxcore2_Mb)" in printed
    assert out.read_text().count("XRF_") == 4

    # Check that a mirror finger missing in one cell is refused, the count no longer dividing
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in (cases / "fingers_die_extracted.spice").read_text().splitlines()
                             if not line.startswith("X7 ")) + "\n")
    assert main([str(cut)] + arguments[1:]) == 1
    assert "1 fingers on gate ibias" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("xcore2 d g2 s ibias vss cell", "xcore2 d g2 s vss cell"),
     "xcore2 places cell with 4 nets, it has 5 ports"),
    (lambda text: text + ".subckt cell a b\n.ends\n", ".subckt cell is defined twice"),
])
def test_flatten_refuses_a_netlist_it_cannot_expand(cases, edit, message):
    texts = die_texts(cases)
    texts[0] = ("die", edit(texts[0][1]))
    with pytest.raises(ReadoutError, match=message):
        flatten(texts, "die")
    with pytest.raises(ReadoutError, match="no .subckt top"):
        flatten(die_texts(cases), "top")
