import numpy as np
import pytest

import servo_step_post as post
from link_post import BenchError

STEP = post.STEP_NS
TIME = np.arange(0.0, 400.0, 0.02)


def pattern(time):
    return 0.05 * np.sin(2 * np.pi * time / post.PERIOD_NS) + 0.03 * np.sin(10 * np.pi * time / post.PERIOD_NS)


def waves_with(time, node, sink, gate=None):
    base = pattern(time)
    return {
        "vin": post.VREF + base + node,
        "vg": 0.88 + 0.1 * base + (gate if gate is not None else 0.0),
        "isink": 40e-6 + 1e-6 * base + sink,
    }


def loop_response(time, cap_f, tau_ns=50.0, step_a=2e-6):
    """Node rise of a node of cap_f, with the sink current that makes it so after the filter's share."""
    after = np.clip(time - STEP, 0.0, None) * 1e-9
    tau = tau_ns * 1e-9
    node = step_a / cap_f * after * np.exp(-after / tau)
    sink = np.where(time > STEP, step_a * (1 - np.exp(-after / tau) * (1 - after / tau)), 0.0)
    return node, sink - node / post.FILTER_OHM


def decay(time, height_v, tau_ns):
    return np.where(time > STEP, height_v * np.exp(-(time - STEP) / tau_ns), 0.0)


def no_sink(time):
    return np.zeros_like(time)


def test_capacitance_from_the_charge_balance():
    for cap in (300e-15, 600e-15):
        node, sink = loop_response(TIME, cap)
        result = post.figures(TIME, waves_with(TIME, node, sink))
        assert result["cin_loop_ff"] == pytest.approx(cap * 1e15, rel=0.02)


def test_measured_recovery_and_tail():
    result = post.figures(TIME, waves_with(TIME, decay(TIME, 0.1, 40.0), no_sink(TIME)))
    # a centred 32 ns mean scales an exponential by sinh(16 / tau) / (16 / tau)
    scale = np.sinh(16 / 40) / (16 / 40)
    assert result["tau_tail_ns"] == pytest.approx(40.0, rel=0.01)
    assert result["recovery_ns"] == pytest.approx(40.0 * np.log(100.0 * scale / post.BAND_MV), abs=0.5)
    assert result["recovery_projected"] == 0
    assert result["vin_before"] == pytest.approx(post.VREF, abs=1e-3)


def test_projected_recovery_past_the_run():
    result = post.figures(TIME, waves_with(TIME, decay(TIME, 0.2, 150.0), no_sink(TIME)))
    scale = np.sinh(16 / 150) / (16 / 150)
    assert result["recovery_projected"] == 1
    assert result["tau_tail_ns"] == pytest.approx(150.0, rel=0.01)
    assert result["recovery_ns"] == pytest.approx(150.0 * np.log(200.0 * scale / post.BAND_MV), abs=2.0)


def test_largest_excursion_is_taken_in_either_order():
    small = np.where((TIME > STEP) & (TIME < STEP + 40), 0.03, 0.0)
    large = decay(TIME, 0.12, 50.0)
    first = post.figures(TIME, waves_with(TIME, small + np.roll(large, 2500), no_sink(TIME)))
    second = post.figures(TIME, waves_with(TIME, large + np.roll(small, 5000), no_sink(TIME)))
    assert first["dv_peak_mv"] > 70 and first["t_peak_ns"] > 40
    assert second["dv_peak_mv"] > 70 and second["t_peak_ns"] < 20


def test_negative_step_keeps_its_sign():
    node, sink = loop_response(TIME, 300e-15, step_a=-2e-6)
    result = post.figures(TIME, waves_with(TIME, node, sink), step_ua=-2.0)
    assert result["dv_peak_mv"] < -50
    assert result["cin_loop_ff"] == pytest.approx(300.0, rel=0.02)


def test_gate_shift_after_the_step():
    node, sink = loop_response(TIME, 300e-15)
    gate = np.where(TIME > STEP + 100.0, 0.012, 0.0)
    assert post.figures(TIME, waves_with(TIME, node, sink, gate))["dvg_mv"] == pytest.approx(12.0, abs=0.1)


def test_excursion_that_does_not_decay_fails():
    flat = np.where(TIME > STEP, 0.05, 0.0)
    with pytest.raises(BenchError):
        post.figures(TIME, waves_with(TIME, flat, no_sink(TIME)))


def test_node_against_the_step_fails():
    node, sink = loop_response(TIME, 300e-15)
    with pytest.raises(BenchError):
        post.figures(TIME, waves_with(TIME, -node, sink))


def test_short_run_fails():
    short = TIME[TIME < STEP + 60.0]
    node, sink = loop_response(short, 300e-15)
    with pytest.raises(BenchError):
        post.figures(short, waves_with(short, node, sink))


def test_missing_and_garbled_files_fail(tmp_path):
    assert post.main([str(tmp_path)]) == 1
    (tmp_path / "servo_step.dat").write_text("0 1 0 2\n1 x 1 2\n")
    assert post.main([str(tmp_path)]) == 1


def test_wrdata_file_is_read(tmp_path, capsys):
    node, sink = loop_response(TIME, 300e-15)
    waves = waves_with(TIME, node, sink)
    seconds = TIME * 1e-9
    columns = [column for name in post.COLUMNS for column in (seconds, waves[name])]
    np.savetxt(tmp_path / "servo_step.dat", np.column_stack(columns))
    assert post.main([str(tmp_path)]) == 0
    assert "cin_loop_ff = 3" in capsys.readouterr().out
