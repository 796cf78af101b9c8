import os
import re
import tomllib
from pathlib import Path

import pytest

import seq_flow
import seq_netlist
from seq_netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
ROUTED = (CASES / "seq_netlist_routed.v").read_text()
KIT = (CASES / "seq_netlist_kit.spice").read_text()

EXPECTED = seq_netlist.HEADER + """
* cells without devices left out: 1 tc_fill
.subckt clock_gate VDD VSS clk gclk stop
xtie VSS VSS VDD VDD one open_tie_LO tc_tie
xhalt__DFF_PN0_ gclk one stop VSS VSS VDD VDD halt tc_dff
xgate clk halt VSS VSS VDD VDD gclk tc_or2
.ends clock_gate
"""


def changed(old, new, text=ROUTED):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_known_answer():
    assert seq_netlist.generate(ROUTED, KIT) == EXPECTED


def test_kit_cells_read_across_continuation_lines():
    kit = seq_netlist.read_kit(KIT)
    assert kit["tc_dff"] == {"pins": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"], "devices": 3}
    assert kit["tc_fill"]["devices"] == 0


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_nodes_follow_the_kit_order(first, second):
    kit = KIT.replace(".subckt tc_or2 A B ", f".subckt tc_or2 {first} {second} ")
    nodes = {"A": "clk", "B": "halt"}
    line = next(line for line in seq_netlist.generate(ROUTED, kit).splitlines() if line.startswith("xgate "))
    assert line == f"xgate {nodes[first]} {nodes[second]} VSS VSS VDD VDD gclk tc_or2"


def test_pin_order_in_the_verilog_does_not_matter():
    swapped = changed(".X(gclk),\n    .B(halt),\n    .A(clk));", ".A(clk),\n    .X(gclk),\n    .B(halt));")
    assert seq_netlist.generate(swapped, KIT) == EXPECTED


@pytest.mark.parametrize("order", [["clk", "gclk", "stop"], ["stop", "clk", "gclk"]])
def test_ports_follow_the_module_header(order):
    routed = changed("(clk,\n    gclk,\n    stop);", "(" + ",\n    ".join(order) + ");")
    assert f".subckt clock_gate VDD VSS {' '.join(order)}\n" in seq_netlist.generate(routed, KIT)


@pytest.mark.parametrize("pin, rail", [("VPWR", "VDD"), ("VPB", "VDD"), ("VGND", "VSS"), ("VNB", "VSS")])
def test_each_power_pin_meets_its_rail(pin, rail):
    others = " ".join(name for name in ["VGND", "VNB", "VPB", "VPWR"] if name != pin)
    kit = KIT.replace(".subckt tc_or2 A B VGND VNB VPB VPWR X", f".subckt tc_or2 {pin} A B X {others}")
    line = next(line for line in seq_netlist.generate(ROUTED, kit).splitlines() if line.startswith("xgate "))
    assert line.split()[1] == rail


def test_a_cell_with_devices_is_kept():
    kit = KIT.replace(".subckt tc_fill VGND VNB VPB VPWR\n", ".subckt tc_fill VGND VNB VPB VPWR\n"
                      "X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u\n")
    text = seq_netlist.generate(ROUTED, kit)
    assert "left out" not in text
    assert "xFILLER_0_1 VSS VSS VDD VDD tc_fill\n" in text


@pytest.mark.parametrize("old, new, message", [
    (" tc_or2 gate", " tc_or3 gate", "no cell tc_or3"),
    (".B(halt),", ".C(halt),", "has no pin C"),
    (".B(halt),", ".B(),", "input B of tc_or2 is not connected"),
    (".D(one),\n", "", "input D of tc_dff is not connected"),
    (".D(one),", ".D(1'b1),", "constant"),
    (".RESET_B(stop),", ".RESET_B(stop),\n    .VPWR(one),", "power pin VPWR"),
    (" input stop;", " input [1:0] stop;", "bus"),
    (" wire one;", " wire one;\n assign one = stop;", "'assign' is not read"),
    (" input stop;\n", "", "without a direction: stop"),
    (" wire one;", " wire one;\n wire \\One ;\n tc_tie tie2 (.HI(One));", "both become"),
    ("    .CLK(gclk));", "    .CLK(gclk))", "expected ;"),
    ("endmodule\n", "", "ends early"),
    (" tc_tie tie", " tc_tie tie tie", r"expected \("),
    ("module clock_gate", "module clock_gate %", "unexpected character"),
])
def test_garbled_netlists_fail(old, new, message):
    with pytest.raises(NetlistError, match=message):
        seq_netlist.generate(changed(old, new), KIT)


@pytest.mark.parametrize("text", ["", "// nothing\n", "module clock_gate (clk);\n input clk;\nendmodule\n"])
def test_empty_netlists_fail(text):
    with pytest.raises(NetlistError):
        seq_netlist.generate(text, KIT)


def test_an_empty_kit_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        seq_netlist.generate(ROUTED, "* no cells\n")


def test_missing_files_fail(tmp_path, capsys):
    out = tmp_path / "out.spice"
    assert seq_netlist.main([str(tmp_path / "missing.v"), str(out), "--kit", str(CASES / "seq_netlist_kit.spice")]) == 1
    assert seq_netlist.main([str(CASES / "seq_netlist_routed.v"), str(out), "--kit", str(tmp_path / "kit")]) == 1
    assert not out.exists()
    assert "seq_netlist:" in capsys.readouterr().err


def test_the_command_writes_the_known_answer(tmp_path):
    out = tmp_path / "out.spice"
    assert seq_netlist.main([str(CASES / "seq_netlist_routed.v"), str(out), "--kit", str(CASES / "seq_netlist_kit.spice")]) == 0
    assert out.read_text() == EXPECTED


def test_the_kits_flop_keeps_its_pin_order():
    kit = seq_netlist.read_kit(Path(os.environ["PDK_ROOT"], seq_netlist.KIT_SPICE).read_text())
    assert kit["sky130_fd_sc_hd__dfrtp_1"]["pins"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert kit["sky130_fd_sc_hd__fill_1"]["devices"] == 0
    assert kit["sky130_fd_sc_hd__tapvpwrvgnd_1"] == {"pins": ["VGND", "VPWR"], "devices": 0}


def test_the_committed_sequencer_comes_from_the_test_routed_netlist():
    # tests/cases/hg_seq_routed.v is a copy of the flow's 6_final.v with two comment lines
    committed = (ROOT / seq_flow.ROUTED_SPICE).read_text()
    kit = Path(os.environ["PDK_ROOT"], seq_netlist.KIT_SPICE).read_text()
    assert seq_netlist.generate((CASES / "hg_seq_routed.v").read_text(), kit) == committed


def test_every_cell_of_the_committed_sequencer_reaches_the_simulator():
    used = set(re.findall(r"^x\S+ .* (sky130_fd_sc_hd__\w+)$", (ROOT / seq_flow.ROUTED_SPICE).read_text(), re.MULTILINE))
    listed = {cell["name"] for cell in tomllib.loads((ROOT / "signoff/hourglass.toml").read_text())["cell"]
              if cell.get("schematic") == ""}
    assert used
    assert used <= listed, f"not a [[cell]] of signoff/hourglass.toml: {sorted(used - listed)}"


def test_equal_spice_has_no_difference():
    assert seq_flow.spice_difference(EXPECTED, EXPECTED) is None


@pytest.mark.parametrize("fresh, committed, where", [
    (EXPECTED.replace("xgate clk halt", "xgate halt clk"), EXPECTED, "line 6"),
    (EXPECTED, EXPECTED.replace("xgate clk halt", "xgate halt clk"), "line 6"),
    (EXPECTED + "* more\n", EXPECTED, "has 7 lines and the flow's 8"),
    (EXPECTED, EXPECTED + "* more\n", "has 8 lines and the flow's 7"),
    (EXPECTED, "", "has 0 lines"),
])
def test_a_difference_names_its_line(fresh, committed, where):
    assert where in seq_flow.spice_difference(fresh, committed)
