# ============================================================================
# test_cellnet.py -- Yosys JSON netlist to kit-cell SPICE
# ============================================================================

import copy
import json
import pathlib

import pytest

from ribit import cellnet
from ribit.cellnet import CellNetError

CASES = pathlib.Path(__file__).parent / "cases"
SMALL = json.loads((CASES / "cellnet_small.json").read_text())
EXPECTED = (CASES / "cellnet_small.sp").read_text()


def small():
    return copy.deepcopy(SMALL)


def cells(netlist):
    return netlist["modules"]["small"]["cells"]


def kit_convert(netlist):
    return cellnet.convert(netlist, cellnet.STDCELL_SPICE.read_text())


def instance_lines(text):
    return [line for line in text.splitlines() if line.startswith("x")]


# ============================================================================
# Known answers
# ============================================================================

def test_known_answer():
    assert kit_convert(small()) == EXPECTED


def test_pin_order_follows_library():
    library = "\n".join([
        ".subckt sg13g2_inv_1 VSS A Y VDD",
        ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS",
        ".subckt sg13g2_nand2_1 Y B A VDD VSS",
        ".subckt sg13g2_buf_1 VDD VSS A",
        "+ X",
    ])
    lines = instance_lines(cellnet.convert(small(), library))
    assert "xc1 vss d0 n10 vdd sg13g2_inv_1" in lines
    assert "xc3 flag vdd d1 vdd vss sg13g2_nand2_1" in lines
    assert "xc4 vdd vss q0 q1 sg13g2_buf_1" in lines


def test_constant_zero_goes_to_ground():
    netlist = small()
    cells(netlist)["$abc$1$nand"]["connections"]["B"] = ["0"]
    assert "xc3 flag d1 vss vdd vss sg13g2_nand2_1" in instance_lines(kit_convert(netlist))


# ============================================================================
# Bus bit order
# ============================================================================

def header(text):
    return next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:]


def test_bus_bits_most_significant_first():
    text = kit_convert(small())
    assert header(text)[4:6] == ["d1", "d0"]
    assert "xc1 n10 d0 vdd vss sg13g2_inv_1" in instance_lines(text)


def test_swapped_bus_bits_move_the_connection():
    netlist = small()
    netlist["modules"]["small"]["ports"]["d"]["bits"] = [5, 4]
    text = kit_convert(netlist)
    assert header(text)[4:6] == ["d1", "d0"]
    assert "xc1 n10 d1 vdd vss sg13g2_inv_1" in instance_lines(text)


@pytest.mark.parametrize("offset, upto, names, inverter_input", [
    (4, 0, ["d5", "d4"], "d4"),
    (2, 1, ["d2", "d3"], "d3"),
])
def test_bus_offset_and_direction(offset, upto, names, inverter_input):
    netlist = small()
    netlist["modules"]["small"]["ports"]["d"].update(offset=offset, upto=upto)
    text = kit_convert(netlist)
    assert header(text)[4:6] == names
    assert f"xc1 n10 {inverter_input} vdd vss sg13g2_inv_1" in instance_lines(text)


# ============================================================================
# Failures
# ============================================================================

def test_cell_missing_from_kit_fails():
    netlist = small()
    cells(netlist)["$abc$1$buf"]["type"] = "sg13g2_buf_99"
    with pytest.raises(CellNetError, match="sg13g2_buf_99"):
        kit_convert(netlist)


def test_unknown_pin_fails():
    netlist = small()
    connections = cells(netlist)["$abc$1$buf"]["connections"]
    connections["Z"] = connections.pop("X")
    with pytest.raises(CellNetError, match="no pin"):
        kit_convert(netlist)


def test_open_input_fails():
    netlist = small()
    del cells(netlist)["core.ff"]["connections"]["RESET_B"]
    with pytest.raises(CellNetError, match="RESET_B"):
        kit_convert(netlist)


def test_unknown_bit_fails():
    netlist = small()
    cells(netlist)["$abc$1$nand"]["connections"]["B"] = ["x"]
    with pytest.raises(CellNetError, match="undriven"):
        kit_convert(netlist)


def test_port_tied_to_constant_fails():
    netlist = small()
    netlist["modules"]["small"]["ports"]["q"]["bits"] = ["0", 7]
    with pytest.raises(CellNetError, match="constant"):
        kit_convert(netlist)


def test_undriven_output_fails():
    netlist = small()
    del cells(netlist)["$abc$1$buf"]
    with pytest.raises(CellNetError, match="q1"):
        kit_convert(netlist)


@pytest.mark.parametrize("garble", [
    lambda netlist: netlist.pop("modules"),
    lambda netlist: netlist["modules"]["small"]["attributes"].pop("top"),
    lambda netlist: netlist["modules"]["sg13g2_inv_1"]["attributes"].update(top="1"),
    lambda netlist: netlist["modules"]["small"].pop("cells"),
    lambda netlist: netlist["modules"]["small"]["attributes"].update(top="yes"),
])
def test_garbled_netlist_fails(garble):
    netlist = small()
    garble(netlist)
    with pytest.raises(CellNetError):
        kit_convert(netlist)


def test_empty_library_fails():
    with pytest.raises(CellNetError):
        cellnet.convert(small(), "* no cells\n")


# ============================================================================
# Command line
# ============================================================================

def test_command_line(tmp_path):
    output = tmp_path / "small.sp"
    assert cellnet.main([str(CASES / "cellnet_small.json"), str(output)]) == 0
    assert output.read_text() == EXPECTED


def test_missing_file_fails(tmp_path):
    assert cellnet.main([str(tmp_path / "missing.json"), str(tmp_path / "out.sp")]) != 0


def test_truncated_json_fails(tmp_path):
    truncated = tmp_path / "truncated.json"
    text = (CASES / "cellnet_small.json").read_text()
    truncated.write_text(text[:len(text) // 2])
    assert cellnet.main([str(truncated), str(tmp_path / "out.sp")]) != 0
    assert not (tmp_path / "out.sp").exists()
