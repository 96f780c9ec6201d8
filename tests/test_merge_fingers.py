"""Merging of parallel fingers in an extracted netlist."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools" / "layout"))

import merge_fingers  # noqa: E402

FINGER = "ad=0.1p pd=1u as=0.2p ps=2u w=0.34u l=3.4u pre_layout=0"
NETLIST = f"""* cell
.subckt cell A B G VDD
X0 A G B VDD sg13_lv_pmos {FINGER}
X1 A G B VDD sg13_lv_pmos {FINGER}
X2 B G A VDD sg13_lv_pmos {FINGER}
X3 A G m VDD sg13_lv_pmos {FINGER}
X4 m G B VDD sg13_lv_pmos {FINGER}
X5 A G B VDD sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.68u l=3.4u pre_layout=0
X6 VDD VDD VDD VDD sg13_lv_pmos {FINGER}
X7 A VDD cap_cmim l=10u w=10u
Cw0 A B 1e-15
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.split("\n") if line[:1] == "X"}


def parameters(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_parallel_fingers_become_one_device():
    merged = devices(merge_fingers.merge(NETLIST))
    assert set(merged) == {"X0", "X3", "X4", "X5", "X7"}
    values = parameters(merged["X0"])
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(1.02e-6)
    assert values["l"] == "3.4u"


def test_a_swapped_finger_adds_its_areas_to_the_right_side():
    values = parameters(devices(merge_fingers.merge(NETLIST))["X0"])
    # two fingers with 0.1p on A's side and one, drawn the other way, with 0.2p there
    assert float(values["ad"]) == pytest.approx(0.4e-12)
    assert float(values["as"]) == pytest.approx(0.5e-12)
    assert float(values["pd"]) == pytest.approx(4e-6)
    assert float(values["ps"]) == pytest.approx(5e-6)


def test_series_fingers_other_widths_and_capacitors_stay():
    text = merge_fingers.merge(NETLIST)
    merged = devices(text)
    assert "ng" not in parameters(merged["X3"]) and "ng" not in parameters(merged["X5"])
    assert merged["X7"] == "X7 A VDD cap_cmim l=10u w=10u"
    assert "Cw0 A B 1e-15" in text


def test_a_shorted_dummy_is_dropped():
    assert "X6" not in devices(merge_fingers.merge(NETLIST))


@pytest.mark.parametrize("line", ["X9 A G B VDD sg13_lv_pmos ad=0.1q pd=1u as=0.2p ps=2u w=0.34u l=3.4u",
                                  "X9 A G B VDD sg13_lv_pmos pd=1u as=0.2p ps=2u w=0.34u l=3.4u",
                                  "X9 A G B VDD sg13_lv_pmos ad=0.1p pd=1u as=0.2p ps=2u w=0.68u l=3.4u ng=2",
                                  "X9 A G B VDD sg13_lv_pmos ad=0.1p pd pd=1u as=0.2p ps=2u w=0.34u l=3.4u"])
def test_a_garbled_or_merged_device_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge(NETLIST.replace(".ends cell", line + "\n.ends cell"))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        sys.argv = ["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]
        merge_fingers.main()
