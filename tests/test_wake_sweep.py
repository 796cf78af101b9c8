import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import wake_sweep  # noqa: E402


def write_logs(folder, lines):
    for level, line in lines.items():
        (folder / f"{level}.log").write_text(line + "\nrow wake_ns, met\n")


def test_known_answer(tmp_path):
    write_logs(tmp_path, {30: "wake_30 tt: vc_start=0, wake_ns=398.5, data_ns=260.1",
                          50: "wake_50 tt: ngspice: no stretch of 40 correct bits reaches the end of the run"})
    out = tmp_path / "sweep.md"
    assert wake_sweep.main(["--runs", str(tmp_path), "--levels", "30 50", "--commit", "abc1234", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| 30 | 0.75 | 398.5 | 260.1 | figures printed |" in text
    assert "| 50 | 1.25 | failed | failed | ngspice: no stretch" in text
    assert text.startswith("Written by `make wake-sweep` from runs on commit abc1234.")


def test_wake_and_data_not_swapped(tmp_path):
    write_logs(tmp_path, {40: "wake_40 tt: data_ns=236.1, wake_ns=398.5"})
    assert wake_sweep.read_run(tmp_path / "40.log", 40) == (398.5, 236.1, "")


def test_missing_log_fails(tmp_path):
    out = tmp_path / "sweep.md"
    assert wake_sweep.main(["--runs", str(tmp_path), "--levels", "40", "--commit", "x", "--out", str(out)]) == 1
    assert not out.exists()


def test_garbled_figure_fails(tmp_path):
    write_logs(tmp_path, {40: "wake_40 tt: wake_ns=abc, data_ns=236.1"})
    with pytest.raises(wake_sweep.SweepError):
        wake_sweep.read_run(tmp_path / "40.log", 40)


def test_log_of_another_level_fails(tmp_path):
    (tmp_path / "40.log").write_text("wake_45 tt: wake_ns=398.5, data_ns=236.1\n")
    with pytest.raises(wake_sweep.SweepError):
        wake_sweep.read_run(tmp_path / "40.log", 40)
