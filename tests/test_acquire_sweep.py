import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import acquire_sweep  # noqa: E402


def line(level, phase, corner, sink, node, peak=900.0):
    return (f"acquire_{level}_{phase} {corner}: vc_vref_mv=-0.1, vin_acq_max_mv={peak}, isink_release_ua={sink}, "
            f"vin_valid_mv={node}, vin_late_mv=0")


def write(folder, corner, level, phase, text):
    (folder / corner).mkdir(exist_ok=True)
    (folder / corner / f"{level}_{phase}.log").write_text(text + "\nNot a sign-off.\n")


def run(folder, levels="20", phases="0 1", corners="tt"):
    out = folder / "sweep.md"
    status = acquire_sweep.main(["--runs", str(folder), "--levels", levels, "--phases", phases,
                                 "--corners", corners, "--commit", "abc1234", "--out", str(out)])
    return status, out


def test_known_answer(tmp_path):
    write(tmp_path, "tt", 20, 0, line(20, 0, "tt", 20.5, -40.0, 880.0))
    write(tmp_path, "tt", 20, 1, line(20, 1, "tt", 19.75, 12.0, 910.0))
    status, out = run(tmp_path)
    assert status == 0
    text = out.read_text()
    assert "| tt | 20 | -0.25 to +0.50 | -40 (0) | +12 (1) | 910 |" in text
    assert text.startswith("Written by `make acquire-sweep` from runs on commit abc1234.")


@pytest.mark.parametrize("low_phase", [0, 1])
def test_lowest_and_highest_node_in_either_order(tmp_path, low_phase):
    high_phase = 1 - low_phase
    write(tmp_path, "tt", 20, low_phase, line(20, low_phase, "tt", 21.0, -90.0))
    write(tmp_path, "tt", 20, high_phase, line(20, high_phase, "tt", 19.0, 30.0))
    status, out = run(tmp_path)
    assert status == 0
    assert f"| tt | 20 | -1.00 to +1.00 | -90 ({low_phase}) | +30 ({high_phase}) |" in out.read_text()


def test_missing_log_fails(tmp_path):
    write(tmp_path, "tt", 20, 0, line(20, 0, "tt", 20.5, -40.0))
    status, out = run(tmp_path)
    assert status == 1
    assert not out.exists()


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(acquire_sweep.SweepError):
        write(tmp_path, "tt", 20, 0, line(20, 0, "tt", "2x.5", -40.0))
        acquire_sweep.read_run(tmp_path / "tt" / "20_0.log", 20, 0, "tt")


def test_run_without_figures_fails(tmp_path):
    write(tmp_path, "tt", 20, 0, "acquire_20_0 tt: ngspice: timestep too small")
    with pytest.raises(acquire_sweep.SweepError):
        acquire_sweep.read_run(tmp_path / "tt" / "20_0.log", 20, 0, "tt")


def test_line_of_another_case_fails(tmp_path):
    write(tmp_path, "tt", 20, 0, line(20, 1, "tt", 20.5, -40.0))
    with pytest.raises(acquire_sweep.SweepError):
        acquire_sweep.read_run(tmp_path / "tt" / "20_0.log", 20, 0, "tt")
