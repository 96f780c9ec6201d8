import pytest

import stability
from stability import BenchError, open_gates

BIAS = """* a netlist with a buffer
.subckt other A B
XMB A B B B sg13_lv_nmos w=1u l=1u
.ends other
.subckt rwl_bias IREF RWLREF RWLH VDDA VSS
XPT TAIL PB VDDA VDDA sg13_lv_pmos w=12u l=1u ng=12 $ tail
XMA X RWLREF TAIL TAIL sg13_lv_pmos w=4u l=1u
XMB NB RWLH TAIL TAIL sg13_lv_pmos
+ w=4u l=1u $ input that senses RWLH
XNB NB NB VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XN2 RWLH X VSS VSS sg13_lv_nmos w=2.25u l=0.13u
XCH RWLH VSS cap_cmim w=4.5u l=4.5u
.ends rwl_bias
"""

def open_bias(text):
    return open_gates(text, "rwl_bias", stability.BIAS_PORTS, stability.SENSE)


def body_of(text):
    return text.split("\n")[1:-2]


# a known subcircuit

def test_rwlh_input_moves_to_a_port_of_its_own():
    text, ports, opened = open_bias(BIAS)
    lines = text.split("\n")
    assert lines[0] == ".subckt rwl_bias_open IREF RWLREF RWLH VDDA VSS XMB_GATE NB TAIL"
    assert lines[-2] == ".ends rwl_bias_open"
    assert "XMB NB XMB_GATE TAIL TAIL sg13_lv_pmos w=4u l=1u" in lines
    assert ports == ["IREF", "RWLREF", "RWLH", "VDDA", "VSS", "XMB_GATE", "NB", "TAIL"]
    assert opened["rwlh"]["nets"] == {"drain": "NB", "gate": "RWLH", "source": "TAIL", "bulk": "TAIL"}
    assert opened["rwlh"]["port"] == "XMB_GATE"


def test_other_lines_of_the_cell_stay_as_they_are():
    text, _, _ = open_bias(BIAS)
    lines = body_of(text)
    assert len(lines) == 6
    assert "XPT TAIL PB VDDA VDDA sg13_lv_pmos w=12u l=1u ng=12" in lines
    assert "XN2 RWLH X VSS VSS sg13_lv_nmos w=2.25u l=0.13u" in lines
    assert "XCH RWLH VSS cap_cmim w=4.5u l=4.5u" in lines
    assert "XMB A B B B sg13_lv_nmos w=1u l=1u" not in lines


def test_loop_break_holds_the_gate_and_copies_the_load():
    _, ports, opened = open_bias(BIAS)
    fixed = {"IREF": "iref_a", "RWLREF": "rwlref_a", "RWLH": "rwlh_a", "VDDA": "vdda", "VSS": "0"}
    nets = stability.cell_nets(ports, opened, fixed, "a", "rwlh")
    assert [nets[port.upper()] for port in ports] == ["iref_a", "rwlref_a", "rwlh_a", "vdda", "0", "gate_a",
                                                      "nb_a", "tail_a"]
    lines, node = stability.loop_break("a", opened["rwlh"], nets)
    assert node == "rwlh_a"
    assert "ebuffer_a follow_a 0 rwlh_a 0 1" in lines
    assert "egate_a gate_a inject_a hold_a 0 1" in lines
    assert "edrain_a drain_copy_a 0 nb_a 0 1" in lines
    assert "esource_a source_copy_a 0 tail_a 0 1" in lines
    assert lines[-1] == "xload_a drain_copy_a rwlh_a source_copy_a source_copy_a sg13_lv_pmos w=4u l=1u"


# netlists that must fail

@pytest.mark.parametrize("old, new, message", [
    ("XMB NB RWLH", "XMC NB RWLH", "0 devices named XMB"),
    ("XNB NB NB", "XMB NB RWLH TAIL TAIL sg13_lv_pmos w=4u l=1u\nXNB NB NB", "2 devices named XMB"),
    ("XMB NB RWLH TAIL TAIL sg13_lv_pmos", "XMB NB RWLH TAIL TAIL sg13_lv_nmos", "XMB in rwl_bias is not a sg13_lv_pmos"),
    ("XMB NB RWLH TAIL TAIL", "XMB NB RWLF TAIL TAIL", "gate on RWLF, not on RWLH"),
    ("XNB NB NB", "XMD NB RWLH VSS VSS sg13_lv_nmos w=1u l=1u\nXNB NB NB", "RWLH in rwl_bias also drives the gate of XMD"),
], ids=["missing", "doubled", "other model", "other net", "second gate on the net"])
def test_wrong_device_fails(old, new, message):
    text = BIAS.replace(old, new)
    assert text != BIAS
    with pytest.raises(BenchError, match=message):
        open_bias(text)


def test_missing_or_doubled_cell_fails():
    with pytest.raises(BenchError, match="0 definitions of rwl_bias"):
        open_bias(BIAS.replace("rwl_bias", "rwl_spare"))
    with pytest.raises(BenchError, match="2 definitions of rwl_bias"):
        open_bias(BIAS + BIAS)


def test_cell_with_other_ports_fails():
    text = BIAS.replace("rwl_bias IREF RWLREF RWLH VDDA VSS", "rwl_bias IREF RWLH RWLREF VDDA VSS")
    with pytest.raises(BenchError, match="has the ports IREF RWLH RWLREF"):
        open_bias(text)
