import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* cell
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.1 ps=1 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.5 ps=5 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=2 l=0.15
X4 a vss sky130_fd_pr__res_high_po_0p35 l=2
C0 a vss 1.5f
.ends cell
"""


def devices(text):
    found = {}
    for line in text:
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in line:
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_fingers_with_either_orientation_merge_into_copies():
    text, before, after = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    assert (before, after) == (4, 2)
    merged = devices(text)
    nodes, values = merged["X0"]
    assert nodes == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["m"] == "3" and values["mult"] == "3" and values["w"] == "1"
    # source b: X0's as, X1's ad, X2's as
    assert float(values["as"]) == pytest.approx((0.3 + 0.3 + 0.5) / 3)
    assert float(values["ad"]) == pytest.approx(0.1)
    assert float(values["ps"]) == pytest.approx((3 + 3 + 5) / 3)


def test_other_width_resistor_and_capacitor_stay():
    text, _, _ = merge_fingers.merge(NETLIST.splitlines(keepends=True))
    merged = devices(text)
    assert merged["X3"][1]["m"] == "1" and merged["X3"][1]["w"] == "2"
    assert any(line.startswith("X4 a vss sky130_fd_pr__res_high_po_0p35") for line in text)
    assert "C0 a vss 1.5f\n" in text


def test_garbled_device_fails():
    garbled = NETLIST.replace("ad=0.1 pd=1 as=0.3", "ad=0.1 pd=1 0.3", 1)
    with pytest.raises(ValueError):
        merge_fingers.merge(garbled.splitlines(keepends=True))


def test_missing_area_fails():
    missing = NETLIST.replace(" ps=3 w=1", " w=1", 1)
    with pytest.raises(ValueError):
        merge_fingers.merge(missing.splitlines(keepends=True))
