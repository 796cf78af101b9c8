import subprocess

import pytest

import seq_tb
from seq_tb import BenchError

RTL = seq_tb.Path(__file__).resolve().parents[1] / "rtl/hg_seq.sv"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(RTL.parents[1])


def figures(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: int(value) for name, _, value in (line.partition(" = ") for line in lines) if value}


def run(tmp_path, rtl_text=None):
    rtl = RTL
    if rtl_text is not None:
        rtl = tmp_path / "hg_seq.sv"
        rtl.write_text(rtl_text)
    return seq_tb.main(["--rtl", str(rtl), "--out", str(tmp_path / "run")])


def changed(old, new):
    text = RTL.read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def test_sequencer_meets_its_model_and_reset(tmp_path, capsys):
    assert run(tmp_path) == 0
    output = capsys.readouterr().out
    assert "runt first edge of PH0: 0 failures" in output
    assert "failures = 0" in output.splitlines()
    assert "reset_unknowns = 0" in output.splitlines()


@pytest.mark.parametrize("old, new", [
    ("count_next >= WIDTH'(VALID_CYCLE - OFFSET)", "count_next >= WIDTH'(VALID_CYCLE - OFFSET - 1)"),
    ("count_next >= WIDTH'(LEN_CYCLE - OFFSET)", "count_next >= WIDTH'(LEN_CYCLE - OFFSET + 1)"),
    ("always_ff @(posedge gclk or posedge stop) begin\n        if (stop) begin\n            pdb",
     "always_ff @(negedge gclk or posedge stop) begin\n        if (stop) begin\n            pdb"),
    ("hold <= !(", "hold <= ("),
    ("assign gclk = clk | halt;", "assign gclk = clk;"),
])
def test_a_wrong_sequence_fails(tmp_path, capsys, old, new):
    assert run(tmp_path, changed(old, new)) == 0
    found = figures(capsys)
    assert found["failures"] > 0
    assert found["reset_unknowns"] == 0


def test_an_output_left_out_of_reset_is_counted(tmp_path, capsys):
    assert run(tmp_path, changed("            pdb <= 1'b0;\n", "")) == 0
    assert figures(capsys)["reset_unknowns"] > 0


def test_a_compile_error_fails(tmp_path, capsys):
    assert run(tmp_path, changed("endmodule", "")) == 1
    assert "failures =" not in capsys.readouterr().out


def test_a_missing_file_fails(tmp_path, capsys):
    assert seq_tb.main(["--rtl", str(tmp_path / "none.sv"), "--out", str(tmp_path)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_a_time_out_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(seq_tb, "TIMEOUT_S", 0.01)
    assert run(tmp_path) == 1
    assert "failures =" not in capsys.readouterr().out


def test_a_bench_that_dies_fails(tmp_path, capsys, monkeypatch):
    def dying(command, **options):
        return subprocess.CompletedProcess(command, 0 if command[0] == "iverilog" else 1, "", "crash")
    monkeypatch.setattr(seq_tb.subprocess, "run", dying)
    assert run(tmp_path) == 1


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\nchecks = 10\n",
    "failures = 0\nchecks = 0\n$finish called\n",
    "failures = 0\nfailures = 0\nchecks = 10\n$finish called\n",
    "failures = x\nchecks = 10\n$finish called\n",
])
def test_garbled_output_is_an_error(text):
    with pytest.raises(BenchError):
        seq_tb.result(text, "failures", "checks")


def test_the_figure_is_read_as_printed():
    text = "checks = 62122\nfailures = 17\n$finish called at 1 (1ps)\n"
    assert seq_tb.result(text, "failures", "checks") == 17
