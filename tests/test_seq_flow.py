from pathlib import Path

import pytest

import seq_flow
from seq_flow import FlowError

ROUTED = (Path(__file__).resolve().parent / "cases/hg_seq_routed.v").read_text()
GATE = " sky130_fd_sc_hd__or2_2 _66_ (.A(clk),\n    .B(halt),\n    .X(gclk));\n"


def changed(old, new, text=ROUTED):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_the_routed_gate_is_found():
    assert seq_flow.clock_gate(ROUTED) == ("_66_", "sky130_fd_sc_hd__or2_2")


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__buf_2"])
def test_a_buffer_ahead_of_the_gate_fails(cell):
    netlist = changed(GATE, f" {cell} ahead (.A(clk),\n    .X(clk_late));\n" + GATE.replace(".A(clk)", ".A(clk_late)"))
    with pytest.raises(FlowError, match="not an OR gate"):
        seq_flow.clock_gate(netlist)


def test_a_latch_gate_fails():
    netlist = changed(GATE, " sky130_fd_sc_hd__dlclkp_1 _66_ (.CLK(clk),\n    .GATE(halt),\n    .GCLK(gclk));\n")
    with pytest.raises(FlowError):
        seq_flow.clock_gate(netlist)


def test_a_second_load_on_ph0_fails():
    netlist = changed(".CLK(clknet_1_0__leaf_gclk));\nendmodule", ".CLK(clk));\nendmodule")
    with pytest.raises(FlowError, match="2 loads"):
        seq_flow.clock_gate(netlist)


def test_an_enable_from_logic_fails():
    netlist = changed(".Q(halt),", ".Q(halt_flop),")
    netlist = changed(GATE, " sky130_fd_sc_hd__inv_1 invert (.A(halt_flop),\n    .Y(halt));\n" + GATE, netlist)
    with pytest.raises(FlowError, match="flip-flop"):
        seq_flow.clock_gate(netlist)


def test_a_stop_flop_clocked_apart_fails():
    netlist = changed(".RESET_B(stop),\n    .CLK(clknet_1_0__leaf_gclk));", ".RESET_B(stop),\n    .CLK(other_clock));")
    with pytest.raises(FlowError, match="not clocked from the gate"):
        seq_flow.clock_gate(netlist)


def test_an_empty_netlist_fails():
    with pytest.raises(FlowError):
        seq_flow.clock_gate("module hg_seq (clk);\nendmodule\n")


@pytest.mark.parametrize("drc, antenna", [(2, 5), (5, 2), (0, 0)])
def test_violations_add_up(drc, antenna):
    metrics = {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna}
    assert seq_flow.route_violations(metrics) == drc + antenna


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": -1},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
])
def test_missing_counts_fail(metrics):
    with pytest.raises(FlowError):
        seq_flow.route_violations(metrics)


def sta_output(setup, hold, gating_setup=1.0, gating_hold=1.0):
    return (f"gate = _66_ sky130_fd_sc_hd__or2_2\ngating_setup_ns = {gating_setup}\ngating_hold_ns = {gating_hold}\n"
            f"setup_ns = {setup}\nhold_ns = {hold}\n")


@pytest.mark.parametrize("text, worst", [
    (sta_output(0.17, 0.66), 0.17),
    (sta_output(0.66, 0.17), 0.17),
    (sta_output(0.5, 0.4, gating_setup=-0.3), -0.3),
    (sta_output(0.5, 0.4, gating_hold=0.1), 0.1),
    (sta_output(-0.2, 0.4), -0.2),
])
def test_the_worst_slack_is_taken(text, worst):
    assert seq_flow.worst_slack(text) == pytest.approx(worst)


@pytest.mark.parametrize("text", [
    "",
    sta_output(0.2, 0.3).replace("hold_ns = 0.3\n", ""),
    sta_output(0.2, 0.3) + "setup_ns = 0.5\n",
    sta_output("nan", 0.3),
    sta_output("1e+30", 0.3),
    sta_output("abc", 0.3),
])
def test_garbled_timing_fails(text):
    with pytest.raises(FlowError):
        seq_flow.worst_slack(text)


def test_a_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert seq_flow.main(["--out", str(tmp_path / "run")]) == 1
    assert "violations =" not in capsys.readouterr().out


def test_a_flow_without_results_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "flow_home").mkdir()
    (tmp_path / "flow_home/Makefile").write_text("finish:\n\t@true\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow_home"))
    assert seq_flow.main(["--out", str(tmp_path / "run")]) == 1
    assert "violations =" not in capsys.readouterr().out


def test_the_flow_runs_without_tmpdir(tmp_path, monkeypatch):
    seen = {}

    def flow(command, **options):
        seen.update(options["env"])
        raise seq_flow.subprocess.TimeoutExpired(command, 0)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("long" * 40)))
    monkeypatch.setattr(seq_flow.subprocess, "run", flow)
    assert seq_flow.main(["--out", str(tmp_path / "run")]) == 1
    assert "TMPDIR" not in seen and "FLOW_HOME" in seen
