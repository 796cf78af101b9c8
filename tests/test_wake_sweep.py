import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import wake_sweep  # noqa: E402


def write_logs(folder, corner, lines):
    (folder / corner).mkdir(exist_ok=True)
    for level, line in lines.items():
        (folder / corner / f"{level}.log").write_text(line + "\nrow wake_ns, met\n")


def write_sample(folder, corner, number, text):
    path = folder / "mismatch" / corner / "spec" / "wake" / f"{corner}_sample_{number}"
    path.mkdir(parents=True)
    if text is not None:
        (path / "post.log").write_text(text)


def run(folder, levels, corners="tt", mismatch=""):
    out = folder / "sweep.md"
    status = wake_sweep.main(["--runs", str(folder), "--levels", levels, "--corners", corners, "--mismatch", mismatch,
                              "--commit", "abc1234", "--out", str(out)])
    return status, out


def test_known_answer(tmp_path):
    write_logs(tmp_path, "tt", {20: "wake_20 tt: vc_start=0, node_valid_mv=-121.1, wake_ns=334.5, data_ns=231.3, lead_ns=102.9",
                                60: "wake_60 tt: ngspice: no stretch of 40 correct bits reaches the end of the run"})
    status, out = run(tmp_path, "20 60")
    assert status == 0
    text = out.read_text()
    assert "| tt | 20 | 0.5 | 334.5 | 231.3 | 102.9 | -121 | figures printed |" in text
    assert "| tt | 60 | 1.5 | failed | failed | failed | - | ngspice: no stretch" in text
    assert text.startswith("Written by `make wake-sweep` from runs on commit abc1234.")


def test_figures_not_swapped(tmp_path):
    write_logs(tmp_path, "ss_cold", {40: "wake_40 ss_cold: lead_ns=58.1, data_ns=276.1, wake_ns=334.5"})
    found, reason = wake_sweep.read_run(tmp_path / "ss_cold" / "40.log", 40, "ss_cold")
    assert found == (334.5, 276.1, 58.1, None) and reason == ""


def test_samples_in_order_with_a_failed_one(tmp_path):
    write_logs(tmp_path, "ss_hot", {40: "wake_40 ss_hot: wake_ns=334.5, data_ns=231.3, lead_ns=102.9"})
    write_sample(tmp_path, "ss_hot", 10, "wake_ns = 334.5\ndata_ns = 276.1\nlead_ns = 58.13\n")
    (tmp_path / "mismatch/ss_hot/spec/wake/ss_hot_sample_10/run.log").write_text("vc_start_mv = 3.1e-04\nnode_valid_mv = -4.176e+01\n")
    write_sample(tmp_path, "ss_hot", 2, "wake_post: no stretch of 40 correct bits with dvalid high reaches the end of the run\n")
    write_sample(tmp_path, "ss_hot", 3, None)
    status, out = run(tmp_path, "40", corners="ss_hot", mismatch="ss_hot")
    assert status == 0
    lines = [line for line in out.read_text().splitlines() if line.startswith("| ss_hot | ") and "sample" not in line]
    assert lines[1].startswith("| ss_hot | 2 | failed |") and "no stretch" in lines[1]
    assert lines[2].startswith("| ss_hot | 3 | failed |") and "no post log" in lines[2]
    assert lines[3] == "| ss_hot | 10 | 334.5 | 276.1 | 58.13 | -42 | figures printed |"


def test_mismatch_without_samples_fails(tmp_path):
    write_logs(tmp_path, "tt", {40: "wake_40 tt: wake_ns=334.5, data_ns=231.3, lead_ns=102.9"})
    (tmp_path / "mismatch" / "ss_hot").mkdir(parents=True)
    status, out = run(tmp_path, "40", mismatch="ss_hot")
    assert status == 1
    assert not out.exists()


def test_missing_log_fails(tmp_path):
    status, out = run(tmp_path, "40")
    assert status == 1
    assert not out.exists()


def test_garbled_figure_fails(tmp_path):
    write_logs(tmp_path, "tt", {40: "wake_40 tt: wake_ns=abc, data_ns=236.1, lead_ns=100"})
    with pytest.raises(wake_sweep.SweepError):
        wake_sweep.read_run(tmp_path / "tt" / "40.log", 40, "tt")


@pytest.mark.parametrize("line", ["wake_45 tt: wake_ns=398.5, data_ns=236.1, lead_ns=100",
                                  "wake_40 ss_hot: wake_ns=398.5, data_ns=236.1, lead_ns=100"])
def test_log_of_another_level_or_corner_fails(tmp_path, line):
    write_logs(tmp_path, "tt", {40: line})
    with pytest.raises(wake_sweep.SweepError):
        wake_sweep.read_run(tmp_path / "tt" / "40.log", 40, "tt")
