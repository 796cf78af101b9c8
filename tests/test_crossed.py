import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import crossed  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "errors"
figure = "link.errors"
max = 0

[[spec]]
name = "errors_tt"
figure = "link.errors"
max = 0
corners = ["tt"]

[[spec]]
name = "active_power"
figure = "link.power_mw"
max = 3.5
corners = ["tt"]

[[spec]]
name = "servo_pm"
figure = "servo.pm_deg"
min = 50

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 4
samples = 30
statistic = "sigma"
"""

PROJECT = """
include = "limits/x.limits.toml"

[[bench]]
name = "link"
deck = "link.sp"
post = "python3 link_post.py"

[[bench]]
name = "offset"
deck = "offset.sp"

[[bench]]
name = "servo"
deck = "servo.sp"

[[bench]]
name = "pd"
deck = "pd.sp"
post = "python3 op_check.py"

[[spec]]
name = "transfer"
figure = "offset.transfer"
min = 0.9
max = 1.1
"""

CROSSED = """
include = "x.toml"

[[corner]]
name = "slow_lv"
process = "ss"
vdd = 1.62
temp = 100
res = "low"
cap = "low"

[[corner]]
name = "fast_hv"
process = "ff"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "skew"
process = "sf"
vdd = 1.62
temp = 0
"""

GOOD = {
    "link": ({"power_mw": 1.2531, "vin_dev_mv": 0.7574}, {"errors": 0, "dvlatch_min_mv": 3.681}),
    "offset": ({"offset_mv": -0.4, "transfer": 0.95}, None),
    "servo": ({"pm_deg": 78.7, "fc_mhz": 2.896}, None),
    "pd": ({"ipd_ua": 0.34}, {"op_proper": 1}),
}


def write_config(root):
    (root / "limits").mkdir()
    (root / "limits/x.limits.toml").write_text(LIMITS)
    (root / "x.toml").write_text(PROJECT)
    (root / "crossed.toml").write_text(CROSSED)


def write_run(runs, bench, corner, run_figures, post_figures, cpu="123.3 1.45 134.6\n"):
    folder = runs / bench / corner / "spec" / bench / corner
    folder.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 100.000000 and TNOM = 27.000000"]
    for name, value in run_figures.items():
        lines.append(f"{name:20s}=  {value:e} from=  4.820000e-08 to=  8.021346e-08")
    lines.append("Note: Simulation executed from .control section")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if post_figures is not None:
        (folder / "post.log").write_text("".join(f"{name} = {value:.4g}\n" for name, value in post_figures.items()))
    (runs / bench / corner / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nsome_row,{corner},1,,schematic\n")
    (runs / bench / f"{corner}.cpu").write_text(cpu)


def write_runs(runs, corners, changes=None):
    for corner in corners:
        for bench, (run_figures, post_figures) in GOOD.items():
            run_figures = dict(run_figures)
            post_figures = dict(post_figures) if post_figures is not None else None
            for (where, name), value in (changes or {}).items():
                if where != corner:
                    continue
                if name in run_figures:
                    run_figures[name] = value
                elif post_figures is not None and name in post_figures:
                    post_figures[name] = value
            write_run(runs, bench, corner, run_figures, post_figures)


def generate(root, corners="slow_lv fast_hv", commit="abc1234"):
    return crossed.main(["--config", "crossed.toml", "--runs", "runs", "--corners", corners,
                         "--benches", "link offset servo pd", "--command", "make crossed",
                         "--commit", commit, "--out", "out.md"])


@pytest.fixture
def project(tmp_path, monkeypatch):
    write_config(tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_known_answer(project):
    write_runs(project / "runs", ["slow_lv", "fast_hv"], {("fast_hv", "transfer"): 0.8611})
    assert generate(project) == 0
    text = (project / "out.md").read_text()
    assert text.splitlines()[0].startswith("Written by `make crossed` from runs on commit abc1234.")
    assert "| slow_lv | ss | 1.62 | 100 | low |" in text
    assert "| fast_hv | ff | 1.98 | 0 | high |" in text
    assert "| active power | link | mW | 1.253 | 1.253 |" in text
    assert "| smallest latch-input difference at the latch instant | link | mV | 3.681 | 3.681 |" in text
    assert "| node-to-pair transfer | offset |  | 0.95 | 0.8611 |" in text
    assert "signoff's netlist label for these runs: schematic" in text
    assert "Not run for this file: skew." in text
    assert "The wake bench was not run for this file." in text

    missed = [line for line in text.splitlines() if line.startswith("- At ")]
    assert missed == ["- At fast_hv, the offset bench gives 0.8611 for the node-to-pair transfer, outside the project's row "
                      "transfer (0.9 to 1.1)."]
    assert "| link | 2.08 | 2.08 |" in text


def test_limits_and_reference_rows(project):
    config = crossed.load_config("crossed.toml", ".")
    values = {name: value for figures in GOOD["link"] for name, value in figures.items()}
    results = {"link": {"slow_lv": (dict(values, errors=1, power_mw=4.0), {"schematic"}),
                        "fast_hv": (dict(values, errors=0, power_mw=3.5), {"schematic"})},
               "servo": {"slow_lv": ({"pm_deg": 50.0, "fc_mhz": 3.0}, {"schematic"})}}
    binding, reference = crossed.misses(config["spec"], results, ["slow_lv", "fast_hv"])
    assert binding == ["At slow_lv, the link bench gives 1 bits for the bit errors on the 40-bit pattern, outside the "
                       "specification's row errors (at most 0 bits)."]
    assert reference == ["At slow_lv, the link bench gives 4 mW for the active power, outside the specification's row "
                         "active_power (at most 3.5 mW, named at tt)."]


@pytest.mark.parametrize("corner", ["slow_lv", "fast_hv"])
def test_miss_found_at_either_corner(project, corner):
    write_runs(project / "runs", ["slow_lv", "fast_hv"], {(corner, "pm_deg"): 49.9})
    assert generate(project) == 0
    missed = [line for line in (project / "out.md").read_text().splitlines() if line.startswith("- At ")]
    assert missed == [f"- At {corner}, the servo bench gives 49.9 deg for the servo phase margin, outside the "
                      "specification's row servo_pm (at least 50 deg)."]


def test_missing_run_fails(project):
    write_runs(project / "runs", ["slow_lv"])
    (project / "out.md").write_text("old\n")
    assert generate(project) == 1
    assert (project / "out.md").read_text() == "old\n"


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "link/fast_hv/spec/link/fast_hv/post.log").unlink(),
    lambda folder: (folder / "link/fast_hv/spec/link/fast_hv/post.log").write_text("errors = abc\n"),
    lambda folder: (folder / "link/fast_hv/spec/link/fast_hv/post.log").write_text("errors = nan\n"),
    lambda folder: (folder / "link/fast_hv/spec/link/fast_hv/post.log").write_text("link_post: no data\n"),
    lambda folder: (folder / "servo/fast_hv/spec/servo/fast_hv/run.log").write_text("pm_deg = 70\npm_deg = 80\n"),
    lambda folder: (folder / "offset/fast_hv/spec/values.csv").unlink(),
    lambda folder: (folder / "pd/fast_hv.cpu").write_text("Command terminated by signal 9\n"),
])
def test_garbled_run_fails(project, damage):
    write_runs(project / "runs", ["slow_lv", "fast_hv"])
    damage(project / "runs")
    assert generate(project) == 1
    assert not (project / "out.md").exists()


def test_unknown_corner_fails(project):
    write_runs(project / "runs", ["slow_lv", "fast_hv"])
    assert generate(project, corners="slow_lv fast_hot") == 1


def test_unknown_commit_fails(project):
    write_runs(project / "runs", ["slow_lv", "fast_hv"])
    assert generate(project, commit="") == 1


@pytest.mark.parametrize("corner", ["slow_lv", "fast_hv"])
def test_wrong_sign_at_the_latch_is_stated(project, corner):
    write_runs(project / "runs", ["slow_lv", "fast_hv"], {(corner, "dvlatch_min_mv"): -3.801})
    assert generate(project) == 0
    text = (project / "out.md").read_text()
    assert f"At {corner}, the smallest latch-input difference is -3.801 mV." in text
    assert text.count("the smallest latch-input difference is") == 1
