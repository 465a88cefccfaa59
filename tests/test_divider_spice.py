# ==========================================================================
# test_divider_spice.py   Divider subcircuit from the routed netlist
# ==========================================================================

from pathlib import Path

import pytest

from primereceiver import divider_spice
from primereceiver.divider_spice import NetlistError

CASES = Path(__file__).parent / "cases"
NETLIST = CASES / "divider_final.v"
SPEF = CASES / "divider_final.spef"
KIT = CASES / "kit_cells.spice"


def generate(tmp_path, netlist=None, spef=None, kit=None):
    """Generate from the cases, with any of the three replaced by text."""
    paths = []
    for name, case, text in (("divider_final.v", NETLIST, netlist),
                             ("divider_final.spef", SPEF, spef),
                             ("kit_cells.spice", KIT, kit)):
        if text is None:
            paths.append(case)
        else:
            path = tmp_path / name
            path.write_text(text)
            paths.append(path)
    return divider_spice.generate(*paths)


def cell_line(text, name):
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1
    return lines[0]


def wire(text, net):
    return cell_line(text, f"cw_{net}")[3]


# --------------------------------------------------------------------------
# Known netlist
# --------------------------------------------------------------------------

def test_known_netlist_gives_known_subcircuit():
    text = divider_spice.generate(NETLIST, SPEF, KIT)
    assert text == (CASES / "divider_expected.spice").read_text()


def test_flip_flop_pins_follow_the_kit_order():
    text = divider_spice.generate(NETLIST, SPEF, KIT)
    assert cell_line(text, "xff_i") == [
        "xff_i", "clk_leaf_i", "q_n_q", "RESET_N", "VSS", "VSS", "VDD", "VDD", "q_i", "q_n_i",
        "sky130_fd_sc_hd__dfrbp_1"]
    assert cell_line(text, "xff_q")[1:3] == ["clk_leaf_q", "q_i"]
    assert cell_line(text, "xff_q")[8:10] == ["q_q", "q_n_q"]


def test_unconnected_pin_gets_its_own_node():
    text = divider_spice.generate(NETLIST, SPEF, KIT)
    assert cell_line(text, "xtie")[1:7] == ["VSS", "VSS", "VDD", "VDD", "tie_HI_open", "tie_low"]


def test_fill_and_tap_cells_are_dropped_and_diodes_kept():
    text = divider_spice.generate(NETLIST, SPEF, KIT)
    assert "TAP_1" not in text and "FILLER" not in text
    assert cell_line(text, "xANTENNA_ff_i_D")[-1] == "sky130_fd_sc_hd__diode_2"


def test_subcircuit_ports():
    text = divider_spice.generate(NETLIST, SPEF, KIT)
    assert ".subckt divider CK4 RESET_N LOI LOIB LOQ LOQB VDD VSS" in text.splitlines()
    assert text.rstrip().endswith(".ends divider")


# --------------------------------------------------------------------------
# Wire loads
# --------------------------------------------------------------------------

def test_wire_loads_in_femtofarads():
    text = divider_spice.generate(NETLIST, SPEF, KIT)
    assert wire(text, "CK4") == "4.00f"
    assert wire(text, "RESET_N") == "4.00f"
    assert wire(text, "tie_low") == "0.90f"


@pytest.mark.parametrize("largest", ["q_i", "q_q", "q_n_i", "q_n_q"])
def test_flip_flop_outputs_take_the_largest_whichever_it_is(tmp_path, largest):
    spef = SPEF.read_text()
    numbers = {"q_i": "*10", "q_n_i": "*11", "q_n_q": "*12", "q_q": "*13"}
    for net, number in numbers.items():
        value = "0.0035" if net == largest else "0.0010"
        spef = spef.replace(next(line for line in spef.splitlines()
                                 if line.startswith(f"*D_NET {number} ")),
                            f"*D_NET {number} {value}")
    text = generate(tmp_path, spef=spef)
    assert [wire(text, net) for net in numbers] == ["3.50f"] * 4


@pytest.mark.parametrize("leaf_i, leaf_q", [("0.0015", "0.0020"), ("0.0020", "0.0015")])
def test_clock_pins_take_the_larger_in_either_order(tmp_path, leaf_i, leaf_q):
    spef = SPEF.read_text().replace("*D_NET *16 0.0015", f"*D_NET *16 {leaf_i}")
    spef = spef.replace("*D_NET *17 0.0020", f"*D_NET *17 {leaf_q}")
    text = generate(tmp_path, spef=spef)
    assert wire(text, "clk_leaf_i") == wire(text, "clk_leaf_q") == "2.00f"


def test_capacitance_unit_is_applied(tmp_path):
    spef = SPEF.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    lines = []
    for line in spef.splitlines():
        if line.startswith("*D_NET"):
            name, value = line.split()[1:]
            line = f"*D_NET {name} {float(value) * 1000:g}"
        lines.append(line)
    text = generate(tmp_path, spef="\n".join(lines) + "\n")
    assert text == divider_spice.generate(NETLIST, SPEF, KIT)


# --------------------------------------------------------------------------
# Inputs that must fail
# --------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot be read"):
        divider_spice.generate(tmp_path / "6_final.v", SPEF, KIT)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace(" (.A(q_i),", " (.A(q_i,"),
    lambda text: text.replace("module divider (CK4,", "module divider CK4,"),
    lambda text: text + "\nmodule second (A);\nendmodule\n",
    lambda text: text.replace(" wire q_i;", " assign q_i = q_n_q;"),
    lambda text: text.replace(" wire q_i;", " wire [1:0] q_i;"),
    lambda text: "",
])
def test_garbled_netlist_fails(tmp_path, change):
    with pytest.raises(NetlistError):
        generate(tmp_path, netlist=change(NETLIST.read_text()))


def test_cell_missing_from_the_kit_fails(tmp_path):
    kit = KIT.read_text().replace("sky130_fd_sc_hd__nand2b_1", "sky130_fd_sc_hd__nand2_1")
    with pytest.raises(NetlistError, match="no subcircuit for sky130_fd_sc_hd__nand2b_1"):
        generate(tmp_path, kit=kit)


def test_pin_unknown_to_the_kit_fails(tmp_path):
    netlist = NETLIST.read_text().replace(".A_N(q_q)", ".A(q_q)")
    with pytest.raises(NetlistError, match="no pin A"):
        generate(tmp_path, netlist=netlist)


def test_missing_flip_flop_fails(tmp_path):
    text = NETLIST.read_text()
    start = text.index(" sky130_fd_sc_hd__dfrbp_1 ff_q")
    netlist = text[:start] + text[text.index("endmodule"):]
    with pytest.raises(NetlistError):
        generate(tmp_path, netlist=netlist)


def test_other_ports_fail(tmp_path):
    netlist = NETLIST.read_text().replace("    LOQB,", "    LOQB,\n    TEST,").replace(
        " input RESET_N;", " input RESET_N;\n input TEST;")
    with pytest.raises(NetlistError, match="ports"):
        generate(tmp_path, netlist=netlist)


def test_routed_net_missing_from_the_extraction_fails(tmp_path):
    spef = SPEF.read_text().replace("*D_NET *13 0.0020\n*END\n", "")
    with pytest.raises(NetlistError, match="q_q missing from the extraction"):
        generate(tmp_path, spef=spef)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("*C_UNIT 1 PF\n", ""),
    lambda text: text.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
    lambda text: text.replace("*D_NET *10 0.0030", "*D_NET *10 three"),
    lambda text: text.replace("*D_NET *10 0.0030", "*D_NET *10 nan"),
    lambda text: text.replace("*D_NET *10 0.0030", "*D_NET *10 -0.0030"),
    lambda text: text.replace("*D_NET *10 0.0030", "*D_NET *13 0.0030"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("*D_NET")),
])
def test_garbled_extraction_fails(tmp_path, change):
    with pytest.raises(NetlistError):
        generate(tmp_path, spef=change(SPEF.read_text()))


# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

def test_command_writes_the_file(tmp_path):
    output = tmp_path / "cells" / "divider.spice"
    code = divider_spice.main([str(NETLIST), str(SPEF), "--kit", str(KIT), "--output", str(output)])
    assert code == 0
    assert output.read_text() == (CASES / "divider_expected.spice").read_text()


def test_command_fails_on_a_missing_netlist_and_writes_nothing(tmp_path, capsys):
    output = tmp_path / "divider.spice"
    code = divider_spice.main([str(tmp_path / "none.v"), str(SPEF), "--kit", str(KIT),
                               "--output", str(output)])
    assert code == 1
    assert "cannot be read" in capsys.readouterr().err
    assert not output.exists()
