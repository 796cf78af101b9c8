import re
import subprocess

import pytest

import seq_tb
from seq_tb import BenchError

RTL = seq_tb.Path(__file__).resolve().parents[1] / "rtl/hg_seq.sv"
MODEL = RTL.parents[1] / "benches/hg_seq_model.sv"
# a few cycles each way, every step still longer than a cycle
SHIFTS = {"PRE_CYCLE": 1, "ACQ_CYCLE": 2, "CLAMP_CYCLE": 4, "RELEASE_CYCLE": 4, "LEN_CYCLE": 1, "VALID_CYCLE": -3}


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


def counts(text):
    return {name: int(value) for name, value in re.findall(r"parameter int (\w+) = (\d+)", text)}


def moved(text, values):
    for name, value in values.items():
        old = f"parameter int {name} = {counts(text)[name]}"
        assert text.count(old) == 1
        text = text.replace(old, f"parameter int {name} = {value}")
    return text


def with_model(monkeypatch, tmp_path, text):
    model = tmp_path / "hg_seq_model.sv"
    model.write_text(text)
    benches = dict(seq_tb.BENCHES)
    sources, name, count = benches["seq_tb"]
    benches["seq_tb"] = ([str(model) if path.endswith("hg_seq_model.sv") else path for path in sources], name, count)
    monkeypatch.setattr(seq_tb, "BENCHES", benches)


def test_sequencer_meets_its_model_and_reset(tmp_path, capsys):
    assert run(tmp_path) == 0
    output = capsys.readouterr().out
    assert "runt first edge of PH0: 0 failures" in output
    assert "failures = 0" in output.splitlines()
    assert "reset_unknowns = 0" in output.splitlines()


@pytest.mark.parametrize("old, new", [
    ("count >= WIDTH'(VALID_CYCLE - LEAD)", "count >= WIDTH'(VALID_CYCLE - LEAD - 1)"),
    ("count >= WIDTH'(LEN_CYCLE - LEAD)", "count >= WIDTH'(LEN_CYCLE - LEAD + 1)"),
    ("count >= WIDTH'(ACQ_CYCLE - LEAD)", "count >= WIDTH'(ACQ_CYCLE - LEAD + 1)"),
    ("count >= WIDTH'(CLAMP_CYCLE - LEAD)", "count >= WIDTH'(CLAMP_CYCLE - LEAD - 1)"),
    ("count >= WIDTH'(RELEASE_CYCLE - LEAD)", "count >= WIDTH'(RELEASE_CYCLE - LEAD + 1)"),
    ("always_ff @(posedge gclk or posedge stop) begin\n        if (stop) begin\n            pdb",
     "always_ff @(negedge gclk or posedge stop) begin\n        if (stop) begin\n            pdb"),
    ("hold <= !reached_acq", "hold <= reached_acq"),
    ("hold <= !reached_acq || (reached_clamp && !reached_release);", "hold <= !reached_acq;"),
    ("pre <= reached_pre && !reached_acq;", "pre <= reached_pre && !reached_clamp;"),
    ("acq <= reached_acq && !reached_clamp;", "acq <= !hold && !reached_clamp;"),
    ("acq <= reached_acq && !reached_clamp;", "acq <= reached_acq && !reached_release;"),
    ("assign gclk = clk | halt;", "assign gclk = clk;"),
])
def test_a_wrong_sequence_fails(tmp_path, capsys, old, new):
    assert run(tmp_path, changed(old, new)) == 0
    found = figures(capsys)
    assert found["failures"] > 0
    assert found["reset_unknowns"] == 0


@pytest.mark.parametrize("output", ["pdb", "acq", "dvalid"])
def test_an_output_left_out_of_reset_is_counted(tmp_path, capsys, output):
    assert run(tmp_path, changed(f"            {output} <= 1'b0;\n", "")) == 0
    assert figures(capsys)["reset_unknowns"] > 0


def test_the_model_has_the_sequencers_counts():
    sequencer = counts(RTL.read_text())
    assert len(sequencer) == 7
    assert list(counts(MODEL.read_text()).values()) == list(sequencer.values())


def test_counts_moved_in_the_sequencer_and_its_model_pass(tmp_path, capsys, monkeypatch):
    sequencer = counts(RTL.read_text())
    names = dict(zip(sequencer, counts(MODEL.read_text())))
    with_model(monkeypatch, tmp_path, moved(MODEL.read_text(),
                                            {names[name]: sequencer[name] + shift for name, shift in SHIFTS.items()}))
    assert run(tmp_path, moved(RTL.read_text(), {name: sequencer[name] + shift for name, shift in SHIFTS.items()})) == 0
    found = figures(capsys)
    assert found["failures"] == 0
    assert found["reset_unknowns"] == 0


@pytest.mark.parametrize("name", list(SHIFTS))
def test_a_count_one_cycle_later_in_the_sequencer_alone_fails(tmp_path, capsys, name):
    assert run(tmp_path, moved(RTL.read_text(), {name: counts(RTL.read_text())[name] + 1})) == 0
    assert figures(capsys)["failures"] > 0


@pytest.mark.parametrize("name, other, shift", [("PDB_CYCLE", "PDB_CYCLE", 1), ("ACQ_CYCLE", "PRE_CYCLE", 0),
                                                ("CLAMP_CYCLE", "RELEASE_CYCLE", 0), ("VALID_CYCLE", "LEN_CYCLE", -1)])
def test_counts_out_of_order_fail(tmp_path, capsys, name, other, shift):
    assert run(tmp_path, moved(RTL.read_text(), {name: counts(RTL.read_text())[other] + shift})) == 1
    assert "failures =" not in capsys.readouterr().out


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
