import pytest

import op_check
import stimulus


def level_at(points, instant):
    for (t0, i0), (t1, i1) in zip(points, points[1:]):
        if t0 <= instant <= t1:
            return i0 if t1 == t0 else i0 + (i1 - i0) * (instant - t0) / (t1 - t0)
    # a pwl source holds its last level
    assert instant > points[-1][0]
    return points[-1][1]


def test_each_bit_holds_its_level_in_its_own_slot():
    bits = [1, 0, 0, 1, 1]
    points = stimulus.pwl_points(bits, 10.0, 40.0, 20.0)
    for index, bit in enumerate(bits):
        middle = 10.0 + (index + 0.5) * stimulus.BIT_NS
        assert level_at(points, middle) == pytest.approx(50.0 if bit else 30.0)
    assert level_at(points, 5.0) == pytest.approx(40.0)
    assert level_at(points, 10.0 + 5 * stimulus.BIT_NS + 1.0) == pytest.approx(40.0)


def test_edges_are_centred_on_the_bit_boundaries():
    points = stimulus.pwl_points([1, 0], 10.0, 40.0, 20.0)
    assert level_at(points, 10.0 + stimulus.BIT_NS) == pytest.approx(40.0)


def test_time_never_runs_backwards():
    points = stimulus.pwl_points([1, 1, 0, 1, 0, 0, 0], 0.5, 40.0, 20.0)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_delay_parameter_moves_every_point_but_the_first():
    text = stimulus.subcircuit("light", [(0.0, 40.0), (16.15, 40.0), (16.25, 50.0)], 150.0, "tlight")
    assert "pwl(0 40.000u {16.1500e-9+tlight} 40.000u {16.2500e-9+tlight} 50.000u)" in text


def test_without_a_delay_parameter_times_are_plain():
    text = stimulus.subcircuit("light", [(0.0, 40.0), (16.15, 40.0)], 150.0)
    assert "pwl(0.0000n 40.000u 16.1500n 40.000u)" in text


def test_light_flows_into_the_node():
    text = stimulus.subcircuit("light", [(0.0, 40.0), (1.0, 40.0)], 150.0)
    assert "ipd VSS VIN pwl(" in text


def test_garbled_pattern_is_refused(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("10102\n")
    with pytest.raises(ValueError):
        stimulus.read_pattern(path)


FINISHED = "Note: Simulation executed from .control section\n"


def test_proper_operating_point_passes():
    assert op_check.check("Initial Transient Solution\n" + FINISHED) == 1


def test_transient_fallback_is_caught():
    assert op_check.check("Transient op started\n" + FINISHED) == 0


def test_unfinished_log_fails():
    with pytest.raises(ValueError):
        op_check.check("Initial Transient Solution\n")


def test_missing_log_fails(tmp_path):
    assert op_check.main([str(tmp_path / "run.log")]) == 1


def test_step_adds_to_the_pattern_after_its_edge_only():
    bits = [1, 0, 0, 1, 1, 0]
    base = stimulus.pwl_points(bits, 10.0, 40.0, 20.0)
    step_ns = 10.0 + 2.25 * stimulus.BIT_NS
    points = stimulus.add_step(base, step_ns, 2.0)
    for index in range(len(bits)):
        middle = 10.0 + (index + 0.5) * stimulus.BIT_NS
        shift = 2.0 if middle > step_ns else 0.0
        assert level_at(points, middle) == pytest.approx(level_at(base, middle) + shift)
    assert level_at(points, 100.0) == pytest.approx(42.0)
    assert level_at(points, step_ns) == pytest.approx(level_at(base, step_ns) + 1.0)


def test_step_on_a_bit_edge_keeps_time_increasing():
    base = stimulus.pwl_points([1, 0, 1, 0], 10.0, 40.0, 20.0)
    points = stimulus.add_step(base, 10.0 + stimulus.BIT_NS, -2.0)
    times = [t for t, _ in points]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert level_at(points, 100.0) == pytest.approx(38.0)


def test_step_without_its_time_is_refused(tmp_path):
    pattern = tmp_path / "p.txt"
    pattern.write_text("1010\n")
    with pytest.raises(SystemExit):
        stimulus.main([str(pattern), str(tmp_path / "out.spice"), "--start-ns", "5", "--step-ua", "2"])


def test_rotation_starts_the_pattern_later():
    assert stimulus.rotated([1, 1, 0, 1, 0, 0], 2) == [0, 1, 0, 0, 1, 1]
    assert stimulus.rotated([1, 1, 0, 1, 0, 0], 0) == [1, 1, 0, 1, 0, 0]


@pytest.mark.parametrize("count", [-1, 6])
def test_rotation_beyond_the_pattern_is_refused(count):
    with pytest.raises(ValueError):
        stimulus.rotated([1, 1, 0, 1, 0, 0], count)


def test_rotated_pattern_is_written_for_the_reader(tmp_path):
    pattern = tmp_path / "pattern.txt"
    pattern.write_text("1111010000\n")
    out = tmp_path / "light.spice"
    rotated = tmp_path / "rotated.txt"
    assert stimulus.main([str(pattern), str(out), "--start-ns", "16.2", "--rotate-bits", "3",
                          "--pattern-out", str(rotated)]) == 0
    assert rotated.read_text() == "1010000111\n"
    assert "started 3 bits late" in out.read_text()
    # the light's first two bits are the pattern's fourth and fifth, a one and a zero
    levels = out.read_text().split("pwl(")[1].split()
    assert (levels[5], levels[9]) == ("50.000u", "30.000u")
