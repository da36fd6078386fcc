"""RF finger merge tests."""

import pytest

from hasp_lna import ReadoutError
from hasp_lna.fingers import main, merge_fingers


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XRF")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_two_fingers_merge_in_the_first_finger_orientation(cases):
    """X2 is written source first, so its drain figures are its as and ps."""
    text, groups = merge_fingers((cases / "fingers_extracted.spice").read_text())
    merged = devices(text)
    print("\n".join(" ".join(fields) for fields in merged))
    assert [fields[1:6] for fields in merged] == [["d", "g", "s", "vss", "sg13_lv_nmos"],
                                                 ["ibias", "ibias", "vss", "vss", "sg13_lv_nmos"]]
    first = parameters(merged[0])
    assert first["ng"] == "2" and first["rfmode"] == "1" and first["l"] == "0.13u"
    assert float(first["w"]) == pytest.approx(10e-6)
    assert float(first["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert float(first["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(first["pd"]) == pytest.approx(6e-6 + 12e-6)
    assert float(first["ps"]) == pytest.approx(11e-6 + 7e-6)
    assert sorted(groups.values()) == [1, 2]

    # Check that the capacitor, the dummy and the wiring stay as written
    assert "X1 c1 vss cap_cmim l=10u w=10u" in text
    assert "X4 vss vss vss vss sg13_lv_nmos" in text and "C0 g vss 12.5f" in text
    assert "X0 " not in text and "X2 " not in text


def test_finger_order_does_not_change_the_sums(cases):
    """The same fingers listed the other way round give the same totals, seen from the drain d."""
    lines = (cases / "fingers_extracted.spice").read_text().splitlines()
    swapped = lines[:2] + [lines[4], lines[3], lines[2]] + lines[5:]
    forward = parameters(devices(merge_fingers((cases / "fingers_extracted.spice").read_text())[0])[0])
    reverse_device = devices(merge_fingers("\n".join(swapped))[0])[0]
    reverse = parameters(reverse_device)
    assert reverse_device[1] == "s"
    assert float(reverse["ad"]) == pytest.approx(float(forward["as"]))
    assert float(reverse["ps"]) == pytest.approx(float(forward["pd"]))


@pytest.mark.parametrize("line, message", [
    ("X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u l=0.13u rfmode=1", "lacks w"),
    ("X0 d g s vss sg13_lv_nmos ad=1q pd=6u as=2p ps=11u w=5u l=0.13u rfmode=1", "is not a value"),
    ("X0 d g s vss sg13_lv_nmos ad=1p pd=6u as=2p ps=11u w=5u l=0.13u ng=4 rfmode=1", "already multi-finger"),
])
def test_garbled_device_fails(line, message):
    with pytest.raises(ReadoutError, match=message):
        merge_fingers(f".subckt cell d g s vss\n{line}\n.ends\n")


def test_netlist_without_rf_devices_fails(tmp_path, capsys):
    """A netlist cut short before its devices, or missing, is refused with a non-zero exit."""
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt cell d g s vss\n")
    assert main([str(cut), str(tmp_path / "out.spice")]) == 1
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "no one-finger RF device" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
