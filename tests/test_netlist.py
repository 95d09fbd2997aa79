# ----------------------------------------------------------------------
# test_netlist.py  Cell netlist reader
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from sidrift import logic, netlist

CASES = Path(__file__).resolve().parent / "cases" / "kit"
LIBRARY = CASES / "kit_library.spice"

KIT = netlist.Ports(supplies=("VPWR", "VGND", "VPB", "VNB", "LOWLVPWR"), ground="VGND", outputs=("Y",),
                    input_supplies=("LOWLVPWR", "VPWR"), output_supplies=("VPWR",))
LSBUF = dataclasses.replace(KIT, outputs=("X",))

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
    (("XMP Y", "L1 Y"), r"sd_test.spice:3: unknown element 'L1'"),
    (("XMP Y", "R1 Y"), r"sd_test.spice:3: resistor R1 needs two nodes and a value"),
    ((".ends sd_test\n", ""), r"sd_test.spice: subcircuit sd_test has no .ends"),
    ((".subckt sd_test", ".subckt sd_other"), r"sd_test.spice:6: .ends sd_test closes sd_other"),
    ((".subckt sd_test A Y VDDL VSS", ".subckt sd_other A Y VDDL VSS\n.ends sd_other\n*"),
     r"sd_test.spice:5: 'XMP' outside the subcircuit"),
    ((".ends sd_test\n", ".ends sd_test\n.subckt sd_more A VSS\n"), r"sd_test.spice:7: a second .subckt"),
    (("XMN Y A VSS VSS", "XMP Y A VSS VSS"), r"sd_test.spice: device names repeat"),
    (("w=0.42 l=0.15", "w=0 l=0.15"), r"sd_test.spice:4: device XMN has w=0"),
    (("w=0.42 l=0.15", "w=-1u l=0.15"), r"sd_test.spice:4: device XMN has w=-1u"),
    (("w=1.2 l=0.15", "w=65x0u l=0.15"), r"sd_test.spice:3: cannot read parameter 'w=65x0u', '65x0u' is not"),
    (("w=1.2 l=0.15", "w=1.2 l=0.15 W=2"), r"sd_test.spice:3: device XMP sets w twice"),
    (("XMP Y A VDDL VDDL", "XMP Y A VDDL"), r"sd_test.spice:3: device XMP needs four nodes and a model"),
    (("A Y VDDL VSS", "A Y VDDL VSS A"), r"sd_test.spice:2: port A repeats"),
    (("A Y VDDL VSS", "A Y VSS"), r"sd_test.spice: subcircuit sd_test has no input supply VDDL"),
    (("A Y VDDL VSS", "A Y VDDL"), r"sd_test.spice: subcircuit sd_test has no ground port VSS"),
    (("A Y VDDL VSS", "A Z VDDL VSS"), r"sd_test.spice: subcircuit sd_test has no output X or Y"),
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


def test_binary_netlist_is_refused(tmp_path):
    path = tmp_path / "sd_test.spice"
    path.write_bytes(b"\xff\xfe.subckt\x00")
    with pytest.raises(netlist.NetlistError, match="sd_test.spice: not a text file"):
        netlist.parse(path)


@pytest.mark.parametrize("name, output_supply", [("sd_inv", "VDDL"), ("sd_lhstd", "VDDH"), ("sd_dsls", "VDDH")])
def test_own_cell_roles(root, name, output_supply):
    cell = netlist.parse(root / "cells" / f"{name}.spice")
    assert cell.roles is netlist.OWN and cell.capacitors == []
    assert (cell.ground, cell.input_supply, cell.output_supply) == ("VSS", "VDDL", output_supply)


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


# ----------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------

KIT_CELL = """.subckt kit_cell A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_kit_cell_ports(tmp_path):
    cell = netlist.parse(cell_file(tmp_path, KIT_CELL, "kit_cell"), ports=KIT)
    assert cell.inputs == ["A", "B"] and cell.outputs == ["Y"]
    assert cell.supplies == ["VGND", "VNB", "VPB", "VPWR"]
    assert (cell.ground, cell.input_supply, cell.output_supply) == ("VGND", "VPWR", "VPWR")
    assert cell.roles is KIT and cell.capacitors == []


def test_output_of_any_name(tmp_path):
    text = KIT_CELL.replace(" Y", " Z")
    cell = netlist.parse(cell_file(tmp_path, text, "kit_cell"), ports=dataclasses.replace(KIT, outputs=("Z",)))
    assert cell.outputs == ["Z"] and cell.inputs == ["A", "B"]


@pytest.mark.parametrize("ports, message", [
    ("A B VNB VPB VPWR Y", "has no ground port VGND"),
    ("A B VGND VNB VPB VPWR Q", "has no output Y"),
    ("A B VGND VNB VPB Y", "has no input supply LOWLVPWR or VPWR"),
    ("A B VGND VNB VPB LOWLVPWR Y", "has no output supply VPWR"),
    ("VGND VNB VPB VPWR Y", "has no input"),
])
def test_kit_cell_without_a_role_is_refused(tmp_path, ports, message):
    text = KIT_CELL.replace("A B VGND VNB VPB VPWR Y", ports)
    with pytest.raises(netlist.NetlistError, match=f"kit_cell.spice: subcircuit kit_cell {message}"):
        netlist.parse(cell_file(tmp_path, text, "kit_cell"), ports=KIT)


@pytest.mark.parametrize("change, message", [
    ({"ground": "VSS"}, "ground 'VSS' is not among the supplies"),
    ({"outputs": ("Y", "VPWR")}, r"outputs \['VPWR'\] are also supplies"),
    ({"input_supplies": ("VDDL",)}, r"input_supplies \['VDDL'\] are not among the supplies"),
    ({"outputs": "Y"}, "outputs must be a non-empty tuple"),
    ({"output_supplies": ()}, "output_supplies must be a non-empty tuple"),
    ({"ground": ("VGND",)}, "ground must be one port name"),
])
def test_bad_port_roles_are_refused(change, message):
    with pytest.raises(netlist.NetlistError, match=message):
        dataclasses.replace(KIT, **change)


def test_port_lists_become_tuples():
    roles = netlist.Ports(list(KIT.supplies), "VGND", ["Y"], ["LOWLVPWR", "VPWR"], ["VPWR"])
    assert roles == KIT and hash(roles) == hash(KIT)


@pytest.mark.parametrize("text, value", [
    ("650000u", 0.65), ("1e+06u", 1.0), ("0.15", 0.15), ("4.768e-17", 4.768e-17), ("2meg", 2e6),
    ("2MEG", 2e6), ("1M", 1e-3), ("1mil", 25.4e-6), ("3k", 3e3), ("1g", 1e9), ("1T", 1e12),
    ("5f", 5e-15), ("5p", 5e-12), ("5n", 5e-9), (".5", 0.5), ("1.", 1.0), ("-2u", -2e-6),
])
def test_number_reads_scale_suffixes(text, value):
    assert netlist.number(text) == value


@pytest.mark.parametrize("text", ["65x0u", "u", "1e", "", "10pF", "1um", "1..2", " 1", "meg", "1u5", "1e999", None])
def test_garbled_number_is_refused(text):
    with pytest.raises(netlist.NetlistError, match="number"):
        netlist.number(text)


def test_kit_models_and_units(tmp_path):
    cell = netlist.parse(cell_file(tmp_path, KIT_CELL, "kit_cell"), ports=KIT)
    assert [(device.polarity, device.width, device.length) for device in cell.devices] == [
        ("p", 1.0, 0.15), ("p", 1.0, 0.15), ("n", 0.65, 0.15), ("n", 0.65, 0.15)]
    assert cell.device("X0").chi == 1.0
    assert cell.device("X2").card() == "X2 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert netlist.MODELS["sky130_fd_pr__nfet_01v8_lvt"] == "n"
    assert netlist.MODELS["sky130_fd_pr__pfet_01v8_lvt"] == "p"


@pytest.mark.parametrize("edit, message", [
    (("pfet_01v8_hvt w=1e+06u", "pfet_01v8_xvt w=1e+06u"),
     r"kit_cell.spice:2: unknown device 'sky130_fd_pr__pfet_01v8_xvt'"),
    (("X2 a_113_47# A Y VNB", "X2 a_113_47# A Y"), r"kit_cell.spice:4: device X2 needs four nodes and a model"),
    (("w=650000u", "w=650000x"), r"kit_cell.spice:4: cannot read parameter 'w=650000x'"),
    (("w=650000u", "w=0u"), r"kit_cell.spice:4: device X2 has w=0u"),
])
def test_bad_kit_device_is_refused(tmp_path, edit, message):
    path = cell_file(tmp_path, KIT_CELL.replace(*edit, 1), "kit_cell")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(path, ports=KIT)


# ----------------------------------------------------------------------
# Extracted cells with capacitors
# ----------------------------------------------------------------------

def test_extracted_cell_reads_capacitors():
    cell = netlist.parse(CASES / "kit_nand2.spice", ports=KIT)
    assert [device.name for device in cell.devices] == ["X0", "X1", "X2", "X3"]
    assert cell.device("X3").params == {"ad": "0.088", "pd": "0.92", "as": "0.169", "ps": "1.82",
                                        "w": "0.65", "l": "0.15"}
    assert cell.capacitors[0] == netlist.Capacitor("Cw0", "A", "B", 3.1e-17)
    assert [capacitor.farads for capacitor in cell.capacitors] == [3.1e-17, 5.2e-17, 1.1e-16, 2.4e-17]
    assert cell.inputs == ["A", "B"] and cell.ground == "VGND"
    assert cell.header[1] == "* kit_nand2.spice  Extracted-style NAND with wiring capacitors"


@pytest.mark.parametrize("edit, message", [
    (("5.2e-17", "5.2x-17"), r"kit_nand2.spice:10: capacitor Cw1 value '5.2x-17' is not a number"),
    (("5.2e-17", "0"), r"kit_nand2.spice:10: capacitor Cw1 has value 0, which is not positive"),
    (("5.2e-17", "-5.2e-17"), r"kit_nand2.spice:10: capacitor Cw1 has value -5.2e-17, which is not positive"),
    (("A VGND 5.2e-17", "A VGND"), r"kit_nand2.spice:10: capacitor Cw1 needs two nodes and a value"),
    (("5.2e-17", "5.2e-17 m=2"), r"kit_nand2.spice:10: capacitor Cw1 needs two nodes and a value"),
    (("Cw2", "Cw1"), r"kit_nand2.spice: capacitor names repeat"),
    (("Cw3 a_113_47 VGND 2.4e-17", "Rfloat0 a_113_47 0 0"),
     r"kit_nand2.spice:12: resistor Rfloat0 has value 0, which is not positive"),
    (("Cw3 a_113_47 VGND 2.4e-17", "Rfloat0 a_113_47 0 1e15x"),
     r"kit_nand2.spice:12: resistor Rfloat0 value '1e15x' is not a number"),
])
def test_bad_capacitor_or_resistor_is_refused(tmp_path, edit, message):
    text = (CASES / "kit_nand2.spice").read_text().replace(*edit)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(cell_file(tmp_path, text, "kit_nand2"), ports=KIT)


def test_extracted_cell_reads_the_floating_well_resistor(tmp_path):
    text = (CASES / "kit_nand2.spice").read_text().replace("Cw3 a_113_47 VGND 2.4e-17",
                                                           "Cw3 a_113_47 VGND 2.4e-17\nRfloat0 well_n0 0 1e15")
    cell = netlist.parse(cell_file(tmp_path, text, "kit_nand2"), ports=KIT)
    assert cell.resistors == [netlist.Resistor("Rfloat0", "well_n0", "0", 1e15)]


# ----------------------------------------------------------------------
# Library blocks
# ----------------------------------------------------------------------

def test_subcircuit_picks_one_of_several():
    text = netlist.subcircuit(LIBRARY, "kit_lsbuf")
    assert text.startswith(".subckt kit_lsbuf A LOWLVPWR VGND VNB VPB VPWR\n+ X\nX0 LOWLVPWR A a_50_297# ")
    assert text.endswith("w=1e+06u l=150000u\n.ends\n")
    assert text.count("\nX") == 8 and "kit_inv" not in text and "kit_buf" not in text


def test_library_cell_reads_with_units(tmp_path):
    path = tmp_path / "kit_inv.spice"
    path.write_text(netlist.subcircuit(LIBRARY, "kit_inv"))
    cell = netlist.parse(path, ports=KIT)
    assert [(device.polarity, device.width, device.length) for device in cell.devices] == [("n", 0.65, 0.15),
                                                                                          ("p", 1.0, 0.15)]
    assert cell.device("X1").card() == "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"


@pytest.mark.parametrize("text, name, message", [
    (None, "kit_nand3", r"kit_library.spice: no subcircuit kit_nand3"),
    (None, "kit_in", r"kit_library.spice: no subcircuit kit_in$"),
    (".subckt kit_inv A Y\nX0 Y A\n.ends\n", "kit_inv",
     r"kit_library.spice:28: subcircuit kit_inv again, first at line 5"),
    (".subckt kit_nor2 A B Y\nX0 Y A\n", "kit_nor2", r"kit_library.spice:28: subcircuit kit_nor2 has no .ends"),
    (".subckt kit_nor2 A B Y\n.subckt kit_or2 A B X\n.ends\n", "kit_nor2",
     r"kit_library.spice:29: .subckt inside subcircuit kit_nor2"),
    (".subckt kit_nor2 A B Y\n.ends kit_or2\n", "kit_nor2", r"kit_library.spice:29: .ends kit_or2 closes kit_nor2"),
])
def test_bad_subcircuit_request_is_refused(tmp_path, text, name, message):
    path = LIBRARY
    if text:
        path = tmp_path / "kit_library.spice"
        path.write_text(LIBRARY.read_text() + text)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.subcircuit(path, name)


def test_subcircuit_of_missing_file_is_refused(tmp_path):
    with pytest.raises(netlist.NetlistError, match="kit_absent.spice: no such file"):
        netlist.subcircuit(tmp_path / "kit_absent.spice", "kit_inv")


# ----------------------------------------------------------------------
# Joined nets
# ----------------------------------------------------------------------

JOINABLE = """.subckt kit_cell A VGND VNB VPB VPWR Y
* w joins VGND in the layout
X0 w A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A
+ w VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xi A VGND VNB VPB VPWR w kit_buf
Cw0 w  VPWR 1e-17
.ends
"""


def test_join_nets_renames_nodes_only():
    assert netlist.join_nets(JOINABLE, {"w": "VGND"}) == """.subckt kit_cell A VGND VNB VPB VPWR Y
* w joins VGND in the layout
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
Xi A VGND VNB VPB VPWR VGND kit_buf
Cw0 VGND VPWR 1e-17
.ends
"""


def test_join_nets_mends_lsbuf(tmp_path):
    text = netlist.subcircuit(LIBRARY, "kit_lsbuf")
    mended = netlist.join_nets(text, {"a_424_82#": "VGND"})
    assert "a_424_82#" not in mended and "a_50_297#" in mended
    assert mended.splitlines()[0] == " ".join(text.splitlines()[:2]).replace(" + ", " ")
    path = tmp_path / "kit_lsbuf.spice"
    path.write_text(mended)
    cell = netlist.parse(path, ports=LSBUF)
    assert cell.inputs == ["A"] and cell.outputs == ["X"]
    assert (cell.input_supply, cell.output_supply) == ("LOWLVPWR", "VPWR")
    assert cell.device("X1").drain == "VGND" and cell.device("X6").source == "VGND"


@pytest.mark.parametrize("text, joined, message", [
    (JOINABLE, {"a_1#": "VGND"}, "kit_cell: net a_1# is a node of no element"),
    (JOINABLE, {"l": "VGND"}, "kit_cell: net l is a node of no element"),
    (JOINABLE, {"w": "VSS"}, "kit_cell: cannot join w to VSS, which is not a port"),
    (JOINABLE, {"A": "VGND"}, r"kit_cell: cannot join A, which is a port \(only internal"),
    (LIBRARY.read_text(), {"a_424_82#": "VGND"}, "exactly one subcircuit, not 3"),
    ("X0 w A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n", {"w": "VGND"}, "exactly one subcircuit, not 0"),
])
def test_bad_join_is_refused(text, joined, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.join_nets(text, joined)
