# ----------------------------------------------------------------------
# test_netlist.py  Cell netlist reader
# ----------------------------------------------------------------------

import pytest

from sidrift import logic, netlist

GOOD = """* test cell
.subckt sd_test A Y VDDL VSS
XMP Y A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
.ends sd_test
"""


def cell_file(tmp_path, text, name="sd_test"):
    path = tmp_path / f"{name}.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("name, ports, devices", [
    ("sd_inv", ["A", "Y", "VDDL", "VSS"], 2),
    ("sd_nand2", ["A", "B", "Y", "VDDL", "VSS"], 4),
    ("sd_nor2", ["A", "B", "Y", "VDDL", "VSS"], 4),
    ("sd_buf", ["A", "X", "VDDL", "VSS"], 4),
])
def test_cells_read(root, name, ports, devices):
    cell = netlist.parse(root / "cells" / f"{name}.spice")
    assert cell.ports == ports
    assert len(cell.devices) == devices
    for device in cell.devices:
        assert device.polarity == ("p" if "pfet" in device.model else "n")
        assert device.chi == (1.0 if device.polarity == "p" else 0.5)
        assert device.length == 0.15
        assert device.width == (1.2 if device.polarity == "p" else 0.42)
        assert device.body == ("VDDL" if device.polarity == "p" else "VSS")


def test_continuation_line(tmp_path):
    cell = netlist.parse(cell_file(tmp_path, GOOD))
    assert cell.device("XMN").params == {"w": "0.42", "l": "0.15"}
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]


@pytest.mark.parametrize("edit, message", [
    (("sky130_fd_pr__pfet_01v8 w", "sky130_fd_pr__pfet_99v9 w"), r"sd_test.spice:3: unknown device 'sky130_fd_pr__pfet_99v9'"),
    (("w=1.2 l=0.15", "w=1.2 l=0.15 w2"), r"sd_test.spice:3: cannot read parameter 'w2'"),
    (("w=1.2 l=0.15", "w=1.2 l=abc"), r"sd_test.spice:3: cannot read parameter 'l=abc'"),
    (("w=1.2 l=0.15", "w=1.2"), r"sd_test.spice:3: device XMP has no l"),
    (("XMP Y A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15", "XMP Y A VDDL"),
     r"sd_test.spice:3: device XMP needs four nodes"),
    (("XMP Y", "R1 Y"), r"sd_test.spice:3: unknown element 'R1'"),
    ((".ends sd_test\n", ""), r"sd_test.spice: subcircuit sd_test has no .ends"),
    ((".subckt sd_test", ".subckt sd_other"), r"sd_test.spice:6: .ends sd_test closes sd_other"),
    ((".subckt sd_test A Y VDDL VSS", ".subckt sd_other A Y VDDL VSS\n.ends sd_other\n*"),
     r"sd_test.spice:5: 'XMP' outside the subcircuit"),
    ((".ends sd_test\n", ".ends sd_test\n.subckt sd_more A VSS\n"), r"sd_test.spice:7: a second .subckt"),
    (("XMN Y A VSS VSS", "XMP Y A VSS VSS"), r"sd_test.spice: device names repeat"),
    (("w=0.42 l=0.15", "w=0 l=0.15"), r"sd_test.spice:4: device XMN has w=0"),
])
def test_bad_netlist_is_refused_with_file_and_line(tmp_path, edit, message):
    path = cell_file(tmp_path, GOOD.replace(*edit))
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(path)


def test_netlist_without_subcircuit_is_refused(tmp_path):
    path = cell_file(tmp_path, "* nothing here\n")
    with pytest.raises(netlist.NetlistError, match=r"sd_test.spice: no subcircuit sd_test"):
        netlist.parse(path)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no such file"):
        netlist.parse(tmp_path / "sd_absent.spice")


def test_aged_netlist_is_not_read_as_a_cell(root):
    with pytest.raises(netlist.NetlistError, match="ageing source"):
        netlist.parse(root / "cells" / "aged" / "lo_10y" / "sd_inv.spice")


@pytest.mark.parametrize("name, function, table", [
    ("sd_inv", "!A", {(0,): 1, (1,): 0}),
    ("sd_nand2", "!(A&B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("sd_nor2", "!(A|B)", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
    ("sd_buf", "A", {(0,): 0, (1,): 1}),
])
def test_functions_from_verilog(root, name, function, table):
    model = logic.read(root / "cells" / f"{name}.v")
    assert model.liberty == function
    for levels, value in table.items():
        assert model.value(dict(zip(model.inputs, levels))) == value


def test_side_states_and_senses(root):
    nand = logic.read(root / "cells" / "sd_nand2.v")
    assert nand.side_states("A") == [{"B": 1}]
    assert nand.sense("A", {"B": 1}) == "negative_unate"
    nor = logic.read(root / "cells" / "sd_nor2.v")
    assert nor.side_states("B") == [{"A": 0}]
    buffer = logic.read(root / "cells" / "sd_buf.v")
    assert buffer.sense("A", {}) == "positive_unate"


def test_xor_has_two_side_states(tmp_path):
    path = tmp_path / "x.v"
    path.write_text("module x (A, B, Y); input A; input B; output Y; assign Y = A ^ B; endmodule\n")
    assert logic.read(path).side_states("A") == [{"B": 0}, {"B": 1}]


@pytest.mark.parametrize("body, message", [
    ("assign Y = ~(A & ;", "expression ends early"),
    ("assign Y = ~(A & B));", "unexpected '\\)'"),
    ("assign Y = A + B;", "cannot read"),
    ("", "expected one continuous assignment"),
    ("assign Y = ~A;", "differ from those used"),
])
def test_garbled_verilog_is_refused(tmp_path, body, message):
    path = tmp_path / "x.v"
    path.write_text(f"module x (A, B, Y); input A; input B; output Y; {body} endmodule\n")
    with pytest.raises(logic.LogicError, match=message):
        logic.read(path)
