from pathlib import Path

import pytest

from dav8t.gate_netlist import NetlistError, convert, main, read_kit, read_subckt_pins, kit_paths

CASES = Path(__file__).parent / "cases"

SMALL_PORTS = [
    ("CLK", "input", 1),
    ("RST_N", "input", 1),
    ("BUS", "input", 2),
    ("Y", "output", 1),
    ("Q", "output", 2),
]


@pytest.fixture(scope="module")
def kit():
    return read_kit()


@pytest.fixture
def small():
    return (CASES / "gate_small.v").read_text()


def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_kit_subckt_order():
    pins = read_subckt_pins(kit_paths()[0])
    assert pins["sg13g2_and2_1"] == ["X", "A", "B", "VDD", "VSS"]
    assert pins["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]


def test_kit_outputs(kit):
    assert kit["sg13g2_dlhrq_1"].outputs == {"Q"}
    assert kit["sg13g2_lgcp_1"].outputs == {"GCLK"}


def test_small_known_answer(kit, small):
    assert body(convert(small, kit, SMALL_PORTS)) == [
        ".subckt gate_small CLK RST_N BUS0 BUS1 Y Q0 Q1 VDD VSS",
        "Xu_nand stage_a BUS0 BUS1 VDD VSS sg13g2_nand2_1",
        "Xu_flop Q0 CLK stage_a VDD VDD VSS sg13g2_dfrbpq_1",
        "Xu_and Q1 stage_a RST_N VDD VSS sg13g2_and2_1",
        "Xu_inv Y Q1 VDD VSS sg13g2_inv_1",
        ".ends gate_small",
    ]


def test_low_constant_ties_to_vss(kit, small):
    text = convert(small.replace(".RESET_B(1'h1)", ".RESET_B(1'b0)"), kit, SMALL_PORTS)
    assert "Xu_flop Q0 CLK stage_a VSS VDD VSS sg13g2_dfrbpq_1" in text


def test_unknown_cell_fails(kit):
    with pytest.raises(NetlistError, match="unknown cell sg13g2_inv_7"):
        convert((CASES / "gate_unknown_cell.v").read_text(), kit, SMALL_PORTS)


def test_garbled_line_fails(kit):
    with pytest.raises(NetlistError, match="line 23"):
        convert((CASES / "gate_garbled.v").read_text(), kit, SMALL_PORTS)


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    output = tmp_path / "out.spice"
    assert main([str(CASES / "gate_garbled.v"), str(output)]) == 1
    assert not output.exists()
    assert "line 23" in capsys.readouterr().err


def test_missing_pin_fails(kit, small):
    with pytest.raises(NetlistError, match="pin B of u_and is missing"):
        convert(small.replace("    .B(RST_N),\n", ""), kit, SMALL_PORTS)


def test_two_drivers_fail(kit, small):
    with pytest.raises(NetlistError, match="2 drivers"):
        convert(small.replace(".Y(spare)", ".Y(Q[0])"), kit, SMALL_PORTS)


def test_undriven_output_fails(kit, small):
    with pytest.raises(NetlistError, match="output Y has no driver"):
        convert(small.replace("  assign Y = spare;\n", ""), kit, SMALL_PORTS)


def test_wrong_ports_fail(kit, small):
    with pytest.raises(NetlistError, match="ports differ"):
        convert(small, kit, SMALL_PORTS[:-1])
