# Finger merge of the extracted front end

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* two tails of three fingers, one finger drawn the other way round
.subckt cell a b vbn vss
X0 a vbn vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=2.5u
X1 vss vbn a vss sg13_lv_nmos ad=10p pd=20u as=30p ps=40u w=5u l=2.5u
X2 a vbn vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=2.5u
X3 b vbn vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=7u l=2.5u
X4 b vbn vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=7u l=1u
X5 a b vss npn13G2 nx=1
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv_nmos" in words:
            found[words[0]] = (words[1:5], dict(w.split("=") for w in words if "=" in w))
    return found


def test_equal_fingers_merge_into_copies():
    print("merging two equal fingers of one tail into m = 2")
    text, fingers, count = merge_fingers.merge(NETLIST)
    assert (fingers, count) == (5, 4)
    merged = devices(text)
    nodes, params = merged["X0"]
    assert nodes == ["a", "vbn", "vss", "vss"]
    assert params["w"] == "5u"
    assert params["m"] == "2"


def test_reversed_finger_keeps_its_own_areas():
    print("turning a reversed finger drain first, with its areas swapped")
    text, _, _ = merge_fingers.merge(NETLIST)
    nodes, params = devices(text)["X1"]
    assert nodes == ["a", "vbn", "vss", "vss"]
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("30p", "10p", "40u", "20u")
    assert params["m"] == "1"


def test_other_lengths_and_devices_stay_apart():
    print("keeping devices of another size, the HBT and the capacitor")
    text, _, _ = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert set(merged) == {"X0", "X1", "X3", "X4"}
    assert merged["X4"][1]["l"] == "1u"
    assert "X5 a b vss npn13G2 nx=1" in text
    assert "C0 a vss 1.5f" in text


def test_garbled_value_fails():
    print("refusing an unreadable width")
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace("w=5u l=2.5u\nX1", "w=5q l=2.5u\nX1"))


def test_netlist_without_mos_fails(tmp_path):
    print("refusing a netlist with no MOS")
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a vss\nC0 a vss 1f\n.ends cell\n")
    sys.argv = ["merge_fingers", str(source), "--out", str(tmp_path / "out.spice")]
    with pytest.raises(SystemExit):
        merge_fingers.main()
